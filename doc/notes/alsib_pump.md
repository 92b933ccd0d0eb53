# alsib_pump

## 1. Design

The pump is the cross-coupled hybrid pumping circuit with an auxiliary pump of "High Speed Back-Bias Voltage (VBB) Generator with Improved Pumping Current" (Section 3, Figure 5, Table 4), driven by six phases made from GCLK. Two main capacitors C1 and C2 move the charge. The transfer NMOS MN1 and MN2 connect N1 and N2 to VBB, and the discharge PMOS MP1 and MP2 connect them to VSS. Each of these four switches has a gate node of its own, pumped by a capacitor of its own, so that every switch can be turned on and off in the right order.

- N3 and N4 drive the gates of MP1 and MP2. Their high level is held at VBB by the cross-coupled PMOS MP3 and MP4 (the auxiliary pump), so they swing between VBB and about VBB - 0.93 VDD. MP1 then sees about -2.5 V on its gate at the slow corner and discharges N1 to within 10 mV of VSS. A gate at -VDD would barely do so, because the threshold of the g5v0d10v5 PMOS is 1.51 V at ss and -40 C with its n-well 1.62 V above its source.
- N5 and N6 drive the gates of MN2 and MN1. Their low level is held at VBB by the cross-coupled NMOS MN3 and MN4 in a p-well on VBB. The bottom plates of C5 and C6 are not driven by the 1.8 V drivers but by a cross-coupled doubler: CB5 and CB6 pump T5 and T6 to about 2 VDD, and the last stages MH5, ML5, MH6 and ML6 (g5v0d10v5) swing P5 and P6 from 0 V to about 1.7 VDD. N5 and N6 therefore rise above VDD, as the reference's pumped gate nodes do, while their low level stays at VBB and holds MN1 and MN2 off.
- Each transfer NMOS sits in a p-well of its own in deep n-well on VDD. Switch A (gate on VBB) and switch B (gate on the main node) form the cross-coupled pair that gives the well the lower of the main node and VBB. Switch C (gate on the transfer gate node) ties the well to the main node while the transfer NMOS is on, which removes the body effect during the transfer and keeps the well defined while the pump rests. A 70 fF MIM capacitor from each well to its main node makes the well follow the fast fall of the main node before switch A turns on. Switch D (gate on the driver of the other main capacitor) ties the well to its main node while that driver is high, which is the half period in which the main node is low. It is small and long, and its task is the supply ramp (Section 5.8). There the well is lifted through its deep n-well while every other switch is still off.

The reference holds the gate nodes of the transfer NMOS with the four PMOS MP5 to MP8. The low level of N5 and N6 is held here by the NMOS pair MN3 and MN4 instead. That level must follow VBB within about 0.3 V, and a PMOS can hold a node near VBB only with its gate about 1.5 V below VBB, while the same gate must sit within about 1.3 V of the high level of N5 in the other phase. That is a swing of two supplies, which no node driven by one supply has, so a PMOS anchor either leaks in one phase or does not conduct in the other. The boost of the high level above VDD comes from the doubler on P5 and P6. The core therefore holds 4 PMOS (MP1 to MP4), 12 NMOS (MN1 to MN4 and eight well switches) and 8 MIM capacitors, and the doubler 2 PMOS, 4 NMOS and 2 MIM capacitors.

The schematic carries no estimated junction or wire capacitors. The deep n-well under each p-well and the wiring are taken from the extracted layout (Section 8), on which every row that holds the pump is judged. Magic extracts a p-well over deep n-well as a linear capacitor of 120 aF/um2, area only. The kit's diode_pw2dn, rerun in periodic reverse bias by `make dnw-junction`, passes no net charge (Section 6), so the linear capacitor leaves out only the junction's bias dependence.

## 2. Ports

The symbol's port order is the netlist's.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | Drivers, n-well of MP1 and MP2, deep n-well |
| VSS | ground | Drivers, discharge of N1 and N2, n-well of MP3 and MP4 |
| GCLK | input | Gated clock from the dlclkp_2 of the regulation logic, into one inverter of minimum size |
| VBB | output | Pumped node |

## 3. Phases

GCLK is delayed by three inverter pairs with long channels into G0 to G3, and six gates form the phases P1 to P6 on the bottom plates of C1 to C6. At the rise of GCLK the pump goes from the state in which N1 is discharged and N2 transfers to the state in which N1 transfers and N2 is discharged, and at the fall of GCLK it goes back. One GCLK pulse is therefore one pump period with one transfer on each edge, and GCLK held low leaves the pump resting with N1 discharged and N2 on VBB. The order of the edges is listed below with their 10% and 90% points in ns after the GCLK edge, from the schematic at ss_m40_1v62 and at ff_85_1v98 with VBB held at -1.000 V. They were read on copies of the iout deck with the phase nodes saved, which are not kept in the project.

| Edge | Step | ss | ff |
|---|---|---|---|
| GCLK rise | N5 falls (MN2 off) | 0.42 to 0.51 | 0.18 to 0.27 |
| | N3 rises (MP1 off) | 0.52 to 0.63 | 0.26 to 0.34 |
| | N1 falls (P1) | 1.19 to 1.36 | 0.59 to 0.70 |
| | N2 rises (P2) | 1.59 to 1.93 | 0.82 to 1.06 |
| | N6 rises (MN1 on) | 2.21 to 2.35 | 1.17 to 1.24 |
| | N4 falls (MP2 on) | 2.39 to 2.48 | 1.23 to 1.29 |
| GCLK fall | N6 falls (MN1 off) | 0.45 to 0.55 | 0.22 to 0.31 |
| | N4 rises (MP2 off) | 0.46 to 0.57 | 0.21 to 0.30 |
| | N2 falls (P2) | 1.31 to 1.48 | 0.65 to 0.78 |
| | N1 rises (P1) | 1.93 to 2.28 | 1.00 to 1.25 |
| | N3 falls (MP1 on) | 2.88 to 2.98 | 1.48 to 1.59 |
| | N5 rises (MN2 on) | 2.91 to 3.05 | 1.52 to 1.63 |

The tightest gap is 0.17 ns at ff, between the rise of N2 and the fall of N4.

