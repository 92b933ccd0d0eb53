..
   ----------------------------------------------------------------------------
   design_review.rst    Findings against the ALSIB plan and their cover
   ----------------------------------------------------------------------------

=============================
ALSIB design review findings
=============================

1. Findings
===========

The findings below were raised against the plan before any circuit was designed, from cases worked by hand, and each was fixed in the plan. The last column names the row, bench or recorded run that covers it in this project. A cover marked pending is listed in the pending list of the sign-off configuration until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The search ends on the highest code whose trip lies at or above the forced level, so the level lands up to one step above it. With the force error and the latency rise of the same sign, the level reaches 27 to 30 mV from -1.000 V at the extreme corners.
     - serious
     - The search adds one code at the end, held at 31. The level budget carries each term with its sign.
     - The sar bench around the real-number model, which forces VBB through 1 kOhm at all 32 trip codes and beyond both ends and checks the final increment (rows logic_bench and logic_codes, in CI), and the planted fault that drops the increment (147 misses); ``make sar-unit`` against an ideal comparator; trim row at tt; level row at every corner
   * - DR-2
     - Two anti-phase clocks switch the core in the wrong order. A gap with both phases low leaves a discharge PMOS on while its node is pushed down, and the output current falls to 43 to 87 uA at the slow corner.
     - serious
     - Six drive phases with the order of the gate nodes fixed against the main nodes.
     - iout row at ss_m40_1v62, -40 and 85 C; own row iout_offstate, the charge through switches that should be off
   * - DR-3
     - With the load on during the force, VBB sits 22 mV above -1.000 V and the search finds code 13. 1 kOhm into 100 pF needs 0.7 us to settle.
     - serious
     - The load is off during the force and on at release; the search starts at least 0.7 us after the force.
     - trim bench and trim row at tt. The divider's taps settle from a 1 V step with a time constant of about 4.9 us, so 0.7 us after a stepped force the search found code 14. The bench applies the force from the operating point, as a tester does that holds it for at least 15 us (trim search note).
   * - DR-4
     - Kickback lands on INP alone while INN sits on VSS, so the offset changes by about 9 mV of level between corners at codes away from 16.
     - serious
     - INN is fed through a replica of the selected path. The five-switch replica of the plan still left codes 0 and 31 off by up to +40 and -25 mV, so SENSE_REF comes from a full copy of the string and the tree with both ends on VSS (tap selector note).
     - own row untrimmed_level at every corner; ``make offset-codes`` at tt (codes 0, 16, 31), recorded in the comparator note; level row at every corner
   * - DR-5
     - A PMOS-input StrongARM clocked by CLK evaluates on the falling edge, after the clock gate's latch has closed, so every event becomes two bursts.
     - moderate
     - The comparator has its own clock inverter and evaluates at the rising edge.
     - own row burst_length (longest burst in regulation, at most one period); ripple row at every corner
   * - DR-6
     - At cap low the pump gives 98.6 uA at ss, while the top of the capacitor band gives 4.63 pC bursts at ff.
     - moderate
     - Main capacitors of 2.23 to 2.33 pF; corner ratio 2.1; eta at 1.98 V from an iout run at ff_85_1v98.
     - iout row; ripple row at ff_85_1v98; iout run at ff_85_1v98 recorded in the pump note
   * - DR-7
     - The string's body capacitance makes a step on VBB move the tap by 0.45 of it instead of 0.545.
     - moderate
     - Speed-up capacitors sized with the body capacitance included.
     - own row divider_step at every corner; level and ripple rows
   * - DR-8
     - An unregistered EN edge at the latch's closing edge takes, skips or cuts the first burst.
     - moderate
     - EN is registered on the rising edge of CLK before the and2.
     - pump bench with EN at 5 ns; ``make enable-timing``, the pump bench with EN at 10 ns at three corners, recorded in the README (no GCLK pulse under 10.0 ns)
   * - DR-9
     - With the transfer p-well on VBB, each transfer forward-biases the p-well junction, which in silicon is the emitter of a parasitic NPN drawing from VDD.
     - moderate
     - Each transfer p-well follows the lower of its two terminals through a cross-coupled pair.
     - own row pwell_bias in the pump bench
   * - DR-10
     - The plan listed 6 PMOS in the core where the reference has MP1 to MP8.
     - moderate
     - The core has 2 transfer NMOS, 8 PMOS and 6 capacitors.
     - LVS of the drawn alsib_pump in signoff/pump.toml. The core holds N5 and N6 low with the NMOS pair MN3 and MN4 in place of MP5 to MP8, for the reason given in the pump note, so it has 4 PMOS of g5v0d10v5 besides the doubler. The review of the first cut found that change sound (RV-6).
   * - DR-11
     - CI time was given without counting runs, and the offset ramp took half of it.
     - moderate
     - Runs are counted; the offset ramp covers +/-75 mV in 1.5 us.
     - CI wall time and bench CPU times in the README and the datasheet
   * - DR-12
     - The divider's current is worst cold at res low, not hot.
     - minor
     - The budget names res low at -40 C.
     - own row divider_current at every corner, ss_m40_1v62 among them

