# alsib_model: real-number model of the macro

## 1. Design

alsib_model (rtl/alsib_model.sv) is a SystemVerilog model of the whole macro for Icarus (`iverilog -g2012`). VBB is a real node that the pump pulls down by a fixed charge on each edge of the gated clock, and that the load, the divider and a tester's force move between the edges. The comparator decides once at each rising edge of CLK, and the regulation logic follows the timing of the architecture exactly. Its parameters come from block simulations of the extracted pump and of the sense path at each corner, which benches/model.py runs before it compares the model with the whole macro on the transistors.

The ports are listed below. The real ports are declared `input real` and `output real`, which Icarus 13 accepts as written.

| Port | Direction | Unit | Function |
|---|---|---|---|
| VDD | input real | V | Supply, sets the pump's charge |
| VREF | input real | V | Top of the divider |
| CLK | input | | 50 MHz clock |
| EN | input | | 1 enables the pump, through its register |
| TRIM[4:0] | input | | Tap code |
| VBB | output real | V | Output node |
| CMP | output | | Decision registered on the falling edge of CLK, 1 when VBB is above the trip level |
| LOAD_A | input real | A | Load current that raises VBB |
| FORCE_V | input real | V | Tester's force |
| FORCE_OHM | input real | ohm | Series resistance of the force, 0 when no force is connected |

## 2. Equations

Each edge of GCLK takes the charge

    Q = PUMP_C_EFF_F x (PUMP_ETA x VDD + VBB)

from VBB, held at zero below the pump's open-circuit level. VBB then falls by Q / (C_OUT_F + C_MACRO_F) at once.

Between the edges VBB obeys

    (C_OUT_F + C_MACRO_F) dVBB/dt = LOAD_A + (VREF - VBB) / DIVIDER_R_OHM + (FORCE_V - VBB) / FORCE_OHM

which is solved exactly every STEP_S and at every clock edge. VBB starts at VBB_START_V with no tap error, as a macro does after its taps have settled at that level. A force that is connected from time 0 starts VBB at its settled level instead, as the tester's force holds VBB from the operating point.

The selected tap sits at

    a(code) = DIVIDER_RATIO16 + (code - 16) x DIVIDER_STEP_RATIO
    tap = a x VREF + (1 - a) x VBB + e

where e is the tap's slow settling error. Every change dV of VBB adds DIVIDER_LAG_RATIO x dV to e, and e decays with DIVIDER_TAU_S. The comparator's offset at the tap is interpolated linearly in the code between its values at codes 0, 16 and 31, so the trip level is

    trip(code) = (offset(code) - e - a x VREF) / (1 - a)

At each rising edge of CLK, DEC becomes 1 when VBB lies above the trip level, and EN is registered. At the falling edge, DEC is registered onto CMP and the clock gate's latch closes on DEC and the registered EN. GCLK is therefore high from 10 to 20 ns after a decision to pump, and one burst is exactly one pump period. The comparator sees VBB before the falling GCLK edge of the same instant moves charge, because on the transistors that transfer follows the driver delay.

## 3. Parameters

The parameters and their values at each corner are listed below. The tt values are the model's defaults. They are from `signoff sim signoff/alsib.toml model --corner CORNER`, one run at each corner with the steady deck (Section 4), whose block runs are those of the earlier pump-deck bench and gave the same values. In these runs the pump is the extracted core and the divider, selector, comparator and logic are schematics.

| Parameter | Unit | tt | ss_m40_1v62 | ff_85_1v98 | Source |
|---|---|---|---|---|---|
| C_OUT_F | F | 100e-12 | 100e-12 | 100e-12 | Output capacitor of the pump bench |
| C_MACRO_F | F | 7.07e-12 | 6.17e-12 | 7.92e-12 | Ramp of 10 mV in 20 ns on VBB with the pump idle, pump and divider attached |
| VBB_START_V | V | -1.000 | -1.000 | -1.000 | v_start of the steady deck (the default is 0 V, a start from a discharged output) |
| PUMP_C_EFF_F | F | 2.461e-12 | 2.003e-12 | 2.787e-12 | Least-squares line through the charge per edge at -0.5, -0.8 and -1.1 V |
| PUMP_ETA | | 0.898 | 0.902 | 0.901 | Same line, open-circuit level over VDD |
| DIVIDER_R_OHM | ohm | 1.649e6 | 1.261e6 | 1.716e6 | Idle current into the held VBB, which the pump's own leakage lowers |
| DIVIDER_RATIO16 | | 1/2.2 | 1/2.2 | 1/2.2 | Nominal ratio of the string |
| DIVIDER_STEP_RATIO | | 1/512 | 1/512 | 1/512 | Nominal ratio of the string |
| DIVIDER_LAG_RATIO | | -0.00876 | -0.01013 | -0.00741 | Divider and selector at the committed code, VBB pulled from 0 to -1.000 V in 450 ns |
| DIVIDER_TAU_S | s | 5.14e-6 | 3.73e-6 | 6.87e-6 | Same run, tap error at 1.5 and 3.5 us |
| COMP_OFFSET_CODE16_V | V | 0.55e-3 | 0.81e-3 | 0.34e-3 | Offset bench deck at code 16 |
| COMP_OFFSET_CODE0_V | V | 1.59e-3 | 1.87e-3 | 1.39e-3 | Offset bench deck at code 0 |
| COMP_OFFSET_CODE31_V | V | 1.50e-3 | 0.75e-3 | 1.30e-3 | Offset bench deck at code 31 |
| STEP_S | s | 0.1e-9 | 0.1e-9 | 0.1e-9 | Update interval of VBB |