## 4. Devices

The sizes of the core are listed below, and the same reasons are written beside each device in the schematic.

| Device | Type | Size | Between, gate | Reason |
|---|---|---|---|---|
| C1, C2 | cap_mim_m3_1 | 34 x 34 um, 2.33 pF | N1-P1, N2-P2 | 4.5 pC a period at ff, the top of the planned 2.23 to 2.33 pF for margin at ss |
| C3, C4 | cap_mim_m3_1 | 11 x 11 um, 0.25 pF | N3-P3, N4-P4 | 0.89 of VDD on N3 against the gate of MP1 |
| C5, C6 | cap_mim_m3_1 | 15 x 15 um, 0.46 pF | N5-P5, N6-P6 | N6 above VDD against the gate of MN1 and its wiring |
| CPW1, CPW2 | cap_mim_m3_1 | 5.75 x 5.75 um, 70 fF | PW1-N1, PW2-N2 | Well follows the first fall of N1, against its lift on the first rise |
| MN1, MN2 | nfet_g5v0d10v5 | 10/0.5, nf 2 | N1-VBB gate N6, N2-VBB gate N5 | N1 within 1 mV of VBB at the end of a transfer at ss |
| MP1, MP2 | pfet_g5v0d10v5 | 16/0.5, nf 2 | N1-VSS gate N3, N2-VSS gate N4 | N1 from +0.5 V to 10 mV in 7.5 ns at ss |
| MP3, MP4 | pfet_g5v0d10v5 | 2/0.5 | N3-VBB gate N4, N4-VBB gate N3 | Only the drift of N3 and N4 |
| MN3, MN4 | nfet_g5v0d10v5 | 1/0.5 | N5-VBB gate N6, N6-VBB gate N5 | Only the drift of N5 and N6 |
| MW1A, MW2A | nfet_g5v0d10v5 | 90/0.5, nf 12 | PW1-N1, PW2-N2, gate VBB | Well follows a main node below VBB, and with B holds the first edges under 0.47 V |
| MW1B, MW2B | nfet_g5v0d10v5 | 96/0.5, nf 8 | PW1-VBB gate N1, PW2-VBB gate N2 | Well back on VBB within the rise of the main node, 13 uA at ss with A |
| MW1C, MW2C | nfet_g5v0d10v5 | 1/0.5 | PW1-N1 gate N6, PW2-N2 gate N5 | Well tied while the transfer NMOS is on |
| MW1D, MW2D | nfet_g5v0d10v5 | 1/2 | PW1-N1 gate P2, PW2-N2 gate P1 | Well kept off the deep n-well drag of a supply ramp. A gate at 0 V still conducts with VBB at -1.000 V, so the switch is weak (1.9 uA at ss and 85 C) |

The last stage of each main driver is an inv_16 and a nand2_4 with both inputs tied, in parallel. It carries the pumped charge with 24 um of PMOS and, counting the series pairs of the nand2_4 at half their width, 11.7 um of NMOS. The nand2_4 adds pull-up where an inverter would add both, because a faster fall of P1 raises the forward bias of PW1 at the first fall of N1 (Section 6). On the extracted core at ss_m40_1v62 and -40 C, P1 and P2 fall in 0.19 to 0.20 ns and rise in 0.41 to 0.44 ns, under the 0.5 ns budget. The rise is kept slower than the fall on purpose, so that switch B can hold the well while the main node rises. The drivers of P3, P4, Q5 and Q6 end in inv_8 cells, and every logic and driver device is a 1.8 V device between VDD and VSS.

## 5. Results

The figures of Sections 5, 5.1 and 5.4 are from the extracted core with switch D, by `signoff sim signoff/alsib.toml iout --corner tt,ss_m40_1v62,ff_85_1v98 -j 1` and `signoff sim signoff/alsib.toml iout_offstate --corner ss_m40_1v62 --at temp=-40,85 -j 1`. The sign-off run was not repeated with switch D. The figures without switch D are from the sign-off run that `make test` made before it (`signoff run signoff/alsib.toml`, the check that CI runs). The iout bench holds VBB at -1.000 V after a 200 ns ramp from 0 V and clocks GCLK at 50 MHz through a clkbuf_1 and a dlclkp_2. It runs at ss_m40_1v62 at -40 and 85 C for the output-current row, and at tt (27 C) and ff_85_1v98 (85 C) for the gate-drive row. Its figures are listed below.

| Figure | ss, -40 C | ss, 85 C | tt, 27 C | ff, 85 C | Limit or budget |
|---|---|---|---|---|---|
| iout_ua (uA) | 91.77 | 87.63 | 150.14 | 216.25 | at least 80 |
| iout_ua without switch D (uA) | 93.37 | 89.56 | 152.23 | 219.09 | |
| Charge of one pump period, qperiod_pc (pC) | 1.84 | 1.75 | 3.00 | 4.33 | budget 4.5 at ff |
| vdev_max_v (V) | 4.01 | 3.99 | 4.35 | 4.69 | at most 5.5 |
| pwell_fwd_v (V), bench step 0.05 ns | 0.452 | 0.421 | 0.415 | 0.389 | row read from the pwell bench (Section 5.2) |
| lv_max_v (V) | 1.683 | 1.673 | 1.854 | 2.043 | 1.98 (open, Section 7) |
| n56_fwd_v (V) | 0.108 | 0.103 | 0.118 | 0.143 | |
| Slowest edge of P1 and P2, edge_ns (ns) | 0.45 | 0.38 | 0.30 | 0.26 | under 0.5 at ss |

The off-state charge counts only the charge that flows the losing way through a switch while its phase has it off: into VBB for MN1 and MN2, and from VSS into a main node below VSS for MP1 and MP2. MP1 does conduct while N3 is still at VBB just after N1 has risen, but that charge goes the intended way and is not counted.

### 5.1 Transfer gate drive

The doubler drives the high level of N5 and N6 above VDD. The iout bench prints n56_over_vdd_v, the lower of the highest levels of N5 and N6 over the last 25 periods, less VDD, so that a row can hold it above 0 V at every corner. The figures below are from the same runs on the extracted core.

