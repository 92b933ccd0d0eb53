# ALSIB

ALSIB is a negative gate-bias generator for the antenna switch of a 2.4 GHz radio, built as a hard macro on SKY130. It holds VBB at -1.000 V under a 20 uA load into 100 pF, from 1.62 to 1.98 V and -40 to 85 C, and is trimmed in production. A two-phase cross-coupled hybrid charge pump with an auxiliary pump, after "High Speed Back-Bias Voltage (VBB) Generator with Improved Pumping Current" (Section 3), pulls charge out of VBB at 50 MHz. A res_high_po divider from the 1.2 V reference to VBB, a 5-bit tap selector and a StrongARM comparator with PMOS inputs decide on every clock whether the next period pumps, and sky130_fd_sc_hd cells pass exactly one pump period through a clock gate for each decision. The datasheet (doc/datasheet.md, built by `make datasheet`) gives the pins, the conditions of use, every row at every corner and the main curves.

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

The pump is drawn (layout/alsib_pump.tcl), and every bench that holds it simulates its extracted core, with the wiring and well capacitance that Magic extracts. The divider, selector, comparator and regulation logic are simulated from their schematics. Every figure below comes from `signoff run signoff/alsib.toml` as `make test` runs it, the check that CI makes, on the design as committed, unless the row names another run. The source column says whether a figure comes from a bench that holds the extracted core, from schematics alone, from the real-number model, or from the trim logic. signoff marks the rows of the extracted core "met on the schematic" because the sense blocks in the same run are schematics, while the netlist of each run (cells.spice in its folder) holds alsib_pump as extracted by Magic. A dash marks a corner at which the row is not run.

| Row | Limit | Source | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|---|---|
| Regulates (function_tt, function) | 1 | extracted core | 1 | 1 | 1 |
| Level, least negative point of VBB, code 16 (V) | -1.025 to -0.975 | extracted core | -1.0014 | -0.9983 | -0.9976 |
| Ripple (mV) | at most 60 (stretch 30) | extracted core | 30.6 | 22.2 | 51.3 |
| Pump-down, 0 to -0.900 V (us) | at most 2 | extracted core | 0.409 | 0.638 | 0.308 |
| Supply power, 20 uA load (uW) | at most 200 | extracted core | 113.5 | - | - |
| Output current at -1.000 V, -40 and 85 C (uA) | at least 80 | extracted core | - | 93.37 and 89.56 | - |
| Model level against the transistors (mV) | at most 8 | model and extracted core | 2.22 | 2.33 | 3.89 |
| Model level, beside the transistors' (V) | | model | -1.0036 | -1.0006 | -1.0015 |
| Model ripple, beside the transistors' (mV) | | model | 26.1 | 20.5 | 41.4 |
| Model pump-down, beside the transistors' (us) | | model | 0.405 | 0.595 | 0.305 |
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
| Highest 1.8 V driver voltage against a rail, over VDD | at most 1 | extracted core | 1.031 | 1.041 | 1.032 |
| Transfer p-well forward bias, 10 ps step (V) | at most 0.5 | extracted core | 0.429 | 0.453 | 0.418 |
| Longest burst in regulation (periods) | at most 1 | extracted core | 1 | 1 | 1 |
| Charge through switches that should be off, -40 and 85 C (%) | at most 5 | extracted core | - | 0.000005 and 0.063 | - |
| Trim search bench around the model: failures, codes found | 0, at least 32 | trim logic in Icarus | 0, 32 | - | - |
| Unknown outputs after reset | 0 | trim logic in Icarus | 0 | - | - |
| Trim logic through the stock OpenROAD flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | sky130hd, slow and fast, 5% derate | 0, 4.21, 0.28 | - | - |

Every row is met except the driver row, whose limit is VDD itself. Each pump driver carries the charge that its capacitor passes while the driver holds its level, so its output leaves the rail by that current times its on-resistance. Three larger drivers were simulated, and the largest, at eight times the drive, still went 16 mV beyond the rail and lifted the transfer p-well over its limit (pump note, Section 7.1). The row therefore stands in `signoff/pending` as out of reach with its three records, and the verdict of signoff/alsib.toml is SIGNOFF OPEN.

