# ALSIB

ALSIB is a negative gate-bias generator for the antenna switch of a 2.4 GHz radio, built as a hard macro on SKY130. It holds VBB at -1.000 V under a 20 uA load into 100 pF, from 1.62 to 1.98 V and -40 to 85 C, and is trimmed in production. A two-phase cross-coupled hybrid charge pump with an auxiliary pump, after "High Speed Back-Bias Voltage (VBB) Generator with Improved Pumping Current" (Section 3), pulls charge out of VBB at 50 MHz. A res_high_po divider from the 1.2 V reference to VBB, a 5-bit tap selector and a StrongARM comparator with PMOS inputs decide on every clock whether the next period pumps, and sky130_fd_sc_hd cells pass exactly one pump period through a clock gate for each decision.

```
 VREF 1.2 V ─┬──────────────────────────────────────────────┐
             │ alsib_divider (res_high_po, 32 taps)         │
             ├── T[31:0] ──> alsib_tapsel <── TRIM[4:0]      │
             │               SENSE │ │ SENSE_REF (replica)  │
             │              alsib_comp <── CLK              │
             │                   │ DEC                      │
             │              alsib_ctrl <── CLK, EN ──> CMP  │
             │                   │ GCLK                     │
  VBB <──────┴──────────── alsib_pump (drawn: 6-phase drivers, doubler, core)
```

## 1. Results

The pump is drawn (layout/alsib_pump.tcl), and every bench that holds it simulates its extracted core, with the wiring and well capacitance that Magic extracts. The divider, selector, comparator and regulation logic are simulated from their schematics. Every figure below comes from `signoff run signoff/alsib.toml` as `make test` runs it, the check that CI makes, on the design as committed, unless the row names another run. The source column says whether a figure comes from a bench that holds the extracted core of the pump. signoff marks such rows "met on the schematic" because the sense blocks in the same run are schematics, while the netlist of each run (cells.spice in its folder) holds alsib_pump as extracted by Magic. A dash marks a corner at which the row is not run.

| Row | Limit | Source | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|---|---|
| Regulates (function_tt, function) | 1 | extracted core | 1 | 1 | 1 |
| Level, least negative point of VBB, code 16 (V) | -1.025 to -0.975 | extracted core | -1.0014 | -0.9983 | -0.9976 |
| Ripple (mV) | at most 60 (stretch 30) | extracted core | 30.6 | 22.2 | 51.3 |
| Pump-down, 0 to -0.900 V (us) | at most 2 | extracted core | 0.409 | 0.638 | 0.308 |
| Supply power, 20 uA load (uW) | at most 200 | extracted core | 113.5 | - | - |
| Output current at -1.000 V, -40 and 85 C (uA) | at least 80 | extracted core | - | 93.37 and 89.56 | - |
| N5 and N6 above VDD, lower high level (V) | at least 0 | extracted core | 0.319 | 0.134 | 0.498 |
| Start-up, supplies ramped over 1 us (us) | at most 3 | extracted core | 1.27 | 1.65 | 1.08 |
| Highest VBB 2.5 to 4 us after the ramp starts (V) | -1.025 to -0.975 | extracted core | -0.9824 | -0.9844 | -0.9898 |
| Trimmed level, search through d_cosim (V) | -1.025 to -0.975 | extracted core | -0.9919 (code 16) | - | - |
| Trimmed level, 8 mismatch samples, each searched (V) | -1.025 to -0.975 | extracted core | -0.9962 to -0.9904 | - | - |
| Untrimmed level, sigma of 30 mismatch samples (mV) | at most 33.33 | schematic | 10.8 | - | - |
| Untrimmed level at code 16, no mismatch (mV) | -1025 to -975 | schematic | -999.0 | -998.5 | -999.4 |
| Divider current, VBB at -1.02 V (uA) | at most 2 | schematic | 1.52 | 1.86 | 1.28 |
| Tap step against 0.545 of a VBB step | 0.5396 to 0.5505 | schematic | 0.5431 | 0.5428 | 0.5492 |
| Highest g5v0d10v5 device voltage (V) | at most 5.5 | extracted core | 4.40 | 4.03 | 4.75 |
| Transfer p-well forward bias, 10 ps step (V) | at most 0.5 | extracted core | 0.429 | 0.453 | 0.418 |
| Longest burst in regulation (periods) | at most 1 | extracted core | 1 | 1 | 1 |
| Charge through switches that should be off, -40 and 85 C (%) | at most 5 | extracted core | - | 0.000005 and 0.063 | - |