| Corner | tt, 27 C | ss_m40_1v62, -40 C | ss_m40_1v62, 85 C | ff_85_1v98, 85 C |
|---|---|---|---|---|
| n56_over_vdd_v (V) | 0.309 | 0.118 | 0.106 | 0.483 |
| n56_over_vdd_v without switch D (V) | 0.319 | 0.134 | 0.123 | 0.498 |

Before the doubler, N5 and N6 peaked at VBB + 0.93 VDD, 1.05 V below VDD at ss_m40_1v62. The output current of the schematic was 101.35 and 97.54 uA at ss_m40_1v62 before the doubler and 103.77 and 101.24 uA with it, both with the estimated capacitors of the first cut. The doubler's gain went into the sizes that Section 4 lists.

### 5.2 Transfer p-well forward bias

The forward bias of a transfer p-well peaks within the first edges of a pump-down from 0 V. A step of 0.05 ns reads that peak up to 67 mV low, so the pwell bench runs only the first 300 ns of a pump-down of the pump alone (100 pF and 20 uA on VBB, GCLK never gated) at a 10 ps step and prints pwell_fwd_v, the highest of PW1 and PW2 above their main node or VBB. The extracted figures below come from `signoff sim signoff/alsib.toml pwell --corner tt,ss_m40_1v62,ff_85_1v98`, which simulates the extracted core of the drawn layout, and the schematic figures from the same command with `--schematic`. The drawing with switch D was run by `signoff sim signoff/alsib.toml pwell --corner tt,ss_m40_1v62,ff_85_1v98 -j 1` and at the five crossings by the commands below with `-j 1`. The last column is the open-loop crossing of Section 5.3, run by `signoff sim benches/crossings.toml pwell --corner ss_m40_1v98_rc_high` on the extracted core only. The run time is the elapsed time that ngspice reports.

| Corner | tt | ss_m40_1v62 | ff_85_1v98 | ss_m40_1v98_rc_high |
|---|---|---|---|---|
| pwell_fwd_v, extracted core (V) | 0.436 | 0.463 | 0.411 | 0.470 |
| pwell_fwd_v, extracted core without switch D (V) | 0.429 | 0.453 | 0.418 | 0.472 |
| pwell_fwd_v, schematic, earlier sizes (V) | 0.496 | 0.491 | 0.493 | not run |
| Run time, extracted core (s) | 58.4 | 63.2 | 53.0 | 52.0 |
| Run time, schematic (s) | 32.0 | 35.1 | 32.1 | |

Of the corners above, the smallest margin is 28 mV, at the open-loop crossing on the extracted core. There PW2 peaks 0.472 V above VBB at the first rise of N2 (7.39 ns), and PW1 0.458 V above N1 at the first fall of N1 (7.12 ns). These peaks were read on scratch copies of the runs, cut to 40 ns, that save the four differences, which are not kept in the project. The schematic lacks the deep n-well junction and the wiring of the drawing (Section 6), so the row is judged on the extracted core. The extracted run times were taken while the machine was shared with other runs.

The other four crossings were run on the extracted core by `signoff sim benches/crossings.toml pwell --corner ss_m40_1v98,ff_85_1v62,ss_m40_1v62_rc_high,ff_85_1v98_rc_low`, and their figures are listed below.

| Corner | ss_m40_1v98 | ff_85_1v62 | ss_m40_1v62_rc_high | ff_85_1v98_rc_low |
|---|---|---|---|---|
| pwell_fwd_v, extracted core (V) | 0.487 | 0.386 | 0.446 | 0.427 |
| pwell_fwd_v, extracted core without switch D (V) | 0.475 | 0.390 | 0.445 | 0.418 |

At ss_m40_1v98 the MIM capacitance is low, and the fall of N1 sets the peak (0.476 V against 0.449 V for the rise of N2 on the scratch copy), so the margin there was 25 mV. With switch D it is 13 mV, and the peak was not located. With the earlier sizes of the drawing (C1 and C2 at 33.2 um, inv_4 in the last driver stage) that corner read 0.481 V, and a scratch drawing with CPW1 and CPW2 at 6 um read 0.475 V there and 0.472 V at ss_m40_1v98_rc_high.

### 5.3 Pump-down and open loop

The pump-down check (benches/pump_alone.sp) runs the pump alone from VBB at 0 V into 100 pF and 20 uA with GCLK never gated. Its only row is the open-loop crossing below. The figures below are from the extracted core, made by `signoff sim signoff/alsib.toml pump_alone --corner tt,ss_m40_1v62,ff_85_1v98 -j 3 --out build/signoff/pump_alone`.

| Figure | ss, -40 C | tt, 27 C | ff, 85 C |
|---|---|---|---|
| pumpdown_us, GCLK start to VBB at -0.900 V | 0.587 | 0.375 | 0.282 |
| vdev_reg_v, until VBB first reaches -1.000 V (V) | 3.93 | 4.31 | 4.66 |
| vdev_max_v over 1.5 us (V) | 4.20 | 4.75 | 5.14 |
| VBB at 1 us (V) | -1.152 | -1.367 | -1.442 |

With the loop open (a decision stuck at "pump"), VBB is pumped deepest at slow and cold transistors, 1.98 V and high capacitance. The pump-down bench then runs for 4 us at that crossing (ss_m40_1v98_rc_high of the crossings configuration) by `make crossings`, which runs `signoff sim benches/crossings.toml pump_alone --corner ss_m40_1v98_rc_high --at t_stop=4u`. VBB has settled by 2 us (-1.6554 V at 2 us and -1.6555 V at 3 and 4 us, schematic). The extracted column comes from the same command on the drawing of Section 8, with the sizes of Section 4, and the schematic column is from the earlier sizes. The figures are listed below.

| Figure | Schematic | Extracted core | Limit |
|---|---|---|---|
| vdev_max_v (V) | 5.464 | 5.322 | at most 5.5 |
| VBB at 4 us (V) | -1.6555 | -1.6101 | |
| pwell_fwd_v at 0.05 ns (V) | 0.639 | 0.449 | at most 0.5 at 10 ps |
| lv_max_v (V) | 2.086 | 2.039 | 1.98 |
| n56_fwd_v (V) | 0.394 | 0.099 | |
| CPU time (s) | 156 | not recorded | |

