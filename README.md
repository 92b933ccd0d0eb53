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

The pump is drawn (layout/alsib_pump.tcl), and every bench that holds it simulates its extracted core, with the wiring and well capacitance that Magic extracts. The divider, selector, comparator and regulation logic are simulated from their schematics. Every figure below comes from `signoff run signoff/alsib.toml` in the run of `.ci/run` on a clean clone of commit b38d824, the check that CI makes, unless the row names another run. The source column says whether a figure comes from a bench that holds the extracted core, from schematics alone, from the real-number model, or from the trim logic. signoff marks the rows of the extracted core "met on the schematic" because the sense blocks in the same run are schematics, while the netlist of each run (cells.spice in its folder) holds alsib_pump as extracted by Magic. A dash marks a corner at which the row is not run.

| Row | Limit | Source | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|---|---|
| Regulates (function_tt, function) | 1 | extracted core | 1 | 1 | 1 |
| Level, least negative point of VBB 2.5 to 4 us after EN, code 16 (V) | -1.025 to -0.975 | extracted core | -0.9915 | -0.9925 | -0.9957 |
| Steady level, least negative point over 2 us from the settled operating point (V) | -1.025 to -0.975 | extracted core | -0.9917 | -0.9913 | -0.9963 |
| Ripple (mV) | at most 60 (stretch 30) | extracted core | 30.7 | 19.9 | 43.0 |
| Pump-down, 0 to -0.900 V (us) | at most 2 | extracted core | 0.410 | 0.649 | 0.308 |
| Supply power, 20 uA load (uW) | at most 200 | extracted core | 115.8 | - | - |
| Output current at -1.000 V, -40 and 85 C (uA) | at least 80 | extracted core | - | 91.77 and 87.63 | - |
| Model level against the steady level (mV) | at most 8 | model and extracted core | 1.34 | 1.07 | 2.12 |
| Model level, beside the steady level (V) | | model | -0.9930 | -0.9923 | -0.9942 |
| Model ripple, beside the transistors' 30.5, 20.1 and 43.9 mV in the steady run (mV) | | model | 29.9 | 19.1 | 39.3 |
| N5 and N6 above VDD, lower high level (V) | at least 0 | extracted core | 0.309 | 0.118 | 0.483 |
| Start-up, supplies ramped over 1 us (us) | at most 3 | extracted core | 1.28 | 1.67 | 1.08 |
| Highest VBB 2.5 to 4 us after the ramp starts (V) | -1.025 to -0.975 | extracted core | -0.9580 | -0.9607 | -0.9640 |
| Trimmed level, published procedure through d_cosim (V) | -1.025 to -0.975 | extracted core | -0.9909 (code 16) | - | - |
| VBB with EN low before the force (V) | | extracted core | +0.807 | - | - |
| Trimmed level, 8 mismatch samples, each searched at tt (V) | -1.025 to -0.975 | extracted core | -1.0017 to -0.9928 | -0.9970 to -0.9929 | -1.0231 to -0.9937 |
| Code of each sample's search against its committed code | 0 | schematic sense path | 0 | - | - |
| Untrimmed level, sigma of 30 mismatch samples (mV) | at most 33.33 | schematic | 12.9 | - | - |
| Untrimmed level at code 16, no mismatch (mV) | -1025 to -975 | schematic | -999.0 | -998.5 | -999.4 |
| Divider current, VBB at -1.02 V (uA) | at most 2 | schematic | 1.52 | 1.86 | 1.30 |
| Tap step against 0.545 of a VBB step | 0.5396 to 0.5505 | schematic | 0.5472 | 0.5440 | 0.5490 |
| Level error of tap 16 1 us after a VBB force from 0 V (mV) | at most 2 | schematic | 0.01 | 2.34 | 2.73 |
| Level error of tap 16 1 us after a VREF step from 0 V (mV) | at most 2 | schematic | 41.9 | 42.2 | 41.1 |
| Highest g5v0d10v5 device voltage (V) | at most 5.5 | extracted core | 4.34 | 4.00 | 4.71 |
| Highest 1.8 V driver voltage against a rail, over VDD | at most 1 | extracted core | 1.030 | 1.039 | 1.032 |
| Transfer p-well forward bias, pump-down, 10 ps step (V) | at most 0.5 | extracted core | 0.436 | 0.463 | 0.411 |
| Transfer p-well forward bias, supply ramp, 10 ps step (V) | at most 0.5 | extracted core | 0.417 | 0.483 | 0.379 |
| Longest burst in regulation (periods) | at most 1 | extracted core | 1 | 1 | 1 |
| Charge through switches that should be off, -40 and 85 C (%) | at most 5 | extracted core | - | 0.000003 and 0.057 | - |
| Trim search bench around the model: failures, codes found | 0, at least 32 | trim logic in Icarus | 0, 32 | - | - |
| Unknown outputs after reset | 0 | trim logic in Icarus | 0 | - | - |
| Trim logic through the stock OpenROAD flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | sky130hd, slow and fast, 5% derate | 0, 4.21, 0.28 | - | - |