The drawn pump is also judged alone by `signoff run signoff/pump.toml`, which CI runs first: zero DRC errors in KLayout and Magic, an LVS match of 294 devices and the four ports, and the output current of the extracted netlist at ss_m40_1v62 (93.35 uA at -40 C and 89.56 uA at 85 C). Its verdict is SIGNOFF PASS.

Four planted faults are caught in CI, each a patch in tests/faults applied to a copy of the project. C5 drawn with its plates swapped is refused by LVS. C1 and C2 drawn at 24 um give 31.5 uA and fail the output-current row. The eight lower divider units entered 246.40 um long in place of 236.40 um move the trip level, which feeds the model, to -1039 mV and fail the untrimmed level row. The trim search without its final increment fails its bench around the model with 147 misses.

The plot below is the pump bench at each corner on the extracted core, drawn by `make datasheet` from the sign-off run. The loop has no linear amplifier. It is a pulse-skipping regulator, so its stability is its limit cycle, which the function, ripple and burst-length rows bound at every corner.

![Pump bench on the extracted core](doc/plots/datasheet_pump.png)

The layout is shown below, drawn by doc/plots/plot_layout.py from build/layout/alsib_pump.gds.

![Layout of alsib_pump](doc/plots/alsib_pump_layout.png)

The time of each bench in the sign-off run of `make test` is listed below, from the times at which each run's log was opened and last written. Each ngspice run is single-threaded, so its wall time stands for its CPU time, and the model bench runs up to three ngspice processes at once. `make test` took 30 min 1 s of wall time and about 203 CPU-min on 8 cores in the working tree. The aim of 15 minutes is not met, and the specification's aim of 30 minutes is only just met. The trim bench takes 40% of the CPU time.

| Bench | Runs | Each (s) | In all (CPU-min) |
|---|---|---|---|
| trim | tt and 8 mismatch samples, extracted core | 504 to 606 | 81.9 |
| model | 3 corners: block runs, the model and the whole macro | 618 to 643 | 31.4 |
| offset | 30 samples at tt and 3 corners without mismatch | 35 to 111 | 26.5 |
| pump | 3 corners, extracted core | 387 to 402 | 19.7 |
| startup | 3 corners, extracted core | 380 to 403 | 19.5 |
| iout | tt, ff_85_1v98 and ss_m40_1v62 at -40, 85 and its own -40 C, extracted core | 46 to 145 | 8.3 |
| pwell | 3 corners, extracted core | 142 to 184 | 8.1 |
| iout_offstate | ss_m40_1v62 at -40 and 85 C, extracted core | 125 to 126 | 4.2 |
| flow | once | 165 | 2.8 |
| sar | once | 7 | 0.1 |
| divider | 3 corners | 1 | 0.1 |
| signoff/pump.toml | DRC, LVS, extraction, iout at 2 temperatures and the 2 faults | 48 for spec, 49 for faults | about 2 |

`.ci/run` on a clean clone of commit 6e7c61d with an empty HOME passed in 1540 s (25 min 40 s) of CI wall time, against the aim of 15 minutes, which is not met. There signoff/pump.toml ended SIGNOFF PASS, and signoff/alsib.toml ended SIGNOFF OPEN with the out-of-reach driver row as its only failing item. Its figures equal those of the `make test` run above.

## 2. Set-up

The tools are the ones on this machine's image: xschem, ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 and the sky130A PDK under `$PDK_ROOT`. `signoff` is a required tool. It judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. The datasheet's curves need matplotlib for the system Python, which CI does not use, and it is installed with `apt-get install -y python3-matplotlib`.

The main job is the whole macro into 100 pF and 20 uA at the slow corner, through pump-down and regulation. The second command netlists the schematics, draws the pump, runs the unit tests and runs the whole check that CI runs.