The highest stress is N3 at -3.484 V against the n-well of MP1 on VDD, at the end of the run on the schematic. The 11 um C3 and C4 hold it 36 mV under the limit on the schematic. On the extracted core the highest stress is 178 mV under the limit, where the node that sets it was not read.

### 5.4 Off-state charge

The off-state bench (benches/iout_offstate.py) is a command bench, so that it also runs on the extracted core, whose devices are renumbered. It reads the netlist of the run, finds the devices of MN1, MN2, MP1 and MP2 in alsib_pump by their nets (every finger, also inside subcells and on the pieces of an RC-extracted net), and sums their currents in a copy of the iout stimulus (benches/iout_offstate.sp). It stops with an error when a switch is not found, ngspice fails or a figure is missing. The figures below come from that bench at ss_m40_1v62, where the row applies. The extracted columns are from the run of Section 5 with switch D and from the sign-off run without it, and the schematic columns from a run with the earlier sizes of the first drawing.

| Figure | Schematic, -40 C | Schematic, 85 C | Extracted, -40 C | Extracted, 85 C | Limit |
|---|---|---|---|---|---|
| offstate_pct (%) | 0.0000022 | 0.0348 | 0.0000031 | 0.0575 | at most 5 |
| offstate_pct without switch D (%) | | | 0.0000049 | 0.0626 | |

On the extracted core each of the four switches is found as two fingers.

### 5.5 Discharge at the end of a phase

At ss_m40_1v62 and -40 C, in the period that starts at 905 ns, N1 is 7 mV above VSS at the rise of GCLK and 35 mV when the current of MP1 falls under 1 uA, 0.53 ns later. The rise comes from the edge of N3, which couples through the gate of MP1 as it turns off. MP1 conducts for 8.5 ns of each period. Even the 35 mV would cost 2 x 1.97 pF x 35 mV x 50 MHz, about 6.9 uA, and the output current is 103.8 uA against a limit of 80 uA, so the discharge phase and the gate of MP1 are kept. These figures were read on a scratch copy of the iout deck with N3, P3 and the current of MP1 saved, which is not kept in the project. They are from the schematic with the earlier sizes of this drawing. On the extracted core the output current is 93.37 uA (Section 5), so a loss of 6.9 uA would still leave it above 80 uA, and the discharge was not read again there.

### 5.6 Start-up probes

The start-up bench of the whole macro carries the same stress and junction probes on the pump as the iout and pump-down benches. Besides vdev_max_v and pwell_fwd_v, they give lv_max_v, the highest voltage on P1 to P4, Q5 and Q6 against either rail (limit 1.98 V for the 1.8 V devices), and n56_fwd_v, the depth of N5 or N6 below VBB, which forward-biases the drains of MN3 and MN4 in the VBB p-well. The figures below are from `signoff sim signoff/alsib.toml startup --corner tt` on the schematic, at the bench's 0.1 ns step. Other corners were not run.

| Figure | tt, 27 C |
|---|---|
| vdev_max_v (V) | 4.470 |
| lv_max_v (V) | 1.933 |
| pwell_fwd_v (V), 0.1 ns step | 0.554 |
| n56_fwd_v (V) | 0.286 |
| startup_us (us) | 1.222 |

The run takes 255 s of CPU.

The 0.1 ns step of the start-up bench reads the well up to 67 mV low, so the p-well on the ramp is judged by the pwell_ramp bench at 10 ps (Section 5.8). With switch D the start-up bench on the extracted core (`signoff sim signoff/alsib.toml startup --corner CORNER -j 1`, one corner at a time) gave the figures below. These runs held the divider before its body compensation and code 16. With the compensated divider the start-up level moves above -0.975 V (divider note, Section 5), and the figures of the sign-off run are in the README.

| Figure | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|
| startup_us (us) | 1.275 | 1.668 | 1.083 |
| level_v (V) | -0.9834 | -0.9833 | -0.9780 |
| pwell_fwd_v (V), 0.1 ns step | 0.415 | 0.481 | 0.360 |
| n56_fwd_v (V) | 0.223 | 0.271 | 0.178 |
| vdev_max_v (V) | 4.328 | 3.991 | 4.701 |
| CPU time (s) | 235 | 224 | 248 |

### 5.7 Resting

The resting figures below come from a scratch deck that is not kept in the project. With GCLK held low after pumping, the pump rests with MP1 on, MN2 on and every other switch off. At ff_85_1v98 with VBB held at -1.000 V, 0.11 uA flows into VBB and 2.9 uA from VDD (driver leakage and the two standard cells of the bench). At ss_m40_1v62 both are under 1 uA. The current into VBB is subthreshold conduction of MP2, whose gate rests at VBB, and it grows to 4 uA with VBB at -1.2 V.

### 5.8 Supply ramp

The pwell_ramp bench (benches/pwell_ramp.sp) judges the p-well on the supply ramp of the start-up bench. VDD rises from 0 V over 1 us through 0.5 Ohm, and the pump alone runs into 100 pF and 20 uA from the clkbuf_2, clkinv_2 and dlclkp_2 of the regulation logic on the same ramping supply. The gate input of the dlclkp_2 is tied high, because VBB lies above the trip level throughout the ramp, so the pump is clocked as soon as those cells can switch. Every node starts at 0 V. The bench steps at 10 ps over the first 1.5 us and prints pwell_fwd_v and n56_fwd_v from the probes of Section 5.6. The own row pwell_ramp holds pwell_fwd_v to at most 0.5 V at every corner, beside the pwell_bias row. n56_fwd_v is printed beside it and holds no limit.

The figures below are from the extracted core, by `signoff sim signoff/alsib.toml pwell_ramp --corner ss_m40_1v62,tt,ff_85_1v98 -j 2`. The drawing without switch D was run by the same command at ss_m40_1v62, and at tt and ff_85_1v98 by scratch copies of the bench on its extracted netlist that also save the well nodes. The CPU time is the total analysis time that ngspice reports for the drawing with switch D.