Every locked row of the specification is met at every corner. Four own rows are not, and each stands in `signoff/pending`, so the verdict of signoff/alsib.toml is SIGNOFF OPEN.

- The driver row, whose limit is VDD itself, is out of reach. Each pump driver carries the charge that its capacitor passes while the driver holds its level, so its output leaves the rail by that current times its on-resistance. Three larger drivers were simulated, and the largest, at eight times the drive, still went 16 mV beyond the rail and lifted the transfer p-well over its limit (pump note, Section 7.1).
- The two settling rows of the divider are out of reach. About 0.3 pF from the selector tree to fixed nodes leaves charge on tap 16 after any step, and that charge decays over about 5 us. It can be cancelled for a step of VBB or of VREF, but not for both. The divider now cancels it for VBB (the trim force and the pump-down), with body-compensation capacitors and a load capacitor, and three recorded attempts did not meet both rows (divider note, Section 5).
- The start-up level is the price of that choice. At power-up VREF ramps too, and its tail now holds the level 11 to 17 mV above -0.975 V at 2.5 to 4 us, where the two tails used to cancel in part (-0.9824 V at tt before). The level reaches its steady value after several time constants. A selector that loads the taps less is the fix for both.

The trim procedure of the datasheet (Section 3.2) is now what the trim bench runs. VBB starts from its level with EN low (+0.807 V at tt), the force steps at 1 ns and the search starts 0.7 us later. Before the divider's compensation this procedure ended one or two codes low, and half of 30 mismatch samples regulated above -0.975 V at tt (trim search note, Section 11.3).

The drawn pump is also judged alone by `signoff run signoff/pump.toml`, which CI runs first: zero DRC errors in KLayout and Magic, an LVS match of 296 devices and the four ports, and the output current of the extracted netlist at ss_m40_1v62 (91.75 uA at -40 C and 87.63 uA at 85 C). Its verdict is SIGNOFF PASS. Switch D, added to each transfer p-well against the lift of its deep n-well on a supply ramp, costs about 2 uA of it (pump note, Section 5.8).

Four planted faults are caught in CI, each a patch in tests/faults applied to a copy of the project. C5 drawn with its plates swapped is refused by LVS. C1 and C2 drawn at 24 um fail the output-current row. The eight lower divider units entered 246.40 um long in place of 236.40 um move the trip level, which feeds the model, and fail the untrimmed level row. The trim search without its final increment fails its bench around the model. CI reports only that each fault was caught.

The plot below is the pump bench at each corner on the extracted core, drawn by `make datasheet` from the sign-off run. The loop has no linear amplifier. It is a pulse-skipping regulator, so its stability is its limit cycle, which the function, ripple and burst-length rows bound at every corner.

![Pump bench on the extracted core](doc/plots/datasheet_pump.png)

The layout is shown below, drawn by doc/plots/plot_layout.py from build/layout/alsib_pump.gds.

![Layout of alsib_pump](doc/plots/alsib_pump_layout.png)

`.ci/run` on a clean clone of commit b38d824 with HOME unset passed in 2095 s (34 min 55 s) of wall time, with signoff/pump.toml at SIGNOFF PASS and signoff/alsib.toml at SIGNOFF OPEN. `make test` runs four sign-off runs at a time (SIGNOFF_JOBS), because at eight the runs slowed each other by about 1.6 times. The whole of `.ci/run` used 141.4 CPU-minutes (8415 s of user and 68 s of system time, from /usr/bin/time), within the budget of 150 but above the aim of 120. Two other ngspice runs shared the machine for about 20 minutes of it. The aim of 15 minutes of wall time is not met. The time of each bench in that run is listed below, from the times at which each run's log was opened and last written. Each ngspice run is single-threaded, so its wall time stands for its CPU time, except that the model bench runs up to three ngspice processes at once and counts less than it uses.

| Bench | Runs | Each (s) | In all (CPU-min) |
|---|---|---|---|
| trim_mismatch | 8 samples at each corner: search on the sense path at tt, regulated tail on the whole macro | 56 to 163 | 37.2 |
| offset | 30 samples at tt and 3 corners without mismatch | 31 to 55 | 20.2 |
| startup | 3 corners, extracted core | 244 to 248 | 12.3 |
| pump | 3 corners, extracted core | 228 to 234 | 11.6 |
| pwell_ramp | 3 corners, pump alone, extracted core, 10 ps step | 224 to 231 | 11.4 |
| model | 3 corners: block runs, the model and the steady run of the whole macro | 201 to 222 | 10.5 |
| divider | 3 corners, five copies of the sense path | 141 to 174 | 7.8 |
| trim | tt, the published procedure on the whole macro | 342 | 5.7 |
| iout | tt, ff_85_1v98 and ss_m40_1v62 at -40, 85 and its own -40 C, extracted core | 44 to 56 | 4.2 |
| pwell | 3 corners, extracted core | 43 to 49 | 2.3 |
| flow | once | 121 | 2.0 |
| iout_offstate | ss_m40_1v62 at -40 and 85 C, extracted core | 53 to 54 | 1.8 |
| sar | once | 5 | 0.1 |
| signoff/pump.toml | DRC, LVS, extraction, iout at 2 temperatures and the 2 faults | 49 for spec, 48 for faults | about 2 |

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