The drawn pump is also judged alone by `signoff run signoff/pump.toml`, which CI runs first: zero DRC errors in KLayout and Magic, an LVS match of 278 devices and the four ports, and the output current of the extracted netlist at ss_m40_1v62 (93.35 uA at -40 C and 89.56 uA at 85 C), and both planted faults of the pump (C5 drawn with its plates swapped, refused by LVS, and C1 and C2 drawn at 24 um in both schematic and layout, which gives 31.5 uA and fails the output-current row). The layout is shown below, drawn by doc/plots/plot_layout.py from build/layout/alsib_pump.gds.

![Layout of alsib_pump](doc/plots/alsib_pump_layout.png)

The plot below is drawn by doc/plots/plot_pump.py from the pump bench's run at tt, made on the schematic before the pump was drawn. It is not redrawn from the extracted core, because the Python on this machine has no matplotlib. VBB is pumped down in 0.42 us, and in regulation every decision to pump passes exactly one GCLK pulse. Each burst starts with a rise of VBB of about 1.4 mV within 12 ns, before the first transfer pulls it down, and that rise sets the least negative point.

![Pump bench at tt](doc/plots/pump_tt.png)

The loop has no linear amplifier. It is a pulse-skipping regulator, so its stability is its limit cycle, which the function, ripple and burst-length rows bound at every corner. The start-up rows show the whole macro starting from supplies ramped from 0 V, and the level from 2.5 to 4 us after the ramp starts. The divider's resistor bodies sit on an n-well tied to VREF, so that a ramp of VREF reaches tap 16 in the ratio of the string.

The rows of the real-number model, of the trim logic's bench around the model and of its OpenROAD flow are not built yet and stand in `signoff/pending`, so the verdict is SIGNOFF OPEN. The pending list also names the two planted faults that wait for the model and the logic bench, and the overshoot of the 1.8 V pump drivers beyond the rails (lv_max_v up to 2.04 V at a 1.98 V supply), which no row holds yet.

The time of each bench in CI's run is listed below. Each ngspice run is single-threaded, so its wall time is its CPU time. `make test`, which CI calls, took 20 min 10 s of wall time and 145 CPU-min on 8 cores in the working tree, against an aim of 15 minutes, which is not met, and the specification's aim of 30 minutes, which is. The trim bench takes half of the CPU time.

| Bench | Runs | Each (s) | In all (CPU-min) |
|---|---|---|---|
| pump | 3 corners, extracted core | 353 to 391 | 18.9 |
| startup | 3 corners, extracted core | 361 to 378 | 18.5 |
| trim | tt and 8 mismatch samples, extracted core | 445 to 530 | 72.3 |
| iout | tt, ff_85_1v98 and ss_m40_1v62 at -40, 85 and its own -40 C, extracted core | 51 to 57 | 4.5 |
| pwell | 3 corners, extracted core | 57 to 70 | 3.1 |
| iout_offstate | ss_m40_1v62 at -40 and 85 C, extracted core | about 50 | 1.7 |
| offset | 30 samples at tt and 3 corners without mismatch | 37 to 50 | 23.7 |
| divider | 3 corners | 1 | 0.0 |
| signoff/pump.toml | DRC, LVS, extraction, iout at 2 temperatures and the 2 faults | 47 for each iout run | about 3 |

## 2. Set-up

The tools are the ones on this machine's image: xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout, Python 3 and the sky130A PDK under `$PDK_ROOT`. `signoff` is a required tool. It judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The two commands below netlist the schematics, draw the pump and run the whole check that CI runs.

```
make netlist rtl layout
make test
```

## 3. Commands

The make targets are listed below. CORNER is one of tt, ss_m40_1v62 and ff_85_1v98.

| Target | Action |
|---|---|
| `make pump CORNER=ss_m40_1v62` | Whole macro into 100 pF and 20 uA, 4 us of pump-down and regulation |
| `make trim CORNER=tt SEED=7` | The tester's trim procedure on the whole macro, with the search in ngspice through d_cosim. SEED selects another draw of the rows that have samples. |
| `make startup`, `make iout`, `make pwell`, `make pump_alone`, `make offset`, `make divider` | The other benches at one corner |
| `make layout` | Draws alsib_pump into build/layout/alsib_pump.gds |
| `make extract CORNER=tt` | Draws the pump, runs its DRC, LVS and extracted output current through `signoff run signoff/pump.toml`, and then the pump bench on the extracted core at CORNER |
| `make offset-codes CORNER=tt` | Offset at codes 0, 16 and 31 without mismatch, a recorded run outside CI |
| `make crossings`, `make enable-timing`, `make dnw-junction`, `make trim-mismatch` | The other recorded runs outside CI (Section 5) |
| `make sar-unit` | Self-checking Icarus test of the trim search |
| `make unit` | Tests of the project's measurement code and of the trim search |
| `make test` | Netlists, layout, tests, `signoff run signoff/pump.toml` and `signoff run signoff/alsib.toml` |
| `make model`, `make datasheet` | Not built yet; each stops with a message |