| Figure | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|
| pwell_fwd_v without switch D (V) | 0.468 | 0.526 | 0.405 |
| pwell_fwd_v with switch D (V) | 0.417 | 0.483 | 0.379 |
| n56_fwd_v without switch D (V) | 0.197 | 0.239 | 0.159 |
| n56_fwd_v with switch D (V) | 0.202 | 0.244 | 0.162 |
| CPU time (s) | 236 | 244 | 229 |

Without switch D, PW2 peaked 0.526 V above VBB at the first rise of N2 at 0.788 us, with VDD at 1.28 V. With switch D the highest peak at ss_m40_1v62 is the first rise of N1 as the cells start to switch (0.697 us, VDD at 1.13 V), where PW1 starts 0.23 V above VBB. Switch D cannot help there, because P2 is still low. These times were read on scratch copies of the bench that save the well nodes, run on the extracted netlist with the switch added by hand (0.475 V), and not kept.

The whole macro is the faithful case but costs about three times the CPU. The deck benches/pwell_ramp_macro.sp is the start-up bench cut to 1.5 us at a 10 ps step with the same probes, run by `make pwell-ramp-macro CORNER=ss_m40_1v62` (`signoff sim signoff/alsib.toml pwell_ramp_macro --corner ss_m40_1v62`) outside CI. At ss_m40_1v62 it reads at most the pump alone, as listed below, so the pump alone stands for it.

| Figure, ss_m40_1v62 | Pump alone | Whole macro |
|---|---|---|
| pwell_fwd_v without switch D (V) | 0.526 | 0.516 |
| n56_fwd_v without switch D (V) | 0.239 | 0.269 |
| pwell_fwd_v with switch D (V) | 0.483 | 0.481 |
| n56_fwd_v with switch D (V) | 0.244 | 0.272 |
| CPU time without switch D (s) | 238 | 655 |
| CPU time with switch D (s) | 244 | 682 |

The whole macro reads N5 and N6 up to 30 mV deeper than the pump alone, so the printed n56_fwd_v is the pump alone's and not a bound on the macro.

At the crossings, `signoff sim benches/crossings.toml pwell_ramp --corner ss_m40_1v98` and `--corner ff_85_1v62` on the extracted core with switch D gave the figures below.

| Figure | ss_m40_1v98 | ff_85_1v62 |
|---|---|---|
| pwell_fwd_v (V) | 0.493 | 0.352 |
| n56_fwd_v (V) | 0.213 | 0.186 |

## 6. Problems met

