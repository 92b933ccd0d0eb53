# alsib_trim_sar: trim search

## 1. Design

alsib_trim_sar is the production trim search of ALSIB. With the pump disabled and VBB forced to -1.000 V, it drives the macro's TRIM[4:0] pins and reads CMP, and finds the code whose trip level sits just below the forced level. It runs on the rising edge of the 50 MHz CLK, half a period after the falling edge on which the macro registers CMP.

The search sets each bit from the MSB down. Every change of code restarts a count, and CMP is read on the 16th rising edge after the change, so the decision that is read was taken 15 periods after the tap moved. The trial bit is kept where CMP = 0 and cleared where CMP = 1, which ends on the highest code whose trip lies at or above the forced level. One code is then added, so the trip lies up to one step below the forced level and the latency rise in regulation brings the highest point of VBB back towards -1.000 V. A result of 30 or less takes the increment, and 31 is held.

The logic is 20 flip-flops and about 100 gates after generic synthesis in Yosys, with an asynchronous active-low reset on every register.

## 2. Ports

The ports are listed below. In the testbench and in ngspice they are wired in this order, because d_cosim maps Icarus ports by declaration order.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | CLK at 50 MHz, rising edge for every register |
| rst_n | input | 1 | Asynchronous reset, active low |
| start | input | 1 | A search starts when start is high in IDLE |
| cmp | input | 1 | The macro's CMP, 1 when VBB is above the trip of the current code |
| trim | output | 5 | Code on the TRIM pins, MSB first |
| done | output | 1 | The code is final, held until the next search starts |
| out_of_range | output | 1 | The forced level lies outside the trip range (Section 4) |

## 3. Registers and states

The registers and their reset values are listed below.

| Register | Reset | Function |
|---|---|---|
| state | IDLE | Search state |
| trim | 16 | Code on the pins, the nominal code after reset |
| trial | 0 | One-hot trial bit |
| count | 0 | Periods since the last change of code |
| done | 0 | Search finished |
| out_of_range | 0 | Result at an end of the range |

The states are listed below. A read happens on the edge where count reaches 15.

| State | Action | Next |
|---|---|---|
| IDLE | Holds the code. When start is high, sets code 16 and trial bit 4, and clears done and out_of_range | SEARCH |
| SEARCH | On each read, keeps or clears the trial bit and sets the next one. After bit 0, writes the final code and raises done | SEARCH, VERIFY or FINISHED |
| VERIFY | Entered with code 0 when every bit was cleared. On the read, writes 1 if CMP = 0, else holds 0 and raises out_of_range | FINISHED |
| FINISHED | Holds the code and done | IDLE when start is low |

Start is a level, so a tester can hold it high. The search then runs once and stays in FINISHED, and a new search needs start to fall and rise again. A search takes 80 periods (1.60 us at 50 MHz) from the edge that samples start, or 96 periods (1.92 us) when it checks code 0.

## 4. Ends of the range

Code 0 is never a trial of a five-bit search, so a search that clears every bit has only shown that code 1 trips below the forced level. It then sets code 0 and reads CMP once more. A search that keeps every bit has read CMP = 0 at code 31, so the forced level lies at or below the trip of code 31 by an unknown amount. The outcomes are listed below, where c is the highest code whose trip lies at or above the forced level.

| Forced level | Final code | out_of_range | Periods |
|---|---|---|---|
| Above the trip of code 0 (less negative than about -0.880 V) | 0 | 1 | 96 |
| c = 0 | 1 | 0 | 96 |
| c = 1 to 30 | c + 1 | 0 | 80 |
| At or below the trip of code 31 (about -1.120 V or lower) | 31 | 1 | 80 |

A part that ends with out_of_range high cannot be trimmed to the specification's level and should be rejected by the tester.

## 5. Verification

### 5.1 Logic testbench

`make sar-unit` runs the Icarus testbench in tests/sar around a behavioural comparator. The comparator evaluates on the rising edge and registers on the falling edge as the macro does. It gives the wrong answer while the code has stood for fewer than 15 periods, so a search that reads CMP before the 16th edge after a change finds the wrong code. The checks are listed below.

