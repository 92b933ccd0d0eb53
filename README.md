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
  VBB <──────┴──────────── alsib_pump (6-phase drivers + core)
```

## 1. Results

Every figure below is from the schematic (no layout is drawn yet) and comes from `signoff run signoff/alsib.toml`, the run that CI makes, unless the row names another run. A dash marks a corner at which the row is not run.

| Row | Limit | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|---|
| Regulates (function_tt, function) | 1 | 1 | 1 | 1 |
| Level, least negative point of VBB, code 16 (V) | -1.025 to -0.975 | -1.0017 | -0.9997 | -1.0076 |
| Ripple (mV) | at most 60 (stretch 30) | 31.2 | 22.9 | 42.2 |
| Pump-down, 0 to -0.900 V (us) | at most 2 | 0.416 | 0.599 | 0.317 |
| Supply power, 20 uA load (uW) | at most 200 | 81.6 | - | - |
| Output current at -1.000 V, -40 and 85 C (uA) | at least 80 | - | 101.3 and 97.5 | - |
| Start-up, supplies ramped over 1 us (us) | at most 3 | 1.24 | 1.53 | 1.07 |
| Trimmed level, search through d_cosim (V) | -1.025 to -0.975 | -0.9929 (code 16) | - | - |
| Untrimmed level, sigma of 30 mismatch samples (mV) | at most 33.33 | 10.9 | - | - |
| Untrimmed level at code 16, no mismatch (mV) | -1025 to -975 | -999.0 | -998.5 | -999.4 |
| Divider current, VBB at -1.02 V (uA) | at most 2 | 1.52 | 1.86 | 1.28 |
| Tap step against 0.545 of a VBB step | 0.5396 to 0.5505 | 0.5431 | 0.5428 | 0.5492 |
| Highest g5v0d10v5 device voltage (V) | at most 5.5 | 4.59 | 4.23 | 4.98 |
| Transfer p-well forward bias (V) | at most 0.5 | 0.418 | 0.407 | 0.431 |
| Longest burst in regulation (periods) | at most 1 | 1 | 1 | 1 |
| Charge through switches that should be off (%) | at most 5 | - | 0.000002 and 0.038 | - |

The plot below is drawn by doc/plots/plot_pump.py from the pump bench's run at tt in that run. VBB is pumped down in 0.42 us, and in regulation every decision to pump passes exactly one GCLK pulse. Each burst starts with a rise of VBB of about 1.4 mV within 12 ns (1.35 to 1.45 mV at the three corners), before the first transfer pulls it down, and that rise sets the least negative point.

![Pump bench at tt](doc/plots/pump_tt.png)

The p-well figure is read at the bench's 0.1 ns time step, which misses part of the peak at the first edge of a pump-down. Rerun at a 10 ps step on the pump alone (`make pwell-fine`, schematic), the peak is 0.474 V at ss_m40_1v62, 0.451 V at tt and 0.455 V at ff_85_1v98, so the margin at the slow corner is 26 mV.

The loop has no linear amplifier. It is a pulse-skipping regulator, so its stability is its limit cycle, which the function, ripple and burst-length rows bound at every corner. The start-up row shows the whole macro starting from supplies ramped from 0 V. After such a ramp the level settles slowly. At tt its highest point is 33 mV above -1.000 V between 4 and 6 us after the ramp starts, outside the level band, and 14 mV above between 10 and 12 us (`make startup-settling`, the divider note, Section 5). That case is open in the pending list.

The rows of the real-number model, of the trim logic's bench around the model and of its OpenROAD flow are not built yet and stand in `signoff/pending`, so the verdict is SIGNOFF OPEN. The pending list also names the parts not built yet (the pump's layout, its analog configuration and the planted faults).

The time of each bench in CI's run is listed below. Each ngspice run is single-threaded, so its wall time is its CPU time. The whole of .ci/run took 500 s of wall time on 8 cores in a clean clone with an empty HOME, 497 s of it in `signoff run`, against the plan's aim of 30 minutes. The last clean-clone run, after the deck measures moved into includes, took 470 s.

| Bench | Runs | Each (s) | In all (CPU-min) |
|---|---|---|---|
| pump | 3 corners | 212 to 222 | 10.9 |
| startup | 3 corners | 207 | 10.3 |
| trim | tt | 298 | 5.0 |
| iout | ss_m40_1v62 at -40 and 85 C | 27 to 31 | 1.0 |
| offset | 30 samples at tt and 3 corners without mismatch | 55 to 78 | 34.7 |
| divider | 3 corners | 1 | 0.0 |

## 2. Set-up

The tools are the ones on this machine's image: xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 and the sky130A PDK under `$PDK_ROOT`. `signoff` is a required tool. It judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The two commands below netlist the schematics and run the whole check that CI runs.

```
make netlist rtl
make test
```

## 3. Commands

The make targets are listed below. CORNER is one of tt, ss_m40_1v62 and ff_85_1v98.

| Target | Action |
|---|---|
| `make pump CORNER=ss_m40_1v62` | Whole macro into 100 pF and 20 uA, 4 us of pump-down and regulation |
| `make trim CORNER=tt SEED=7` | The tester's trim procedure on the whole macro, with the search in ngspice through d_cosim. SEED selects the mismatch draw of rows that have samples. The trim row itself runs without mismatch, so SEED does not move it until the trimmed-level row over mismatch is built (pending). |
| `make startup`, `make iout`, `make offset`, `make divider` | The other benches at one corner |
| `make offset-codes CORNER=tt` | Offset at codes 0, 16 and 31 without mismatch, a recorded run outside CI |
| `make crossings`, `make enable-timing`, `make startup-settling`, `make pwell-fine` | The other recorded runs outside CI (Section 5 and Section 1) |
| `make sar-unit` | Self-checking Icarus test of the trim search |
| `make unit` | Tests of the project's measurement code and of the trim search |
| `make test` | Netlists, tests and `signoff run signoff/alsib.toml` |
| `make extract`, `make model`, `make datasheet` | Not built yet; each stops with a message |

## 4. Layout of the project

| Path | Contents |
|---|---|
| xschem/ | Leaf schematics, generated symbols and the scripts that type out the regular ones |
| spice/ | Macro top alsib.spice and the committed trim code |
| benches/ | ngspice decks, their measure includes and the pump bench's measurement script |
| rtl/ | alsib_trim_sar.sv |
| signoff/ | alsib.toml, the locked limits alsib.limits.toml and the pending list |
| tests/ | Unit tests of the measurement code (known-answer decks in tests/cases), of the make arguments and of the generated schematics, and the trim search's Icarus test |
| doc/ | design_review.rst and one note a block under notes/ |

## 5. Recorded runs outside CI

Each block's shortest bench was run once at the corners where the specification's ranges cross, with `make crossings` (configuration benches/crossings.toml, schematic). Every figure met its row there, and the results are listed below. The passive corner is named after the transistor corner (rc_high is res and cap high).

| Figure | ss_m40_1v98 | ff_85_1v62 | ss_m40_1v62_rc_high | ff_85_1v98_rc_low | Limit |
|---|---|---|---|---|---|
| iout_ua (uA) | 173.1 | 126.2 | 127.6 | 171.1 | at least 80 |
| offstate_pct (%) | 0.0000001 | 0.315 | 0.0000016 | 0.070 | at most 5 |
| vdev_max_v, pump alone (V) | 4.88 | 4.16 | 4.21 | 4.82 | at most 5.5 |
| pwell_fwd_v, pump alone (V) | 0.451 | 0.396 | 0.452 | 0.441 | at most 0.5 |
| current_ua, divider (uA) | 1.86 | 1.28 | 1.39 | 1.71 | at most 2 |
| step_ratio, divider | 0.5428 | 0.5492 | 0.5488 | 0.5431 | 0.5396 to 0.5505 |
| level_mv, code 16, no mismatch (mV) | -998.6 | -999.3 | -997.1 | -998.8 | -1025 to -975 |

The offset at codes 0, 16 and 31 (`make offset-codes CORNER=tt`) is recorded in the comparator note, Section 5.

The pump bench was also run with EN rising at 10 ns, the closing edge of the clock gate's latch (`make enable-timing`, schematic). EN was taken at the rising edge of 20 ns at every corner, the first GCLK pulse rose at 30.4 ns (tt), 30.7 ns (ss_m40_1v62) and 30.4 ns (ff_85_1v98), and no GCLK pulse in the run was shorter than 10.0 ns. Level, ripple and burst length equal those of the normal run, and pump-down took 0.411, 0.594 and 0.312 us from EN.