- The cross-coupled well switches leave the well floating while the main node is within a threshold of VBB. At the first fall of N1 after a start from 0 V the well lagged N1 by 0.8 V, and with VBB at -1.000 V by 0.5 V at ss. The A and B switches were widened to 30 and 48 um and the 50 fF capacitor to N1 was added, which brought the peak to 0.48 V. More capacitance pushes the well above VBB when N1 rises at ff, so 50 fF is a balance between the fall at ss and the rise at ff.
- While the pump rested, the well of the conducting transfer NMOS floated, because its main node sat on VBB and both cross-coupled switches were off. In early runs it settled anywhere from -1.87 V to -0.68 V depending on the integration settings. Switch C ties the well to the main node whenever the transfer gate is high.
- In the first cut the kit's diode_pw2dn, driven periodically in reverse bias in a scratch deck that was not kept, seemed to pass a net charge of 2.9 pC in 10 cycles at a 0.05 ns step and 0.04 pC at 0.02 ns, and with it in the pump the output current moved between 90 and 128 uA as the time step changed. The junction was then held as an estimated capacitor. `make dnw-junction` (benches/dnw_junction.sp) repeats the case on a 160 um2 well kicked by one supply through 20 fF for 10 periods, with the trapezoidal method at 0.05 and 0.02 ns, at reltol 1e-4 and with Gear integration. At ss_m40_1v98 and ff_85_1v62 every run returned under 0.001 fC of net charge, which is the reverse leakage of the junction. The model conserves charge, so the first figure was an integration error of the first deck, whose stimulus was not kept. The estimated capacitor has left the schematic, and the drawn well over deep n-well is extracted as a linear capacitor.
- The pump-down deck read VBB at the stop time of the run (at={t_stop}), which ngspice does not measure, so vbb_end came out empty. It is read 1 ns before the stop time.
- Started from its DC operating point, the pump's floating nodes came up at arbitrary levels (a p-well at +0.72 V with VBB at 0 V) and a run stopped on a time step too small. The benches start the pump nodes at 0 V, as at power-up.
- With the estimated capacitors CDW1 to CDW3 (deep n-well junctions) and CL1 to CL4 (wire loads) taken out of the schematic, the p-well forward bias of the pwell bench rose from 0.472 to 0.589 V at tt. Its peak moved to PW2 above VBB at the first rise of N2 (6.2 ns) and PW1 above VBB at the first rise of N1 (16.2 ns), because CPW1 and CPW2 now lift the well with no capacitance to VDD to divide the step. The 0.472 V is from a scratch copy of the bench's run with the seven capacitors put back. The extracted core carries the junction and wire capacitance of the drawing and reads 0.476 to 0.496 V, so the row is judged there and the schematic no longer stands for it.
- In the first drawing the channel tracks of anti-phase nets ran long and side by side, with about 123 fF on T5, 125 fF on Q5, 92 fF on P5 and 74 fF on N5. The doubler collapsed, T5 swung 0.44 to 1.78 V in place of 1.42 to 3.08 V, and the extracted core gave 19.9 uA at ss_m40_1v62 and -40 C and 35.5 uA at 85 C. With the doubler placed under CB5 and CB6 and its drivers beside it, T5 carried 46 fF and the core gave 93.6 and 94.3 uA.
- On that drawing the doubler still settled low, with T5 at 0.86 to 2.52 V at ss_m40_1v62 and -40 C. MB5 precharges T5 only to a threshold below the boosted T6, and the boost lifts T5 by about the same amount, so the level drifts to wherever the charge that T5 gives to P5 each period balances the precharge. In a scratch copy of the schematic with 60 fF added on T5, T6, P5 and P6, P5 peaked at 1.11 V and the output current fell to 87.9 uA. CB5 and CB6 were enlarged from 15 to 28 um, MB5 and MB6 widened from 2 to 6 um and MH5 and MH6 from 4 to 8 um, in the schematic and the layout script. With the same 60 fF added, P5 now reaches 2.9 V and the output current stays at 101 uA or more at both temperatures.
- With every wiring capacitor removed from a scratch copy of the extracted netlist, the core gave the schematic's 103.8 uA, and removing only the capacitance of the logic nets gave back 7.5 uA. The delay line stood at the left end while the gates of X5 and X6 and the drivers of P2 and P4 stood in the middle and at the right, so G0, G0B, G3 and G3B carried 24 to 36 fF and X2 and X4 ran 200 um. The slower phase edges left N1 57 mV and N2 108 mV above VSS at the end of their discharge, against 7 and 9 mV on the schematic. The delay line, all phase gates and the four main drivers now share one group, and each metal 4 bridge stands where it lengthens its tracks least, which brought the current at ss_m40_1v62 and -40 C from 95.6 to 99.8 uA.
- With that floorplan N5 and N6 peaked 0.12 V under VDD on the extracted core at ss_m40_1v62, against 0.32 V above it on the schematic, so the transfer_gate_drive row of the macro would fail once judged on the layout. About 23 fF of wiring on N5 passes only 0.87 of the swing of P5 to N5, against 0.94 on the schematic. C5 and C6 were enlarged from 12 to 15 um, which with the larger doubler gives 0.116 V above VDD at 85 C. The larger C5 slows the fall of P5, which cost 8 uA at 85 C with 60 fF added on P5, so ML5 and ML6 were widened from 2 to 4 um.
- A metal 4 bridge of N1 landed 0.265 um from the riser of CPW1's bottom plate, also N1, and failed m4.2. A bridge now keeps 1 um from metal 4 of its own net too, unless it lands on it.
- On the first extracted core the p-well forward bias read 0.476 to 0.496 V and 0.514 V at the open-loop crossing, with PW1 above N1 at the first fall of N1 and PW2 above VBB at the first rise of N2. Within these first edges the well switches act mostly as capacitors. The gate of switch A couples the well to VBB, which helps at the rise, and the gate of switch B couples it to the main node, as CPW1 does, which helps at the fall. A 5 x 5 um MIM capacitor from each well to VBB, which lowered the peak on the schematic, raised it on the extracted core to 0.537 V at tt and 0.578 V at the crossing (60 and 72 um switches), because together with the drawn deep n-well junction it held the well up while N1 fell. It is not used. Switch A was widened from 30 to 90 um, switch B from 48 to 96 um and CPW1 and CPW2 from 5 to 5.75 um, which gives 0.465 V at the crossing. Narrower switches left the crossing at 0.475 to 0.485 V (60 and 72 um, 75 and 72 um, 75 and 96 um, and 90 and 72 um with CPW at 6 um), CPW at 5.5 um gave 0.469 V, and 105 and 120 um gave only 0.468 V. The wider switches cost 13 uA of output current at ss_m40_1v62, against 6.5 uA for 60 and 72 um.
- To bring the rise of P1 and P2 under 0.5 ns, the inv_4 of the last stage was first replaced by an inv_8. The rise fell from 0.51 to 0.44 ns at ss_m40_1v62 and -40 C, but the fall of P1 sped up from 0.16 to 0.15 ns at the start of a pump-down, and the pwell bench read 0.495 V at ss_m40_1v98, where the earlier drivers with the same 34 um C1 and C2 read 0.481 V. A nand2_4 with both inputs tied adds the same pull-up with little pull-down, so it took the place of the inv_8.
- The wider logic group moved the metal 4 bridge of P3 from its driver to the riser of C3, just beside the PW1 well, and 2.6 fF from P3 to PW1 lifted the well before the first fall of N1 (0.485 V at ss_m40_1v98). For a net with one pin in each channel the two places tie, and the choice fell to rounding. The script now counts the distance in half grid steps, so that a tie goes to the pin in the lower channel, which put the bridge of P3 back at its driver and gave 0.475 V. No other bridge moved.
- On the supply ramp the transfer p-well read 0.526 V at ss_m40_1v62 on the extracted core (`signoff sim signoff/alsib.toml pwell_ramp --corner ss_m40_1v62`), over its 0.5 V limit, and 0.516 V in the whole macro at the same step. Below about 1.1 V of VDD at that corner every well switch is off, and the 66 fF from each well to its deep n-well lifts the well with VDD, to 0.23 V above VBB by the time the cells start to switch. The first edges then lift it further while switch B, with about VDD on its gate, barely conducts. Four changes were tried on scratch copies of the extracted netlist with the devices added by hand, run with the bench's stimulus at ss_m40_1v62, and not kept. A 3 kOhm resistor from each well to VBB gave 0.513 V on the ramp but 0.552 V in the pwell bench, because N2 waits up to 0.78 V below VBB for its transfer and switch A, with that little gate drive, cannot hold the well down against the resistor. GCLK held low by an ideal source until VDD reached 1.38 V or 1.62 V gave 0.548 V and 0.589 V, because the resting pump leaves PW2 floating (N5 has no high level yet) while the drag grows with VDD. Switch C widened from 1 to 4 um gave 0.525 V, for the same reason. Switch D at 4/0.5 um gave 0.475 V, since P1 is high whenever N2 is low, at rest too, and it holds PW2 on N2 against the drag. Drawn at that size, it cut the output current of `signoff run signoff/pump.toml` to 84.7 and 70.2 uA at -40 and 85 C. With VBB at -1.000 V, the gate of D at 0 V stands 1 V above the well, so D conducts from the high main node into the well and on through switch B into VBB. At 1/2 um it gives 0.483 V drawn, and costs 1.6 and 1.9 uA (91.75 and 87.63 uA).

## 7. Open items