```
make pump CORNER=ss_m40_1v62
make test
```

## 3. Using the model

The real-number model alsib_model (rtl/alsib_model.sv) stands in for the macro in the chip team's switch simulations. It has the pins of the macro, with VDD, VREF and VBB as reals, and three real inputs for the load and the tester: LOAD_A (the load current, in A), FORCE_V and FORCE_OHM (the tester's force and its series resistance, 0 for none). The output capacitance is the parameter C_OUT_F. Its parameters default to the typical corner, and the model bench writes the values of each corner into alsib_model_params.vh in its run folder (build/signoff/alsib/spec/model/CORNER). The model note gives the equations, the parameters and how each is taken from the block runs. It matches the regulated level of the transistors within 8 mV, but its ripple is 2 to 10 mV lower, so ripple is judged on the transistors. An instance is shown below.

```systemverilog
real        vdd = 1.8, vref = 1.2, load = 20e-6, force_v = 0.0, force_ohm = 0.0;
logic       clk, en;
logic [4:0] trim = 5'd16;
wire real   vbb;
logic       cmp;

alsib_model #(
`ifdef MODEL_PARAMS
  `include "alsib_model_params.vh"
`endif
) bias (
  .VDD(vdd), .VREF(vref), .CLK(clk), .EN(en), .TRIM(trim), .VBB(vbb), .CMP(cmp),
  .LOAD_A(load), .FORCE_V(force_v), .FORCE_OHM(force_ohm)
);
```

It is compiled with `iverilog -g2012 -DMODEL_PARAMS -I FOLDER` to take the parameters of a corner. Icarus reads an include file in the current folder before the folders given with -I, so no other copy of alsib_model_params.vh may lie there.

## 4. Commands

The make targets are listed below. CORNER is one of tt, ss_m40_1v62 and ff_85_1v98.

| Target | Action |
|---|---|
| `make pump CORNER=ss_m40_1v62` | Whole macro into 100 pF and 20 uA, 4 us of pump-down and regulation |
| `make model CORNER=tt` | Block runs, the real-number model and the whole macro in steady regulation at one corner, with the model's level and ripple beside the transistors' |
| `make trim CORNER=tt SEED=7` | The tester's trim procedure of the datasheet (Section 3.2) on the whole macro, from VBB's level with EN low, with the search in ngspice through d_cosim. SEED selects another draw of the rows that have samples. |
| `make startup`, `make iout`, `make pwell`, `make pump_alone`, `make offset`, `make divider` | The other benches at one corner |
| `make pwell_ramp CORNER=tt` | The transfer p-well of the pump alone on the start-up bench's supply ramp, at a 10 ps step |
| `make layout` | Draws alsib_pump into build/layout/alsib_pump.gds |
| `make extract CORNER=tt` | Draws the pump, runs its DRC, LVS and extracted output current through `signoff run signoff/pump.toml`, and then the pump bench on the extracted core at CORNER |
| `make flow` | The trim search through the stock OpenROAD flow of sky130hd into build/flow |
| `make datasheet` | Builds doc/datasheet.md and its curves in doc/plots from the last sign-off run and the model's runs in build/model, and stops with an error naming each missing input |
| `make model-codes`, `make model-spectrum`, `make model-mismatch` | Long runs of the model, recorded outside CI (Section 6) |
| `make sar-gates` | The reset test and the bench around the model on the routed netlist of `make flow`, recorded outside CI |
| `make offset-codes CORNER=tt` | Offset at codes 0, 16 and 31 without mismatch, recorded outside CI |
| `make trim-mismatch-codes` | The eight mismatch samples' searches at tt, written into the committed table benches/trim_mismatch_codes.txt. It must be run again after any change to the trim procedure or the sense path. |
| `make trim-mismatch-30` | The trimmed level of 30 mismatch samples at every corner, recorded outside CI |
| `make pwell-ramp-macro CORNER=ss_m40_1v62` | The whole macro on the supply ramp at a 10 ps step, which the pump alone of `make pwell_ramp` stands for, recorded outside CI |
| `make crossings`, `make enable-timing`, `make dnw-junction`, `make trim-mismatch` | The other recorded runs outside CI (Section 6) |
| `make sar-unit` | Self-checking Icarus test of the trim search against an ideal comparator |
| `make unit` | Tests of the project's measurement code, the datasheet generator and the trim search |
| `make test` | Netlists, layout, tests, `signoff run signoff/pump.toml` and `signoff run signoff/alsib.toml` |

## 5. Layout of the project

| Path | Contents |
|---|---|
| xschem/ | Leaf schematics (the pump's edited by hand), generated symbols and the scripts that type out the regular ones |
| layout/ | alsib_pump.tcl, the Magic script that draws the pump |
| spice/ | Macro top alsib.spice and the committed trim code |
| benches/ | ngspice decks, their measure includes, the pump bench's measurement script, the command benches (off-state, model, trim logic) and the crossings configuration |
| rtl/ | alsib_trim_sar.sv, and the real-number model alsib_model.sv |
| flow/ | The OpenROAD flow's configuration, constraints, its one script and the reading of its figures |
| signoff/ | alsib.toml (whole macro), pump.toml (drawn pump), their locked limits and the pending list |
| tests/ | Unit tests (known-answer cases in tests/cases), the trim search's Icarus benches in tests/sar, and the planted faults in tests/faults |
| doc/ | The datasheet (generated by doc/datasheet/generate.py), design_review.rst, one note a block under notes/, the records of the out-of-reach row under records/, and the plots with their scripts |

## 6. Recorded runs outside CI

Each block's shortest bench was run once at the corners where the specification's ranges cross, with `signoff sim benches/crossings.toml iout iout_offstate pwell divider offset -j 2` (the first line of `make crossings`; configuration benches/crossings.toml, pump as its extracted core with switch D, sense blocks as schematics with the compensated divider). Every figure met its row there, and the results are listed below. The passive corner is named after the transistor corner (rc_high is res and cap high). The step of tap 16 at ff_85_1v98_rc_low meets its row by 0.00007.

| Figure | ss_m40_1v98 | ff_85_1v62 | ss_m40_1v62_rc_high | ss_m40_1v98_rc_high | ff_85_1v98_rc_low | Limit |
|---|---|---|---|---|---|---|
| iout_ua (uA) | 173.0 | 118.6 | 117.1 | 220.8 | 169.1 | at least 80 |
| offstate_pct (%) | 0.0000003 | 0.403 | 0.0000029 | 0.0000002 | 0.095 | at most 5 |
| n56_over_vdd_v (V) | 0.381 | 0.214 | 0.217 | 0.502 | 0.362 | at least 0 |
| vdev_max_v, iout bench (V) | 4.67 | 4.03 | 4.06 | 4.73 | 4.63 | at most 5.5 |
| pwell_fwd_v, pwell bench at 10 ps (V) | 0.487 | 0.386 | 0.446 | 0.470 | 0.427 | at most 0.5 |
| current_ua, divider (uA) | 1.86 | 1.29 | 1.39 | 1.39 | 1.72 | at most 2 |
| step_ratio, divider | 0.5444 | 0.5492 | 0.5487 | 0.5487 | 0.5397 | 0.5396 to 0.5505 |
| level_mv, code 16, no mismatch (mV) | -998.6 | -999.3 | -999.1 | -999.2 | -998.8 | -1025 to -975 |

The transfer p-well on the supply ramp (pwell_ramp bench, pump alone, 10 ps step) read 0.493 V at ss_m40_1v98 and 0.352 V at ff_85_1v62, against 0.5 V (`signoff sim benches/crossings.toml pwell_ramp --corner ss_m40_1v98,ff_85_1v62`, pump note, Section 5.8).

The same target runs the pump alone with the loop open, never gated, for 4 us at ss_m40_1v98_rc_high on the extracted core, where VBB is pumped deepest. That run was made before switch D and was not repeated. VBB settles at -1.610 V, and the highest g5v0d10v5 device voltage is 5.322 V against 5.5 V (row device_voltage_open). The 1.8 V drivers reach 2.039 V there (lv_max_v, the driver row out of reach).

`make dnw-junction` drives the kit's diode_pw2dn of one transfer well (160 um2) in periodic reverse bias for 10 periods, with the trapezoidal method at 0.05 and 0.02 ns, at reltol 1e-4 and with Gear integration. At ss_m40_1v98 and ff_85_1v62 every run returned between 0.00053 and 0.00060 fC of net charge, the junction's reverse leakage, so the model conserves charge (pump note, Section 6).

`make trim-mismatch` runs the trim bench at tt over 30 fixed-seed mismatch samples, each trimmed by its own search. It ran on the design before the pump was drawn, with the pump as its schematic. The codes found ran from 14 to 20 (sigma 1.69 codes), and the trimmed level from -0.99949 to -0.99236 V (sigma 2.33 mV), within -1.000 V +/- 25 mV for every sample. The 8-sample row of CI gives -0.9962 to -0.9904 V on the extracted core.

The offset at codes 0, 16 and 31 (`make offset-codes CORNER=tt`) is recorded in the comparator note, Section 5.

`make pwell-ramp-macro CORNER=ss_m40_1v62` ran the whole macro on the supply ramp at a 10 ps step (682 s of CPU), and read a transfer p-well forward bias of 0.481 V against 0.483 V for the pump alone of the pwell_ramp bench, so the bench of the pump alone stands for the macro (pump note, Section 5.8). Before switch D the two read 0.516 and 0.526 V. The whole macro reads N5 and N6 up to 30 mV deeper below VBB than the pump alone (0.272 against 0.244 V).

`make trim-mismatch-30` ran once with the 0.7 us wait on the divider before its compensation, and took 119 CPU-minutes. 15 of the 30 samples regulated above -0.975 V at tt, which is the fault that the compensation mends (trim search note, Section 11.3). It was not run again on the compensated divider. Two longer waits on the divider before its compensation were run for four samples each in scratch copies of the project (divider note, Section 5): 6 us gave -0.98495 to -0.98975 V and 10 us -0.98975 to -0.99350 V at tt.

The pump bench was also run with EN rising at 10 ns, the closing edge of the clock gate's latch (`make enable-timing`), on the design before the pump was drawn, with the pump as its schematic. It was not rerun on the extracted core. EN was taken at the rising edge of 20 ns at every corner, the first GCLK pulse rose at 30.4 ns (tt), 30.7 ns (ss_m40_1v62) and 30.4 ns (ff_85_1v98), and no GCLK pulse in the run was shorter than 10.0 ns. Level, ripple and burst length equal those of the normal run, and pump-down took 0.411, 0.594 and 0.312 us from EN.

The long runs of the model use its typical parameters and write into build/model. They are recorded in the model note, Section 5, and the datasheet draws their curves. `make model-codes` runs the pump bench's conditions at every code, and the regulated level goes from -0.8789 V at code 0 through -1.0035 V at code 16 to -1.1260 V at code 31, in steps of 6.1 to 10.2 mV. `make model-spectrum` records VBB in regulation for 100 us at 10 kHz resolution. The largest spur is at 0.45 MHz and -41.8 dBV with no load (bursts come every 2.2 us), at 7.05 MHz and -41.9 dBV at 20 uA, and at 9.09 MHz and -40.2 dBV at 40 uA. The model's ripple is up to 10 mV below the transistors' at ff_85_1v98, so these spurs read low by up to about 2 dB there. `make model-mismatch` trims 10000 draws (seed 1) with the untrimmed sigma of 10.811 mV, and every trimmed level lies between -1.0098 and -1.0019 V (sigma 2.13 mV).

`make sar-gates` ran the reset test and the bench around the model on the routed netlist of `make flow` with the kit's cell models in Icarus. Both passed (reset_unknowns 0, failures 0, 32 codes found).