| Check | Cases |
|---|---|
| Final code, including the increment and both ends | Trip code -1 (level above code 0) and 0 to 31 upwards, then 31 to -1 downwards in steps of 4 with a reset before each search |
| out_of_range | Every search |
| Periods between changes of code, at least 16 | Every search |
| Periods to done, 80 or 96 | Every search |
| Code and done held while start stays high, and after it falls | Every search |
| Reset values and no unknown output | Every period from the first reset on, with start and CMP unknown during reset, a reset in the middle of a search, and start held high through the release of reset |

The testbench prints failures, codes_found (distinct final codes checked) and reset_unknowns, and ends in a fatal error on any miss. The run with Icarus 13 gave failures = 0, codes_found = 32 and reset_unknowns = 0. Mutants of the logic that read CMP one period early, drop the increment, skip the check of code 0, invert CMP, leave done out of reset or lose out_of_range at code 31 each fail it.

The sar bench (Section 5.3) runs this testbench as well, with +summary_only so that a miss is counted rather than fatal.

### 5.2 Trim bench

benches/trim.sp runs the tester's procedure on the whole macro, with alsib_trim_sar inside ngspice through d_cosim (Icarus, build/rtl/alsib_trim_sar.vvp). CLK reaches the macro through an hd clkbuf_2 from a source with 100 ps edges. Each TRIM pin is driven through 1 kOhm by a bridge with 0.5 ns edges, and CMP drives an hd inv_1 as the search's own input would. The bridges switch at VDD/2 with 10 ps delay, and the search's outputs follow the clock by 300 ps.

The force, its series resistance and the wait from the step of the force to the start of the search are set once, in spice/alsib_trim_procedure.spice (v_force, r_force and t_force_wait). The trim bench includes that file, and so does the datasheet generator, which publishes the same wait. The run starts from the operating point of the whole macro with EN low, the load off and the tester's relay open, so VBB starts from the level that the disabled macro takes by itself. The relay closes at 1 ns. The sequence is listed below, with the wait as published.

| Time | Event |
|---|---|
| 0 | Operating point: EN low, load off, relay open |
| 1 ns | Relay closes, VBB forced to v_force through r_force into 100 pF |
| 2 to 100 ns | Reset |
| 1 ns + t_force_wait | Start raised, sampled at the next rising clock edge |
| start + 1.98 us | Code read from the TRIM pins |
| start + 2.00 us | EN raised |
| start + 2.005 us | 20 uA load ramped on over 10 ns |
| start + 2.01 us | Relay opens |
| 0.5 to 2.0 us after the release | level_v, the highest VBB |

The bench prints vbb_start_v (VBB at the operating point), code and level_v. A search takes at most 96 periods (1.92 us) from the edge that samples start, so the code is read after every search has ended. With t_force_wait at 0.7 us the run is 4.71 us long.

### 5.3 Bench around the model

benches/sar.py is the sar command bench. It compiles three testbenches with the RTL in Icarus (iverilog -g2012 -Wall), runs each in vvp and prints the counts below. It exits non-zero when a compile or a run fails or a count is missing, so a bench that stops early cannot pass.

| Figure | Source | Row |
|---|---|---|
| failures | Sum over the three testbenches | logic_bench, at most 0 |
| codes_found | Bench around the model alone | logic_codes, at least 32 |
| reset_unknowns | Logic testbench and reset test | logic_reset, at most 0 |

tests/sar/alsib_trim_sar_model_tb.sv places alsib_trim_sar around the real-number model rtl/alsib_model.sv with its default (typical) parameters. The model is held as the tester holds the macro, with EN low, the load off and VBB forced through 1 kOhm. The forced levels come from the model's own trip_v function, so the bench follows any change of the model's divider or offsets. Each level lies midway between the trips of two adjacent codes, and two more lie half a step above code 0 and half a step below code 31. The bench first checks that the trips fall with the code.

The divider pulls VBB about 1.5 mV above the force, which is almost half of the 3.9 mV between a level and the nearest trip. The bench therefore sets the force to the level, waits 1.5 us (about 14 time constants of 1 kOhm into 104 pF), corrects the force by the remaining error of VBB and waits again. VBB then sat within 1 uV of the level in every search. Each of the 33 searches checks done, the final code and out_of_range against the rule of Section 4. codes_found counts the distinct codes (0 to 31) of searches that passed every check, and code 31 is counted once although it is met twice (with out_of_range low and high).

### 5.4 Reset test

tests/sar/alsib_trim_sar_reset_tb.sv checks that no output bit is x or z from the first reset on. It counts unknown bits of trim, done and out_of_range at every falling clock edge, and once more 1 ns after each reset is asserted. The cases are listed below.