- The p-well forward bias meets its limit at every corner, but with 13 mV of margin at the crossing ss_m40_1v98 with switch D (25 mV without it, Section 5.2), where the MIM capacitance is low.
- On the supply ramp the margin is 17 mV at ss_m40_1v62 and 7 mV at the crossing ss_m40_1v98 (Section 5.8). At ss_m40_1v62 the peak comes from the drag of the deep n-well before the cells start to switch, and at the crossing it was not located. A further cut needs a well tie that conducts below about 1.1 V of VDD and stays off with VBB at -1.000 V, or a supply detector that holds both wells on VBB until VDD is good. Neither was tried.
- N5 and N6 fall up to 0.24 V below VBB on the ramp in the pump alone and 0.27 V in the whole macro, which forward-biases the drains of MN3 and MN4 in the VBB p-well. It is printed beside the row and holds no limit.
- The drivers of P1 to P4, Q5 and Q6 go beyond the rails while they hold their capacitors, so the highest voltage on a 1.8 V driver against either rail (lv_max_v) exceeds VDD. The own row driver_rail holds it to VDD (lv_rail_ratio at most 1) and is out of reach, as Section 7.1 shows. On the extracted core the row reads 1.031, 1.041 and 1.032 at tt, ss_m40_1v62 and ff_85_1v98 (2.043 V at 1.98 V), in the iout bench of the sign-off run.
- With C1 and C2 at the top of the planned range, one period moves 4.50 pC at ff_85_1v98 run at -40 C on the extracted core, on the plan's 4.5 pC budget for one burst (4.38 pC at 85 C). The pump bench of the whole macro on the extracted core (`signoff sim signoff/alsib.toml pump --corner ff_85_1v98`) read a ripple of 51.3 mV against the 60 mV limit, and the other corners of that bench were not run with these sizes.

### 7.1 Drivers beyond the rails

Each driver of a pump capacitor carries the charge that its capacitor passes while the driver holds its level. The transfer and discharge of N1 and the kickback of N3, N5 and T5 flow through the driver's on device into its rail, so the driver's output leaves that rail by the current times the on-resistance. A driver of finite strength therefore always goes beyond the rail, and the limit of the 1.8 V devices, VDD against either rail, cannot be met by sizing. At ff_85_1v98 the supply is 1.98 V, so every millivolt beyond a rail is over the limit. Three attempts were simulated on scratch copies of the schematic netlist with the iout bench at ff_85_1v98 (VBB held at -1.000 V, window 0.3 to 1 us). They are listed below with the schematic as drawn.

| Attempt | Last stage of P3, P4, Q5, Q6 | Last stage of P1, P2 | lv_max_v (V) | Worst node | pwell_fwd_v (V) |
|---|---|---|---|---|---|
| As drawn | inv_8 | inv_16 + nand2_4 | 2.104 | Q6 at -0.124 V | 0.497 |
| 1 | inv_16 | inv_16 + nand2_4 | 2.036 | Q6 at -0.056 V | 0.493 |
| 2 | 2 x inv_16 | inv_16 + nand2_4 | 2.007 | P2 at 2.007 V | 0.493 |
| 3 | 4 x inv_16 | 4 x inv_16 + nand2_4 | 1.996 | P2 at 1.996 V | 0.514 |

The excess falls roughly as the drive grows, as the on-resistance does, and is still 16 mV at eight times the drive of P3 to Q6. The third attempt also lifts the p-well forward bias over its 0.5 V limit, because the faster fall of P1 pulls N1 and PW1 harder (Section 5.2). The drawing is therefore kept, and each attempt is kept as a short record (Driver rail, attempts 1 to 3). The runs were `signoff sim` of a scratch configuration with the iout deck and the edited netlists, which the project does not keep. Their figures are from the schematic only. On the extracted core the drawn pump reads 2.043 V at ff_85_1v98 (`signoff sim signoff/alsib.toml iout --corner ff_85_1v98`, Section 8.4).

## 8. Layout

The pump is drawn by layout/alsib_pump.tcl, a Magic script that places the kit's g5v0d10v5 and MIM generators and the hd standard cells and wires them on channels of its own. `make layout` writes build/layout/alsib_pump.gds, and `signoff run signoff/pump.toml` judges it: zero DRC errors in KLayout and in Magic, an LVS match of 296 devices and the 4 ports, and the output current of the extracted netlist. The cell measures 277.67 x 94.53 um, 26,248 um2.

### 8.1 Floorplan

The devices and standard cells stand in one row. A channel of metal 3 tracks runs below the row and another above it, and the MIM capacitors stand in a row above the upper channel. Sources, drains, bodies and cell pins reach the lower channel on metal 2, gates reach the upper one on metal 2, and the MIM plates come down to it on metal 4. A net with pins in both channels crosses the row on a metal 4 bridge, placed at the pin that lengthens its tracks least, and at the pin in the lower channel when two places tie. The groups of the row are listed below from left to right.

| Group | Contents |
|---|---|
| Logic | Delay line, the six phase gates, the drivers of P1 to P4 |
| PW1 well | MW1B, MW1A, MN1, MW1C, MW1D |
| Left of the centre | MP1, the driver of Q6, ML6, MH6, MB6, MP3 |
| VBB well | MN4, MN3 |
| Right of the centre | MP4, MB5, MH5, ML5, the driver of Q5, MP2 |
| PW2 well | MW2D, MW2C, MN2, MW2A, MW2B |

The MIM row is mirrored about the centre of MN4 and MN3, with C1, CPW1, C3, C6 and CB6 to the left and CB5, C5, C4, CPW2 and C2 to the right, so that each half of the doubler stands under its boost capacitor and the gate capacitor it drives. The delay line and the phase gates share one group with the main drivers, so that only driver outputs and the gate outputs X5 and X6 cross the row. MP1 and MP2 stand inward of their wells, next to MP3 and MP4. This keeps N3 and N4 short at the cost of a few um on N1 and N2, because C3 to C6 are a ninth to a fifth of C1 and C2 and a fF on N3 to N6 takes that much more of their swing.

Each of the three wells is one p-well in deep n-well, closed by an n-well ring on VDD. Every g5v0d10v5 device has a guard ring of its own, which also taps its body, so each transfer p-well is tapped by the rings of its five switches. VDD, VSS, GCLK and VBB are labelled on their metal 3 tracks in the top cell.

### 8.2 Matching

C1 and C2 are one generated cell placed at mirrored positions, and so are C3 and C4, C5 and C6, CPW1 and CPW2, and CB5 and CB6. MN1 and MN2, MP1 and MP2 and each pair of well switches are one generated cell for both devices, and the two transfer wells are drawn in mirrored order. The routing is not mirrored, because P2 and P4 cross the row from the logic group.