2. Second review
================

A second reading of the plan and the specification gave the cases below. Nothing was simulated for them before they were entered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR-1
     - The level and ripple rows are judged on the schematic pump, so layout strays that raise the ripple from 51 to 62 mV would pass CI.
     - serious
     - The drawn pump gets its own analog configuration with the level, ripple and iout rows on the extracted core, and those runs join the CPU count.
     - The drawn pump's own configuration (signoff/pump.toml: DRC, LVS, extracted iout). In signoff/alsib.toml alsib_pump has its layout, so every bench that holds the pump, the level and ripple rows among them, simulates the extracted core.
   * - SR-2
     - The pump bench holds a committed TRIM code, which need not be the code that the search finds at typical. A stale or hand-picked code could pass the level row at every corner.
     - moderate
     - Own rows trim_found and trim_committed, and a goal that fails unless the two codes are equal.
     - goal trim_code_mismatch

3. Review of the first cut
==========================

The first cut on the schematic was read against the specification and the plan, and two single-corner runs of the pump alone were made for it (held VBB at ss_m40_1v62, and never gated at ss, -40 C, 1.98 V with cap high). Each case below was fixed in the design unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-1
     - N5 and N6 swing from VBB to VBB + 0.93 VDD only, so the transfer gates never rise above the supply (+0.58 V at ss_m40_1v62), against the specification's pump.
     - serious
     - A cross-coupled doubler (CB5 and CB6, MB5, MB6, MH5, MH6, ML5 and ML6, all g5v0d10v5) drives the bottom plates of C5 and C6 to about 1.7 VDD, so N5 and N6 rise above VDD while MN3 and MN4 still hold their low level at VBB.
     - own row transfer_gate_drive (iout.n56_over_vdd_v at least 0 V) at every corner, on the extracted core
   * - RV-2
     - With the loop open, the pump alone at ss, -40 C, 1.98 V and cap high pumps VBB to -1.654 V and puts 5.537 V across MP1.
     - serious
     - C3 and C4 were cut to 11 x 11 um, which lowers the swing of N3 and N4. The highest device voltage there is 5.322 V on the extracted core.
     - row device_voltage_open of the crossings configuration (pump alone, never gated, 4 us at ss_m40_1v98_rc_high, extracted core), recorded by ``make crossings`` in the README
   * - RV-3
     - The p-well row is read at the bench's time step, 24 to 67 mV under the peak at a 10 ps step.
     - moderate
     - The p-well row is read from its own bench, the first 300 ns of a pump-down of the pump alone at a 10 ps step. Switches A and B were widened to 90 and 96 um and CPW1 and CPW2 enlarged to 5.75 um, which costs about 13 uA of output current at ss_m40_1v62. C1 and C2 were raised to 2.33 pF, the top of the planned range, to win it back. The extracted core reads 0.418 to 0.453 V at the three corners and at most 0.475 V at the crossings.
     - own row pwell_bias (pwell.pwell_fwd_v) at every corner, on the extracted core; the same bench at the four crossings by ``make crossings``
   * - RV-4
     - The deep n-well junctions are fixed 45 fF capacitors, because the kit's diode_pw2dn seemed to pass net charge, a figure that fell 70 times with the time step.
     - moderate
     - Rerun with reltol 1e-4 and with Gear integration, the kit's diode_pw2dn passes no net charge in periodic reverse bias (under 0.001 fC in 10 periods at every setting), so the first cut's figure was an integration error of its deck. The estimated well and wire capacitors left the schematic, and each transfer p-well is tapped by a ring.
     - ``make dnw-junction`` (recorded in the README); p-well and iout rows on the extracted core
   * - RV-5
     - After a supply ramp the level sits 33 mV above -1.000 V from 4 to 6 us (tt), because a step on VREF reaches tap 16 as 0.441 of it and decays over 4.9 us.
     - moderate
     - The divider's resistor bodies sit on an n-well tied to VREF, so a step on VREF reaches tap 16 as 5/11 of it, the complement of the 6/11 that the speed-up capacitors set for VBB.
     - own row startup_level (highest VBB from 2.5 to 4 us after the supplies start to ramp, within -1.000 V +/- 25 mV) at every corner
   * - RV-6
     - The full replica behind SENSE_REF and the NMOS pair MN3 and MN4 were found sound. No probe watched N5 and N6 going below VBB at the first edge of a pump-down, the start-up bench had no stress or p-well probe, and P1 to P6 were not probed against the limit of the 1.8 V devices.
     - minor
     - Both changes are kept, and their open items are closed. The iout, pump-down, p-well and start-up benches carry probes on the stress of every g5v0d10v5 device, on P1 to P4, Q5 and Q6 against the rails (lv_max_v), and on N5 and N6 below VBB (n56_fwd_v).
     - start-up bench figures vdev_max_v, lv_max_v, pwell_fwd_v and n56_fwd_v, with known-answer tests of the probes. The own row driver_rail (lv_rail_ratio of the iout bench, at most 1) reads 1.031 to 1.041 on the extracted core (worst at ss_m40_1v62) and stays in the pending list as out of reach, with three larger drivers recorded in the pump note.
   * - RV-7
     - At ss_m40_1v62, N1 is still +45 mV when MP1 turns off, about 9 uA of output current.
     - minor
     - None. N1 is 35 mV above VSS when the current of MP1 falls under 1 uA at ss_m40_1v62, which costs at most 6.9 uA, and the output current meets its row with more margin than that.
     - iout row at ss_m40_1v62, -40 and 85 C, on the extracted core