| Case | Inputs |
|---|---|
| Reset before the clock starts | rst_n, start and cmp unknown until reset falls, start and cmp unknown through it |
| Clocked reset | start and cmp unknown |
| Idle after the release | start low, cmp unknown for 48 periods (IDLE never reads cmp) |
| Reset in the middle of a search | start and cmp unknown during the reset |
| Start held high through the release | cmp high, so the search ends on code 0 with out_of_range high |

The reset values of Section 3 are checked in each case as well. A copy of the logic whose reset leaves done out gave reset_unknowns = 54 and failures = 3.

### 5.5 Routed netlist

`make sar-gates` runs the reset test and the bench around the model on the routed netlist of `make flow` (6_final.v in build/flow), with the kit's functional cell models and 0.1 ns unit delays. It is a recorded run outside CI. On the netlist of the run by hand in build/flow, which gave the same figures as Section 9, the reset test gave reset_unknowns = 0 and failures = 0, and the bench around the model gave failures = 0 and codes_found = 32, so the gates raise no unknown from a cmp left unknown in IDLE either.

### 5.6 Planted fault

tests/faults/trim_sar_no_increment.patch drops the final increment, so a search in range ends one code low. The sign-off configuration applies it and expects the logic_bench row to fail. Applied to a copy of the tree, the sar bench gave failures = 147 and codes_found = 3.

## 6. Results

The figures below are from the trim bench of Section 5.2 at tt, 1.8 V and 27 C, without mismatch, from `signoff sim signoff/alsib.toml trim --corner tt --samples 0 --out build/signoff/trim_new`, with the pump as its extracted core and the other blocks as schematics. The column before is the divider before its body compensation (divider note, Section 5), run through the same bench with a copy of the configuration that pointed at its netlists.

| Figure | Before | After | Limit |
|---|---|---|---|
| vbb_start_v | +0.807 V | +0.807 V | |
| force_wait_us | 0.7 | 0.7 | |
| code | 14 | 17 | 0 to 31 |
| level_v | -0.98722 V | -0.99877 V | -1.025 to -0.975 V |
| Distance from -0.975 V and from -1.025 V | 12.2 and 37.8 mV | 23.8 and 26.2 mV | |
| ngspice analysis time | 344 s | 432 s | |

With EN low and no force, the divider current lifts VBB to +0.807 V, so the force moves VBB by 1.81 V. Before the change the taps still sat high when the search read them, and the search ended two codes low, as the review of the built macro found. After it, the search ends on code 17, one code above the code 16 found by the former bench, which applied the force from the operating point. The trip of code 16 lies within 1 mV of the forced level at tt (the offset bench puts it at -0.99901 V, and the divider current holds VBB about 1.5 mV above the force), so either code is a correct outcome. On the pump before switch D (pump note, Section 5.8) the bench found 17. With switch D the disabled pump passes a slightly different current into the force, and the sign-off run of .ci/run on a clean clone found code 16 and -0.99086 V. The committed code in spice/alsib_trim_code.spice is 16, so that it equals the code found.

## 7. Tap settling