### 8.3 Extraction

Magic extracts the flattened layout with capacitance only (parasitics "c") and finds 1625 fF of wiring capacitance. It gives the p-well over deep n-well as an area capacitor of 120 aF/um2. With the wiring that makes 66.0 fF from PW1 and 64.5 fF from PW2 to VDD and 17.7 fF from VBB to VDD, so the schematic no longer holds estimated well or wire capacitors. The wiring capacitance of the pumped nodes is listed below, from the netlist of `signoff run signoff/pump.toml`. Capacitance to the other plate of a node's own capacitor adds to that capacitor and costs no swing.

| Node | Total (fF) | To the other plate (fF) | To VSS (fF) | Largest other part (fF) |
|---|---|---|---|---|
| N1 | 177.3 | 102.2 | 15.2 | 40.7 to PW1 |
| N2 | 174.1 | 102.6 | 13.8 | 40.9 to PW2 |
| N3 | 34.6 | 12.1 | 9.7 | 3.7 to N6 |
| N4 | 35.4 | 11.7 | 10.9 | 3.4 to N5 |
| N5 | 45.3 | 21.1 | 9.3 | 5.0 to VBB |
| N6 | 49.9 | 21.6 | 10.6 | 5.9 to VBB |
| T5 | 99.9 | 69.1 | 14.0 | 2.5 to P5 |
| T6 | 100.5 | 70.2 | 15.6 | 4.0 to P6 |
| PW1 | 144.7 | 40.7 | 1.6 | 66.0 to VDD, 33.8 to VBB |
| PW2 | 141.3 | 40.9 | 1.1 | 64.5 to VDD, 32.2 to VBB |

### 8.4 Output current

The output current of the iout bench on the extracted core and on the schematic is listed below, with the sizes of Section 4. The extracted figures come from `signoff sim signoff/alsib.toml iout --corner tt,ss_m40_1v62,ff_85_1v98 --at temp=-40,85`, and its ss figures equal those of `signoff run signoff/pump.toml`. The schematic figures come from the same command with `--schematic` at ss_m40_1v62. The row with the earlier sizes (C1 and C2 at 33.2 um, main drivers ending in an inv_16 and an inv_4) is from the sign-off run of that drawing. The first row is from the same command with switch D, where the ss figures agree within 0.03 uA with those of `signoff run signoff/pump.toml` (91.75 and 87.63 uA), and the other rows are without it.

| Figure | ss, -40 C | ss, 85 C | tt, -40 C | tt, 85 C | ff, -40 C | ff, 85 C |
|---|---|---|---|---|---|---|
| iout_ua, extracted core with switch D (uA) | 91.77 | 87.63 | 153.28 | 147.31 | 223.02 | 216.25 |
| iout_ua, extracted core (uA) | 93.35 | 89.56 | 155.01 | 149.66 | 225.12 | 219.09 |
| iout_ua, schematic (uA) | 99.05 | 95.86 | not run | not run | not run | not run |
| iout_ua, extracted core, earlier sizes (uA) | 87.57 | 84.16 | 146.25 | 141.33 | 213.04 | 207.54 |
| Charge of one pump period, extracted core (pC) | 1.87 | 1.79 | 3.10 | 2.99 | 4.50 | 4.38 |
| n56_over_vdd_v, extracted core (V) | 0.135 | 0.121 | 0.325 | 0.318 | 0.499 | 0.498 |
| n56_over_vdd_v, schematic (V) | 0.410 | 0.391 | not run | not run | not run | not run |
| vdev_max_v, extracted core (V) | 4.01 | 4.00 | 4.37 | 4.35 | 4.72 | 4.70 |
| lv_max_v, extracted core (V) | 1.681 | 1.671 | 1.855 | 1.859 | 2.041 | 2.043 |
| edge_ns, extracted core (ns) | 0.44 | 0.38 | 0.30 | 0.28 | 0.25 | 0.25 |
| edge_ns, extracted core, earlier sizes (ns) | 0.51 | 0.43 | 0.34 | 0.32 | 0.29 | 0.29 |

C1 and C2 at 34 um and the stronger pull-up give 5.8 uA at ss_m40_1v62 and -40 C and 5.4 uA at 85 C, which leaves 9.6 uA above the 80 uA limit, 7.6 uA with switch D. The slowest edge is the rise of P2 at ss_m40_1v62 and -40 C, 0.44 ns against the 0.5 ns budget. The extracted core keeps 93% of the schematic's output current at ss_m40_1v62 and 85 C. Its charge of one period at ff_85_1v98 is 4.38 pC, against the plan's budget of at most 4.5 pC for one burst at the fast corner, and the same corner run at -40 C gives 4.50 pC. lv_max_v exceeds 1.98 V at ff (Section 7).

The earlier well switches (30 and 48 um, CPW1 and CPW2 at 5 um) gave 100.17 uA at ss_m40_1v62 and -40 C with the earlier sizes, so the present switches cost 12.6 uA there. On a scratch copy of the extracted netlist at ss_m40_1v62 and 85 C, switch B narrowed back to 48 um gave back 6.5 uA and switch A narrowed back to 30 um 1.4 uA, so the gate of switch B on the main node carries half of the loss, and the rest comes with CPW1, CPW2, the larger wells and their wiring. On the drawing with the earlier switches, scratch copies of the extracted netlist traced the loss against the schematic: with every wiring capacitor removed the core gave the schematic's 103.8 uA, and the capacitance of the delay line nets G0 to G3B was worth about 3 uA of it. The macro's other benches were not run on this drawing for this section.

### 8.5 Faults

Two planted faults check that the sign-off of the drawn pump catches a slip. Both are listed in signoff/pump.toml and were caught in the run above.

| Patch | Slip | Caught by |
|---|---|---|
| layout_mim_plates_swapped | Plates of C5 swapped in the layout script | lvs |
| pump_main_caps_small | C1 and C2 at 24 um in the schematic and the script | spec:iout, 31.5 uA at ss_m40_1v62 and 85 C |