The same target runs the pump alone with the loop open, never gated, for 4 us at ss_m40_1v98_rc_high on the extracted core, where VBB is pumped deepest. With switch D, `signoff sim benches/crossings.toml pump_alone --corner ss_m40_1v98_rc_high --at t_stop=4u` gave VBB at -1.589 V at 4 us and a highest g5v0d10v5 device voltage of 5.289 V against 5.5 V (row device_voltage_open). The 1.8 V drivers reach 2.039 V there (lv_max_v, the driver row out of reach).

`make dnw-junction` drives the kit's diode_pw2dn of one transfer well (160 um2) in periodic reverse bias for 10 periods, with the trapezoidal method at 0.05 and 0.02 ns, at reltol 1e-4 and with Gear integration. At ss_m40_1v98 and ff_85_1v62 every run returned between 0.00053 and 0.00060 fC of net charge, the junction's reverse leakage, so the model conserves charge (pump note, Section 6).

`make trim-mismatch` runs the trim bench at tt over 30 fixed-seed mismatch samples, each trimmed by its own search. It ran on the design before the pump was drawn, with the pump as its schematic and with the former bench, whose force was on from the operating point, so it did not run the published procedure. The codes found ran from 14 to 20 (sigma 1.69 codes), and the trimmed level from -0.99949 to -0.99236 V (sigma 2.33 mV). It was not run again with the published procedure, which `make trim-mismatch-30` covers.

The offset at codes 0, 16 and 31 (`make offset-codes CORNER=tt`) is recorded in the comparator note, Section 5.

`make pwell-ramp-macro CORNER=ss_m40_1v62` ran the whole macro on the supply ramp at a 10 ps step (682 s of CPU), and read a transfer p-well forward bias of 0.481 V against 0.483 V for the pump alone of the pwell_ramp bench, so the bench of the pump alone stands for the macro (pump note, Section 5.8). Before switch D the two read 0.516 and 0.526 V. The whole macro reads N5 and N6 up to 30 mV deeper below VBB than the pump alone (0.272 against 0.244 V).

`make trim-mismatch-30` ran once with the 0.7 us wait on the divider before its compensation, and took 119 CPU-minutes. 15 of the 30 samples regulated above -0.975 V at tt, which is the fault that the compensation mends (trim search note, Section 11.3). It was not run again on the compensated divider. Two longer waits on the divider before its compensation were run for four samples each in scratch copies of the project (divider note, Section 5): 6 us gave -0.98495 to -0.98975 V and 10 us -0.98975 to -0.99350 V at tt.

The pump bench was also run with EN rising at 10 ns, the closing edge of the clock gate's latch (`make enable-timing`), on the design before the pump was drawn, with the pump as its schematic. It was not rerun on the extracted core. EN was taken at the rising edge of 20 ns at every corner, the first GCLK pulse rose at 30.4 ns (tt), 30.7 ns (ss_m40_1v62) and 30.4 ns (ff_85_1v98), and no GCLK pulse in the run was shorter than 10.0 ns. Level, ripple and burst length equal those of the normal run, and pump-down took 0.411, 0.594 and 0.312 us from EN.

The long runs of the model use its typical parameters and write into build/model. They are recorded in the model note, Section 5, and the datasheet draws their curves. `make model-codes` runs the pump bench's conditions at every code, and the regulated level goes from -0.8789 V at code 0 through -1.0035 V at code 16 to -1.1260 V at code 31, in steps of 6.1 to 10.2 mV. `make model-spectrum` records VBB in regulation for 100 us at 10 kHz resolution. The largest spur is at 0.45 MHz and -41.8 dBV with no load (bursts come every 2.2 us), at 7.05 MHz and -41.9 dBV at 20 uA, and at 9.09 MHz and -40.2 dBV at 40 uA. The model's ripple is up to 10 mV below the transistors' at ff_85_1v98, so these spurs read low by up to about 2 dB there. `make model-mismatch` trims 10000 draws (seed 1) with the untrimmed sigma of 10.811 mV, and every trimmed level lies between -1.0098 and -1.0019 V (sigma 2.13 mV).

`make sar-gates` ran the reset test and the bench around the model on the routed netlist of `make flow` with the kit's cell models in Icarus. Both passed (reset_unknowns 0, failures 0, 32 codes found).