The wait is the time from the step of the force to the raising of start. It must cover VBB itself (1 kOhm into the 100 pF load and the macro's own 7 pF, about 0.11 us) and the divider's taps. Before the divider's body compensation, the taps carried 12 to 15 mV of level error 1 us after a 1 V force, which decayed over about 5 us. The divider now settles a VBB step within 2.8 mV of level at every corner 1 us after it (divider note, Section 4), so the published wait of 0.7 us was kept.

The shorter wait was run with `--at t_force_wait=0.3u` on the same bench at tt. The margin is the trimmed level's distance from -0.975 V and from -1.025 V, the nearer of which sets the margin. The eight samples are those of the trim_mismatch row (fixed seeds), run with `signoff sim signoff/alsib.toml trim --corner tt --samples 8 -j 2 --out build/signoff/trim_samples`.

The figures at both waits are listed below, with the pump as its extracted core and the other blocks as schematics.

| Run | Wait | code | level_v | Distance from -0.975 V and -1.025 V | Analysis time |
|---|---|---|---|---|---|
| tt, no mismatch | 0.7 us | 17 | -0.99877 V | 23.8 and 26.2 mV | 432 to 443 s |
| tt, no mismatch | 0.3 us | 16 | -0.99070 V | 15.7 and 34.3 mV | 440 s |
| Sample 1 | 0.7 us | 17 | -0.99386 V | 18.9 and 31.1 mV | 410 s |
| Sample 2 | 0.7 us | 17 | -0.99598 V | 21.0 and 29.0 mV | 442 s |
| Sample 3 | 0.7 us | 16 | -0.99867 V | 23.7 and 26.3 mV | 436 s |
| Sample 4 | 0.7 us | 16 | -0.99260 V | 17.6 and 32.4 mV | 450 s |
| Sample 5 | 0.7 us | 18 | -0.99433 V | 19.3 and 30.7 mV | 460 s |
| Sample 6 | 0.7 us | 19 | -0.99601 V | 21.0 and 29.0 mV | 423 s |
| Sample 7 | 0.7 us | 17 | -0.99490 V | 19.9 and 30.1 mV | 418 s |
| Sample 8 | 0.7 us | 15 | -0.99668 V | 21.7 and 28.3 mV | 312 s |

At the published wait of 0.7 us every sample meets the row, and the margin is 17.6 mV, from sample 4 to -0.975 V.

At 0.3 us the search at tt read code 16 one code lower than at 0.7 us, because VBB and the taps were still settling when the upper bits were read, and the trimmed level moved 8 mV towards -0.975 V. A wait between 0.3 and 0.7 us was not run, and the eight samples were not run at 0.3 us, so 0.7 us is the shortest wait shown to hold the row. The run at 0.3 us took 440 s of analysis time against 432 s at 0.7 us, so the cost of the bench is set by the regulated tail after the release, not by the wait.

## 8. Implementation

The trim search is taken through the stock OpenROAD-flow-scripts flow of the kit (platform sky130hd) by flow/run.sh, which `make flow` runs into build/flow. The settings are in flow/config.mk and the constraints in flow/constraint.sdc. They are listed below.

| Setting | Value |
|---|---|
| Clock | clk, 20 ns (50 MHz), uncertainty 0.20 ns setup and 0.05 ns hold |
| Corners | slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) in one session |
| Derate | 0.95 early and 1.05 late, on cell and net delays |
| cmp input delay | 10.5 to 12.0 ns, because the macro registers CMP on the falling edge |
| start and rst_n input delay | 0.5 to 4.0 ns |
| Output delay | 0 to 4.0 ns, 10 fF load |
| Die and core | 80 x 80 um, core 60 x 60 um, placement density 0.50 |
| Timing repair | after the clock tree, with the SDC read again, margins 0.10 ns setup and 0.15 ns hold |
| Threads | 2 |

The port delays count from the mean clock arrival at the registers once the tree is built, so flow/post_cts.tcl reads the SDC again before it repairs timing. The stock repair inside the clock-tree step is switched off for the same reason. A conb_1 tie cell is padded by one site on each side before every legalisation, because a conb_1 beside some cells breaks npc.2.

flow/flow_figures.py reads the figures from the flow's own files. The route violations are the last detailed-route count and the last antenna net count of 5_2_route.log, each raised to the router's own metric where that is larger. The slacks are the worst of the paths in 6_finish.rpt and of the finish metrics, which cover both corners.

## 9. Results of the flow

The figures below are from `signoff sim signoff/alsib.toml flow --out build/signoff/flow`, on the routed layout with parasitics extracted by the flow's OpenRCX step. A run of the same flow by hand took 75 s of wall time on two threads. Sign-off's own timing of the layout was not run.

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_ns | 4.21 ns (slow, cmp to the state register) | at least 0 |
| hold_slack_ns | 0.28 ns (fast, done register to itself) | at least 0 |
| Cells | 188, of which 20 flip-flops and 46 tap cells | |
| Cell area | 1450 um2 in a core of 3416 um2 | |

The sar bench gave failures = 0, codes_found = 32 and reset_unknowns = 0 in `signoff sim signoff/alsib.toml sar --out build/signoff/sar`.

## 10. Problems met

Force stepped at time 0. The first bench stepped the force from 0 V at time 0 and started the search 0.76 us later, as the 1 kOhm into 100 pF settling suggests. On a copy of the signoff deck with every cell as a schematic, cut at 2.9 us, the search found code 14, against code 16 with the force on from the operating point. The divider's speed-up capacitors hold the taps about 5 mV off for some microseconds after a 1 V step on VBB, while the 0.7 us wait covers only VBB itself. A direct ngspice run of the divider schematic alone at tt, with VBB stepped from 0 to -1 V through 1 kOhm into 100 pF, left tap 16 off by 5.2 mV at 1 us, 2.3 mV at 5 us and 0.3 mV at 15 us. The bench then applied the force from the operating point, which hid the published procedure's fault, because no run stepped the force and waited only 0.7 us. The bench now steps the force from VBB's level with EN low, and the divider's body compensation settles the taps in time (Section 7).