## 4. Layout of the project

| Path | Contents |
|---|---|
| xschem/ | Leaf schematics (the pump's edited by hand), generated symbols and the scripts that type out the regular ones |
| layout/ | alsib_pump.tcl, the Magic script that draws the pump |
| spice/ | Macro top alsib.spice and the committed trim code |
| benches/ | ngspice decks, their measure includes, the pump bench's measurement script, the off-state command bench and the crossings configuration |
| rtl/ | alsib_trim_sar.sv |
| signoff/ | alsib.toml (whole macro), pump.toml (drawn pump), their locked limits and the pending list |
| tests/ | Unit tests of the measurement code (known-answer decks in tests/cases), of the make arguments and of the generated schematics, the trim search's Icarus test, and the planted faults in tests/faults |
| doc/ | design_review.rst, one note a block under notes/, and the plots with their scripts |

## 5. Recorded runs outside CI

Each block's shortest bench was run once at the corners where the specification's ranges cross, with `make crossings` (configuration benches/crossings.toml, pump as its extracted core, sense blocks as schematics). Every figure met its row there, and the results are listed below. The passive corner is named after the transistor corner (rc_high is res and cap high).

| Figure | ss_m40_1v98 | ff_85_1v62 | ss_m40_1v62_rc_high | ss_m40_1v98_rc_high | ff_85_1v98_rc_low | Limit |
|---|---|---|---|---|---|---|
| iout_ua (uA) | 174.6 | 121.0 | 118.6 | 222.5 | 171.9 | at least 80 |
| offstate_pct (%) | 0.0000005 | 0.421 | 0.0000037 | 0.0000003 | 0.104 | at most 5 |
| n56_over_vdd_v (V) | 0.403 | 0.223 | 0.229 | 0.518 | 0.382 | at least 0 |
| vdev_max_v, iout bench (V) | 4.68 | 4.03 | 4.06 | 4.74 | 4.64 | at most 5.5 |
| pwell_fwd_v, pwell bench at 10 ps (V) | 0.475 | 0.390 | 0.445 | 0.472 | 0.418 | at most 0.5 |
| current_ua, divider (uA) | 1.86 | 1.28 | 1.39 | 1.39 | 1.71 | at most 2 |
| step_ratio, divider | 0.5428 | 0.5492 | 0.5488 | 0.5487 | 0.5431 | 0.5396 to 0.5505 |
| level_mv, code 16, no mismatch (mV) | -998.6 | -999.3 | -997.1 | -997.2 | -998.8 | -1025 to -975 |

The same target runs the pump alone with the loop open, never gated, for 4 us at ss_m40_1v98_rc_high on the extracted core, where VBB is pumped deepest. VBB settles at -1.610 V, and the highest g5v0d10v5 device voltage is 5.322 V against 5.5 V (row device_voltage_open). The 1.8 V drivers reach 2.039 V there (lv_max_v, pending).

`make dnw-junction` drives the kit's diode_pw2dn of one transfer well (160 um2) in periodic reverse bias for 10 periods, with the trapezoidal method at 0.05 and 0.02 ns, at reltol 1e-4 and with Gear integration. At ss_m40_1v98 and ff_85_1v62 every run returned between 0.00053 and 0.00060 fC of net charge, the junction's reverse leakage, so the model conserves charge (pump note, Section 6).

`make trim-mismatch` runs the trim bench at tt over 30 fixed-seed mismatch samples, each trimmed by its own search. It ran on the design before the pump was drawn, with the pump as its schematic. The codes found ran from 14 to 20 (sigma 1.69 codes), and the trimmed level from -0.99949 to -0.99236 V (sigma 2.33 mV), within -1.000 V +/- 25 mV for every sample. The 8-sample row of CI gives -0.9962 to -0.9904 V on the extracted core.

The offset at codes 0, 16 and 31 (`make offset-codes CORNER=tt`) is recorded in the comparator note, Section 5.

The pump bench was also run with EN rising at 10 ns, the closing edge of the clock gate's latch (`make enable-timing`), on the design before the pump was drawn, with the pump as its schematic. It was not rerun on the extracted core. EN was taken at the rising edge of 20 ns at every corner, the first GCLK pulse rose at 30.4 ns (tt), 30.7 ns (ss_m40_1v62) and 30.4 ns (ff_85_1v98), and no GCLK pulse in the run was shorter than 10.0 ns. Level, ripple and burst length equal those of the normal run, and pump-down took 0.411, 0.594 and 0.312 us from EN.