4. Review of the built macro
============================

The macro as landed, with the pump drawn and extracted, was read against the specification and the plan, and two groups of short runs were made for it: the divider and selector with VBB stepped from 0 V to -1.000 V through 1 kOhm at the three corners, and the start-up bench on the extracted core cut at 1.4 us at tt and ss_m40_1v62. RB-4 and RB-5 were found by reading only. The last column names what covers each case now, and a case still open is listed in the pending list of signoff/alsib.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RB-1
     - The published trim procedure waits 0.7 us after the force, while the taps settle over 4 to 7 us after a 1 V step, so the search ends one or two codes low and the part regulates near -0.976 V at tt. The trim bench forced VBB from the operating point and never ran the published procedure.
     - serious
     - The divider carries body-compensation capacitors (CK1 to CK14) and a load capacitor (C3), so a step of VBB settles within 0.01 to 2.73 mV of level 1 us after it. The trim bench starts from the operating point with EN low (VBB at +0.807 V at tt), closes the force at 1 ns and starts the search exactly the published wait later. The wait (0.7 us), the force and its resistance are set once, in spice/alsib_trim_procedure.spice, which the benches and the datasheet read.
     - trim row and trim_found at tt; trim_mismatch over eight fixed-seed samples at tt with the published wait; own row divider_settle_vbb at every corner, which misses 2 mV at ss_m40_1v62 and ff_85_1v98 and stands in the pending list after three recorded attempts. The compensation leaves the tail of a VREF step uncancelled (own row divider_settle_vref, out of reach), so the own row startup_level, met before, now misses at every corner and stands in the pending list until the selector loads the taps less
   * - RB-2
     - On the supply-ramp start-up on the extracted core the transfer p-well reaches 0.526 V at ss_m40_1v62 at a 10 ps step, and N5 or N6 falls about 0.25 V below VBB.
     - serious
     - A weak switch D (MW1D and MW2D, 1/2 um) ties each transfer p-well to its main node while the other main driver is high, which bleeds off the lift that the deep n-well gives the well while VDD ramps. It costs about 2 uA of output current.
     - own row pwell_ramp (pump alone on the start-up ramp, 10 ps step over 1.5 us) at every corner, with N5 and N6 below VBB printed beside it; the same bench at the crossings ss_m40_1v98 and ff_85_1v62; ``make pwell-ramp-macro`` compares the pump alone with the whole macro
   * - RB-3
     - The level rows read VBB 2.5 to 4 us after EN, while the taps still carry 6 to 10 mV of level error from the pump-down, so the level the switch sees in steady state is not what the rows read.
     - moderate
     - A steady-state run of the whole macro starts from the settled operating point and reads the highest VBB over 2 us of regulation. It runs inside the model bench, which compares the model with it.
     - own row steady_level at every corner; locked row model_level against the steady level
   * - RB-4
     - The main drivers sit in one group, so P2 and P4 run about 200 um to C2 and C4 through single vias and the two half-period transfers are unequal.
     - moderate
     - None yet. The drivers move beside their capacitors when the pump is redrawn as two half arrays, with a current-density table in the pump note.
     - pending until the two-array pump is drawn: its layout, iout and off-state charge at ss_m40_1v62 and ff_85_1v98
   * - RB-5
     - The trimmed level over mismatch is run at tt only, so no run shows how a mismatched part's comparator offset moves to the slow cold and fast hot corners.
     - moderate
     - The code that each of the eight fixed-seed samples finds at tt is committed as a generated table (``make trim-mismatch-codes``), and at each corner the whole macro regulates with its sample's code, which measures the trimmed level at the corner directly.
     - own rows trim_mismatch_corners (ss_m40_1v62 and ff_85_1v98) and trim_mismatch_code (the tt search against the table); ``make trim-mismatch-30`` for 30 samples, recorded in the trim search's note