Reset from time 0. With reset low from time 0, Icarus saw no falling edge, and TRIM stayed unknown (0.9 V from the output bridge) until the first clock edge at 10 ns. The bench now lowers reset at 1 ns.

Unknown-output check. The first reset check flagged known outputs as unknown on every period, because `$isunknown` on a concatenation returns 1 in Icarus 13 even when every bit is known. The testbench now uses a reduction XOR compared with `1'bx`.

Padding of the tie cell. The first flow passed the tie cell to set_placement_padding as a Liberty cell, and global placement stopped with DPL-0039 because -masters takes master names. flow/padding.tcl now names the master.

## 11. Trimmed level over mismatch

### 11.1 Bench

benches/trim_mismatch.py is the trim_mismatch command bench. It runs one mismatch sample at one corner, in up to three ngspice runs that all include the same header, so every run draws the sample's own mismatch from its seed. The runs are listed below.

| Run | Corner | Circuit | Result |
|---|---|---|---|
| idle | tt | Whole macro, operating point with EN low, code 16, no load and no force | vbb_idle_v, VBB's level with EN low |
| search | tt | Divider, selector, comparator and ctrl, with alsib_trim_sar through d_cosim | code_found |
| tail | every | Whole macro from the settled operating point (steady deck), 0.9 us | level_v |

The search follows the published procedure. VBB starts at vbb_idle_v through .ic, so the divider's taps start at their DC values for it. The force (v_force through r_force) is switched on at 1 ns, and the clock is placed so that the rising edge that samples start falls exactly t_force_wait after that step. The three numbers are read from spice/alsib_trim_procedure.spice. The clock buffer, the TRIM pins through 1 kOhm, reset and the d_cosim bridges are those of the trim bench, and the code is read from the TRIM pins 97 periods after the search starts. The sense path is the macro top with its pump left out (alsib_sense), which the bench derives from spice/alsib.spice in every run. The pump is left out because it is disabled while VBB is forced. Note that on the whole macro the disabled pump passed up to 5 uA into the force after regulation, and almost none after a step of the force from 0 V (Section 6), the case nearest to this one.

The tail is the steady deck of the model bench (note "alsib_model: real-number model of the macro", Section 4) with the sample's code on the pins, VBB released from -1.000 V at time 0, and the highest VBB taken from 0.1 to 0.9 us after EN. At tt the code is the one that the search has just found.

ngspice draws the mismatch in the order in which it expands the instances. The search deck therefore keeps the whole macro's order (the clock buffer, then xdiv, xsel, xcomp and xctrl), and the pump comes last in the macro top, so the sense path draws the same values in both decks. The bench reads the threshold shift (delvto) of the comparator's input pair in the search and in the tail and fails where they differ. A scratch copy that placed one inverter ahead of the clock buffer drew 0.24 and 0.71 mV for seed 3, against 0.64 and -4.51 mV in the macro's order, so the check catches a change of order.

### 11.2 Corners

A run at a corner gets only that corner's header, and benches share no results, so a run at ss_m40_1v62 cannot read the code that its sample's search found at tt. The code that each seed's search finds at tt is therefore committed in benches/trim_mismatch_codes.txt, which `make trim-mismatch-codes` generates from the eight tt runs. At ss_m40_1v62 and ff_85_1v98 the bench runs only the tail, with the committed code of its seed, and so measures the trimmed level at the corner directly. This includes each sample's trip shift from tt to the corner, as well as the shift of the pump and the loop. It is cheaper than the sum of a level at tt and a trip shift from two offset runs, and it needs no assumption that the two add. At tt the bench prints code_change, the difference between the code found and the committed one, so a stale table fails at tt.

The table holds only for the wait that it was found with. After any change to spice/alsib_trim_procedure.spice, `make trim-mismatch-codes` must be run again and the table committed.

The rows on this bench are listed below. Each runs the eight fixed-seed samples (seeds 1 to 8).