The block figures that the parameters come from are given below.

| Figure | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|
| Charge per edge at -1.000 V (pC) | 1.517 | 0.924 | 2.187 |
| Trip level at code 0 (V) | -0.87803 | -0.87754 | -0.87838 |
| Trip level at code 16 (V) | -0.99899 | -0.99851 | -0.99937 |
| Trip level at code 31 (V) | -1.1220 | -1.1234 | -1.1223 |
| Mean step of trip level (mV) | 7.869 | 7.932 | 7.870 |

At tt the pump current is 273.5, 203.4 and 125.9 uA at -0.5, -0.8 and -1.1 V. Each run writes the pump's current against VBB into iout_vs_vbb.csv, and the VBB waveforms of both models into model_vbb.csv and transistor_vbb.csv, in its folder.

The charge is linear in VBB within the fit over -0.5 to -1.1 V, and the VDD term is assumed, since each corner runs at one supply.

## 4. Model against the transistors

The bench runs the steady deck (benches/steady.sp) on the whole macro, three held-VBB runs of the pump, the offset deck at three codes and the settling run, at most three ngspice processes at once (the environment variable MODEL_JOBS sets fewer). It then writes the parameter file alsib_model_params.vh and compiles the model with its testbench (benches/model_tb.sv), which takes the run conditions as plusargs.

The steady deck starts the whole macro from its settled operating point. VBB is held at v_start = -1.000 V by .ic while the operating point is found and is released at time 0, so the divider's taps and the pump's nodes start at their DC values for that level. EN rises at 5 ns, the committed code is on the pins, and the load is 20 uA into 100 pF, as in the pump bench. The taps miss about 1% of a change of VBB at first (DIVIDER_LAG_RATIO), so a start within 30 mV of the trip leaves them within about 0.3 mV of their settled values, where a pump-down from 0 V leaves them 6 to 10 mV off for several microseconds. The model starts the same way, with VBB_START_V set to v_start and no tap error. The bench reads v_start and the window from the deck, so both always run alike.

Both runs are measured by benches/steady_measure.py over 2 us that start 0.2 us after EN. The level is the highest VBB there, and the highest VBB over the window's first and second microsecond is printed as well. Their difference (transistor_drift_mv) shows whether the start was settled. The bench prints the levels, the ripple and the longest burst of both, and the block figures of Section 3. The rows that read it are listed below.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| model_level | level_error_mv, model against transistors | at most 8 mV | every corner |
| steady_level | transistor_level_v | -1.025 to -0.975 V | every corner |

The pump bench's level row reads VBB 2.5 to 4 us after a pump-down from 0 V and stays as it is. The steady level is the one that the switch sees once the taps have settled.

The results below are from `signoff sim signoff/alsib.toml model --corner CORNER`, one run at each corner with MODEL_JOBS=1 at tt and 2 elsewhere. The pump is the extracted core, and the divider, selector, comparator and logic are schematics.

| Figure | tt model | tt transistors | ss_m40_1v62 model | ss_m40_1v62 transistors | ff_85_1v98 model | ff_85_1v98 transistors |
|---|---|---|---|---|---|---|
| Level (V) | -0.99297 | -0.99189 | -0.99250 | -0.99129 | -0.99350 | -0.99851 |
| level_error_mv | 1.08 | | 1.21 | | 5.01 | |
| Level over the first microsecond (V) | | -0.99189 | | -0.99139 | | -0.99851 |
| Level over the second microsecond (V) | | -0.99192 | | -0.99129 | | -0.99866 |
| Drift from the first to the second microsecond (mV) | -0.48 | -0.03 | +0.07 | +0.11 | -0.29 | -0.15 |
| Ripple (mV) | 29.9 | 30.6 | 19.3 | 20.3 | 41.7 | 42.3 |
| Longest burst (periods) | 1 | 1 | 1 | 1 | 1 | 1 |
| CPU time of the bench (s) | 410 | | 469 | | 463 | |

The rows model_level and steady_level are met at every corner. The level over the first and second microsecond agree within 0.15 mV on the transistors, so the start is settled. The steady level lies 7 to 10 mV above the pump bench's level at tt and ss_m40_1v62 (-1.0014 and -0.99826 V), which is the error that the taps still carry after a pump-down, and it matches the -0.9919 V of the trim bench after its settled release at tt. At ff_85_1v98 it lies 0.9 mV below the pump bench's -0.99765 V.