| Row | Figure | Limit | Corners |
|---|---|---|---|
| trim_mismatch | level_v | -1.025 to -0.975 V | tt |
| trim_mismatch_code | code_change | at most 0 | tt |
| trim_mismatch_corners | level_v | -1.025 to -0.975 V | ss_m40_1v62, ff_85_1v98 |

`make trim-mismatch-30` runs the same over 30 samples at every corner, with its own table of codes in build/. It is a recorded run and not part of CI.

### 11.3 Results

The figures below are from `make trim-mismatch-codes MISMATCH_JOBS=4` (tt) and `signoff sim signoff/alsib.toml trim_mismatch --corner ss_m40_1v62,ff_85_1v98 -j 3 --out build/signoff/tmc`, with t_force_wait = 0.7 us and the divider with its body compensation and load capacitor (divider note, Section 5). The pump is the extracted core with switch D, and the sense path is schematic. VBB sat at +0.807 V with EN low in every sample, so the force stepped it by 1.81 V.

| Seed | Code | tt (V) | ss_m40_1v62 (V) | ff_85_1v98 (V) |
|---|---|---|---|---|
| 1 | 17 | -0.99278 | -0.99358 | -1.01213 |
| 2 | 17 | -0.99611 | -0.99679 | -1.00339 |
| 3 | 16 | -1.00127 | -0.99701 | -1.00893 |
| 4 | 16 | -0.99419 | -0.99556 | -0.99910 |
| 5 | 18 | -0.99542 | -0.99613 | -1.02311 |
| 6 | 19 | -0.99434 | -0.99591 | -1.00001 |
| 7 | 17 | -0.99837 | -0.99293 | -0.99369 |
| 8 | 15 | -1.00174 | -0.99625 | -1.00724 |

Every sample meets -1.000 V +/- 25 mV at every corner. The least margin is 1.9 mV, from seed 5 at ff_85_1v98, whose trip moves by -27.7 mV from tt to that corner (Section 11.4). The codes are those of the trim bench's own eight samples at the same wait (Section 7).

The runs before the divider's compensation are kept below for comparison. They used the same bench and wait with the divider as it was.

| Seed | Code | tt (V) | ss_m40_1v62 (V) | ff_85_1v98 (V) |
|---|---|---|---|---|
| 1 | 13 | -0.97750 | -0.97744 | -0.98153 |
| 2 | 12 | -0.97701 | -0.97530 | -0.98326 |
| 3 | 14 | -0.97162 | -0.97122 | -0.97291 |
| 4 | 14 | -0.97696 | -0.97943 | -0.97704 |
| 5 | 16 | -0.97216 | -0.96999 | -1.00330 |
| 6 | 16 | -0.97160 | -0.97136 | -0.98024 |
| 7 | 13 | -0.97363 | -0.97240 | -0.97618 |
| 8 | 16 | -0.97636 | -0.97920 | -0.98453 |

With the divider as it was, the rows trim_mismatch and trim_mismatch_corners were not met. Four samples lie above -0.975 V at tt and at ss_m40_1v62 (highest -0.96999 V), and one at ff_85_1v98 (-0.97291 V). The search found codes 12 to 16, and the levels lie high because the taps still lag after the step (Section 11.4). No sample lies below -1.025 V.

The level moved from tt to the corners by -2.8 to +2.2 mV at ss_m40_1v62 and by -31.1 to -0.1 mV at ff_85_1v98. Seed 5 moved by -31.1 mV at ff_85_1v98, against at most -8.6 mV for the others. Its bursts in the tail came at -0.976 V at tt and at -1.006 V at ff_85_1v98. The threshold shifts of the comparator's input pair differed from their tt values by the same -13.63 mV at ss_m40_1v62 and +13.63 mV at ff_85_1v98 in every sample, so each corner ran the same eight samples.

The CPU time of each part, from the bench's own figures (cpu_idle_s, cpu_search_s and cpu_tail_s), is listed below. The tails varied about twofold with the load of the machine.

| Part | tt (s) | ss_m40_1v62 (s) | ff_85_1v98 (s) |
|---|---|---|---|
| idle | 0.8 to 1.5 | | |
| search | 53 to 62 | | |
| tail | 43 to 96 | 51 to 70 | 60 to 98 |
| Whole sample, user time of the signoff run | 116 average | 67 average over both corners | |

The tails' ripple reached 62.5 mV at ff_85_1v98 (seed 3, code 14). It is printed for information only, since the ripple row is judged on the pump bench at the committed code.

The 24 runs took 15.5 CPU-minutes at tt and 18.0 at the two other corners together, 33.5 in all. The search grows by about 20 s of CPU for each microsecond of t_force_wait.

The 30-sample version was run once with `make trim-mismatch-30 MISMATCH_JOBS=2`, also with t_force_wait = 0.7 us and with the divider before its compensation, and took 119 CPU-minutes (61 minutes on two cores). Seeds 1 to 8 found the committed codes again (code_change = 0). The results are listed below.

| Figure | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|
| Codes found | 12 to 18 | | |
| Mean level (V) | -0.97505 | -0.97530 | -0.98245 |
| Sigma of the level (mV) | 3.83 | 3.57 | 7.19 |
| Least and most negative level (V) | -0.96208, -0.98123 | -0.96616, -0.98028 | -0.97077, -1.00330 |
| Samples above -0.975 V | 15 | 11 | 5 |
| Samples below -1.025 V | 0 | 0 | 0 |
| Level moved from tt (mV) | | -5.8 to +4.9 | -31.1 to +4.8 |

The ff_85_1v98 spread is twice that at tt. Seed 5 moved most there (-31.1 mV), and seed 15 next (-19.9 mV).

A scratch copy of the project, not kept, started VBB at -1.000 V in place of vbb_idle_v and waited 0.5 us, which stands for a wait long enough for the taps to settle. It ran `make trim-mismatch-codes` and the two other corners as above, with the same eight seeds. The results are listed below.

| Seed | Code | tt (V) | ss_m40_1v62 (V) | ff_85_1v98 (V) |
|---|---|---|---|---|
| 1 | 15 | -0.99424 | -0.99425 | -1.00017 |
| 2 | 14 | -0.99333 | -0.99197 | -0.99850 |
| 3 | 16 | -0.99048 | -0.98795 | -0.99191 |
| 4 | 16 | -0.99377 | -0.99672 | -0.99651 |
| 5 | 19 | -0.99581 | -0.99432 | -1.02552 |
| 6 | 19 | -0.99574 | -0.99517 | -0.99564 |
| 7 | 16 | -0.99978 | -0.99603 | -1.00216 |
| 8 | 18 | -0.99169 | -0.99490 | -1.00046 |

Each search found a code two to three steps higher than with the 0.7 us wait, and every level lies within -1.000 V +/- 25 mV at tt and ss_m40_1v62. At ff_85_1v98 seed 5 lies at -1.02552 V, 0.5 mV below the limit, because its trip moves by about -30 mV from tt to that corner with either wait. The level budget carries +/-8 mV of drift over corners, which came from parts without mismatch, so this sample shows that the drift of a mismatched part can be several times larger (ALSIB design review, "Review of the built macro", RB-5). Its cause was not found.

### 11.4 Problems met

Trimmed level above the limit with the published wait. Before the divider's compensation, in the tt runs of `make trim-mismatch-codes`, four of the eight samples regulated above -0.975 V (highest -0.97160 V), and the corner runs of Section 10.3 showed the same. With EN low, VBB sits at +0.807 V, so the force steps it by 1.81 V. After the 0.7 us wait VBB itself was within 3.6 mV of the force. The levels lie 14 to 20 mV above the steady level of the committed code without mismatch (-0.99189 V at tt, note "alsib_model: real-number model of the macro", Section 4), about two steps, which is what a search gives while the divider's taps still lag the step (ALSIB design review, "Review of the built macro", RB-1). The cause is the wait in the published procedure, which is set in spice/alsib_trim_procedure.spice and is not changed by this bench. The divider's compensation of a VBB step (divider note, Section 5) settles the taps within the published wait, and the table was generated again with it (Section 11.3).

Trimmed level below the limit at the fast corner. In the scratch copy with settled taps (Section 11.3), seed 5 regulated at -1.02552 V at ff_85_1v98 with the code 19 found at tt, where it lies at -0.99581 V. The same seed moved by -31.1 mV from tt to ff_85_1v98 with the 0.7 us wait as well, against at most -19.9 mV for the other 29 samples of the 30-sample run. The cause is a trip shift of this sample's comparator or divider at the fast corner, which was not located further. It is not fixed. With the compensated divider and the 0.7 us wait, seed 5 finds code 18 and regulates at -1.02311 V at ff_85_1v98, within the row by 1.9 mV.