The model's level lies 1.1 to 1.2 mV below the transistors' at tt and ss_m40_1v62, and 5.0 mV above them at ff_85_1v98. The trip in regulation was read from the transistors' waveform as the VBB at the decisions just before and just after each burst began. It lies about 1.2 mV (tt), 1.6 mV (ss_m40_1v62) and 7.1 mV (ff_85_1v98) below the offset deck's trip at code 16, which is taken with the pump idle. The model takes its offsets from the offset deck and so does not carry this shift, which is the larger part of its error at ff_85_1v98. The cause of the shift at the fast corner was not found. The model's ripple is now within 1.1 mV of the transistors' at every corner, where the pump-down run of the previous bench showed gaps of 2 to 10 mV. The model still moves its charge in steps, so it must not be used to judge the ripple row.

The bench costs 6.8 to 7.8 CPU-minutes at a corner, against about 10 with the 4 us pump deck, and its whole-macro run is 2.2 us long.

## 5. Long runs

The long runs use the model's tt defaults and write into build/model/. They are not part of CI.

`make model-codes` runs the pump bench's conditions at every code (codes.csv). The regulated level runs from -0.8789 V at code 0 through -1.0035 V at code 16 to -1.1260 V at code 31. The step between neighbouring codes lies between 6.1 and 10.2 mV, since the highest point of VBB in the window depends on where the bursts fall against the clock.

`make model-spectrum` records VBB in regulation for 100 us after 10 us of settling, at 1 ns, and gives a Hann-windowed spectrum at 10 kHz resolution (spectrum_0ua.csv, spectrum_20ua.csv, spectrum_40ua.csv). The largest spurs are listed below.

| Load | First | Second | Third |
|---|---|---|---|
| 0 uA | 0.45 MHz, -41.8 dBV | 0.89 MHz, -47.3 dBV | 1.34 MHz, -50.6 dBV |
| 20 uA | 7.05 MHz, -41.9 dBV | 14.09 MHz, -49.9 dBV | 21.14 MHz, -55.3 dBV |
| 40 uA | 9.09 MHz, -40.2 dBV | 4.55 MHz, -40.6 dBV | 13.64 MHz, -47.1 dBV |

At 0 uA only the divider current loads VBB, so the bursts come every 2.2 us. The model moves charge in steps, so its spectrum above about 50 MHz overstates the transistors.

`make model-mismatch` draws 10000 offsets (seed 1) with a sigma of 10.811 mV of untrimmed level, the figure of the 30-sample row untrimmed_sigma at tt (offset bench), and trims each draw by the search's rule: the highest code whose trip lies at or above the forced level (-0.99867 V with the divider current through 1 kOhm), then one code more. The level of each draw is read from a grid of model runs at code 16 with the offset moved in 1 mV steps, because the level follows the trip level alone (mismatch.csv). The trimmed level has a mean of -1.0062 V and a sigma of 2.13 mV, from -1.0098 to -1.0019 V. No draw lies outside -1.000 V +/- 25 mV. Note that each draw starts with a pump-down from 0 V, as the pump bench does, so the tap's settling lowers the level by a few mV against a release from the tester's force.

## 6. Fault

tests/faults/divider_lower_units_long.patch enters the eight lower units of the divider 246.40 um long in place of 236.40 um in the generator and the schematic, a slip of one digit. It was checked on a copy of the tree with `make netlist` and `signoff sim signoff/alsib.toml offset --corner tt --samples 0 -j 1`. The faults check of `signoff run signoff/alsib.toml` in `make test` also reports it caught. The untrimmed level moved from -998.99 mV to -1038.99 mV, so the row untrimmed_level (-1025 to -975 mV) fails. The model bench follows the moved trip level, so model_level does not catch this fault, and the model bench was not run on it.

## 7. Problems met

- The first model put the level 8.2 mV above the transistors at tt (run 1), which misses the row. On the transistors, the trip in regulation lay about 10 mV below the offset bench's trip, and drifted back over microseconds. The cause is the divider's slow settling after the pump-down, which the offset bench with its slow ramp from a settled start never sees. A settling term fitted from a divider and selector run now carries it, and the error fell to 2.2 mV.
- A hand run of the settling deck outside signoff gave a tap error twice that of the bench, because ngspice ran without the HSPICE compatibility mode that the kit needs. Only the bench's figures are used.
- Icarus takes the parameter file from the current folder before the folders given with -I, so a stray copy there silently replaced the bench's values. The bench and the long runs therefore compile in the folder that holds their own file.
- `force` and `before` are SystemVerilog keywords, which Icarus rejected as names.
- A first version of the fault entered the lower units 263.40 um long. That put the trip near -1.107 V, outside the offset bench's ramp of -1.075 to -0.925 V, so the row failed for want of a decision and not on a value. The slip was made one digit (246.40 um), which the bench measures at -1039 mV.
- A unit test of the settled start with DIVIDER_R_OHM at 1e15 Ohm read a rise of 19.05 mV in 100 ns where 20 mV was due. The exact solution of the node equation subtracts two numbers near LOAD_A x DIVIDER_R_OHM (2e10 V there) and loses about 1 uV a step. The test now uses 1e9 Ohm, and a parameter file should keep DIVIDER_R_OHM near the string's own MOhms.
