# alsib_pump

## 1. Design

The pump is the cross-coupled hybrid pumping circuit with an auxiliary pump of "High Speed Back-Bias Voltage (VBB) Generator with Improved Pumping Current" (Section 3, Figure 5, Table 4), driven by six phases made from GCLK. Two main capacitors C1 and C2 move the charge. The transfer NMOS MN1 and MN2 connect N1 and N2 to VBB, and the discharge PMOS MP1 and MP2 connect them to VSS. Each of these four switches has a gate node of its own, pumped by a capacitor of its own, so that every switch can be turned on and off in the right order.

- N3 and N4 drive the gates of MP1 and MP2. Their high level is held at VBB by the cross-coupled PMOS MP3 and MP4 (the auxiliary pump), so they swing between VBB and about VBB - 0.93 VDD. MP1 then sees about -2.5 V on its gate at the slow corner and discharges N1 to within 10 mV of VSS. A gate at -VDD would barely do so, because the threshold of the g5v0d10v5 PMOS is 1.51 V at ss and -40 C with its n-well 1.62 V above its source.
- N5 and N6 drive the gates of MN2 and MN1. Their low level is held at VBB by the cross-coupled NMOS MN3 and MN4 in a p-well on VBB, so they swing between VBB and about VBB + 0.93 VDD. A transfer NMOS then has no gate drive while it should be off, and about 0.93 VDD while it transfers.
- Each transfer NMOS sits in a p-well of its own in deep n-well on VDD. Switch A (gate on VBB) and switch B (gate on the main node) form the cross-coupled pair that gives the well the lower of the main node and VBB. Switch C (gate on the transfer gate node) ties the well to the main node while the transfer NMOS is on, which removes the body effect during the transfer and keeps the well defined while the pump rests. A 50 fF MIM capacitor from each well to its main node makes the well follow the fast fall of the main node before switch A turns on.

The reference gives the boost of N5 and N6 to the four PMOS MP5 to MP8. They are replaced here by the NMOS pair MN3 and MN4. The low level of N5 and N6 must follow VBB within about 0.3 V, and a PMOS can hold a node near VBB only with its gate about 1.5 V below VBB, while the same gate must sit within about 1.3 V of the high level of N5 in the other phase. That is a swing of two supplies, which no node driven by one supply has, so a PMOS anchor either leaks in one phase or does not conduct in the other. The core therefore holds 4 PMOS (MP1 to MP4), 10 NMOS (MN1 to MN4 and six well switches) and 8 MIM capacitors.

The deep n-well junction of each p-well is an estimated capacitor to VDD (45 fF for the 160 um2 of each transfer well, 9 fF for the VBB well of MN3 and MN4). The kit's diode_pw2dn model was tried first and is not used, because it does not conserve charge in an ngspice transient (Section 6).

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
| C1, C2 | cap_mim_m3_1 | 33.2 x 33.2 um, 2.23 pF | N1-P1, N2-P2 | 4.33 pC a period at ff, 97.5 to 101.4 uA at ss |
| C3, C4 | cap_mim_m3_1 | 14 x 14 um, 0.40 pF | N3-P3, N4-P4 | 0.93 of VDD on N3 against the gate of MP1 |
| C5, C6 | cap_mim_m3_1 | 12 x 12 um, 0.30 pF | N5-P5, N6-P6 | 0.93 of VDD on N6 against the gate of MN1 |
| CPW1, CPW2 | cap_mim_m3_1 | 5 x 5 um, 50 fF | PW1-N1, PW2-N2 | Well follows the fall of N1 |
| MN1, MN2 | nfet_g5v0d10v5 | 10/0.5, nf 2 | N1-VBB gate N6, N2-VBB gate N5 | N1 within 1 mV of VBB at the end of a transfer at ss |
| MP1, MP2 | pfet_g5v0d10v5 | 16/0.5, nf 2 | N1-VSS gate N3, N2-VSS gate N4 | N1 from +0.5 V to 10 mV in 7.5 ns at ss |
| MP3, MP4 | pfet_g5v0d10v5 | 2/0.5 | N3-VBB gate N4, N4-VBB gate N3 | Only the drift of N3 and N4 |
| MN3, MN4 | nfet_g5v0d10v5 | 1/0.5 | N5-VBB gate N6, N6-VBB gate N5 | Only the drift of N5 and N6 |
| MW1A, MW2A | nfet_g5v0d10v5 | 30/0.5, nf 4 | PW1-N1, PW2-N2, gate VBB | Well follows a main node below VBB |
| MW1B, MW2B | nfet_g5v0d10v5 | 48/0.5, nf 4 | PW1-VBB gate N1, PW2-VBB gate N2 | Well back on VBB within the rise of the main node |
| MW1C, MW2C | nfet_g5v0d10v5 | 1/0.5 | PW1-N1 gate N6, PW2-N2 gate N5 | Well tied while the transfer NMOS is on |

The main drivers end in an inverter of 12.6/0.15 NMOS and 12.6/0.15 PMOS (nf 2). It carries the pumped charge, with a bump of 0.13 V on P1 as a transfer starts and a droop of 0.17 V as a discharge starts at ss, and makes P1 and P2 fall in 0.13 ns and rise in 0.34 ns. The rise is kept slower than the fall on purpose, so that switch B can hold the well while the main node rises. The auxiliary drivers end in 5/10 um inverters, and all 82 logic and driver devices are 1.8 V devices between VDD and VSS. Estimated wire loads are 40 fF on P1 and P2 (bottom plate and route) and 20 fF on N1 and N2.

## 5. Results

Every figure below is from the schematic. The iout bench holds VBB at -1.000 V after a 200 ns ramp from 0 V and clocks GCLK at 50 MHz through a clkbuf_1 and a dlclkp_2. Its figures come from `signoff sim signoff/alsib.toml iout --corner ss_m40_1v62 --out build/signoff/pump` and, for the other corners, from the same command with `--corner tt --at temp=27` and with `--corner ff_85_1v98 --at temp=85`. They are listed below.

| Figure | ss, -40 C | ss, 85 C | tt, 27 C | ff, 85 C | Limit or budget |
|---|---|---|---|---|---|
| iout_ua (uA) | 101.35 | 97.54 | 154.42 | 216.72 | at least 80, budget 100 to 104 less off-state |
| Charge of one pump period (pC) | 2.03 | 1.95 | 3.09 | 4.33 | budget 4.5 at ff |
| eta, from 2 C f (eta VDD - 1) | 0.935 | 0.923 | 0.941 | 0.944 | budget about 0.93 |
| offstate_pct (%) | 0.000002 | 0.038 | 0.0015 | 0.056 | at most 5 |
| offq_mp1_pc, offq_mp2_pc (pC in 0.5 us) | 0.0000005 | 0.0092 | 0.0006 | 0.030 | |
| offq_mn1_pc, offq_mn2_pc (pC in 0.5 us) | 0.000000003 | 0.000018 | 0.0000016 | 0.000094 | |
| vdev_max_v (V) | 4.18 | 4.15 | 4.53 | 4.87 | at most 5.5 |
| pwell_fwd_v (V), bench step 0.05 ns | 0.446 | 0.449 | 0.422 | 0.431 | at most 0.5 |
| Slowest edge of P1 and P2 (ns) | 0.34 | 0.33 | 0.27 | 0.25 | under 0.5 at ss |

The capacitance in eta is that of the corner (1.97 pF at cap low, 2.22 pF nominal, 2.49 pF at cap high). The off-state charge counts only the charge that flows the losing way through a switch while its phase has it off: into VBB for MN1 and MN2, and from VSS into a main node below VSS for MP1 and MP2. MP1 does conduct while N3 is still at VBB just after N1 has risen, but that charge goes the intended way and is not counted. A 1 us run of the bench takes 22 s of CPU at a step of 0.05 ns and 13 s at 0.1 ns, which gives the same output current.

### 5.1 Transfer gate drive

The doubler drives the high level of N5 and N6 above VDD. The iout bench prints n56_over_vdd_v, the lower of the highest levels of N5 and N6 over the last 25 periods, less VDD, so that a row can hold it above 0 V. The figures below are from the schematic, made by `signoff sim signoff/alsib.toml iout --corner tt,ss_m40_1v62,ff_85_1v98`, which runs each corner at -40 and 85 C.

| Corner | tt | ss_m40_1v62 | ff_85_1v98 |
|---|---|---|---|
| n56_over_vdd_v at -40 C (V) | 0.370 | 0.202 | 0.544 |
| n56_over_vdd_v at 85 C (V) | 0.370 | 0.186 | 0.538 |
| iout_ua at -40 C (uA) | 158.6 | 103.8 | 223.4 |
| iout_ua at 85 C (uA) | 155.6 | 101.2 | 220.1 |

### 5.2 Transfer p-well forward bias

The forward bias of a transfer p-well peaks within the first edges of a pump-down from 0 V. A step of 0.05 ns reads that peak up to 67 mV low, so the pwell bench runs only the first 300 ns of a pump-down of the pump alone (100 pF and 20 uA on VBB, GCLK never gated) at a 10 ps step and prints pwell_fwd_v, the highest of PW1 and PW2 above their main node or VBB. The figures below come from the pwell bench run by `signoff sim` at each corner, on the schematic and on the extracted core of the drawn layout, with the CPU time of each run.

| Corner | tt | ss_m40_1v62 | ff_85_1v98 | ss_m40_1v98_rc_high |
|---|---|---|---|---|
| pwell_fwd_v, schematic (V) | 0.589 | 0.565 | 0.595 | 0.645 |
| pwell_fwd_v, extracted core (V) | 0.491 | 0.496 | 0.476 | 0.514 |
| CPU time, schematic (s) | 40.5 | 38.8 | 33.6 | 41.9 |
| CPU time, extracted core (s) | 43.1 | 45.0 | 38.0 | 52.4 |

The last column is the open-loop crossing of Section 5.3, run from the crossings configuration. The schematic exceeds the 0.5 V limit because its estimated well and wire capacitors are gone (Section 6). On the extracted core the margin is 4 mV at ss_m40_1v62, and the crossing misses the limit by 14 mV. There the two peaks are nearly equal: PW1 0.514 V above N1 at the first fall of N1 (7.2 ns) and PW2 0.512 V above VBB at the first rise of N2 (7.7 ns).

### 5.3 Pump-down and open loop

The pump-down check (benches/pump_alone.sp) runs the pump alone from VBB at 0 V into 100 pF and 20 uA with GCLK never gated. Its only row is the open-loop crossing below. The figures below are from the schematic, made by `make pump_alone CORNER=...`, which runs `signoff sim signoff/alsib.toml pump_alone`.

| Figure | ss, -40 C | tt, 27 C | ff, 85 C |
|---|---|---|---|
| pumpdown_us, GCLK start to VBB at -0.900 V | 0.533 | 0.373 | 0.282 |
| vdev_reg_v, until VBB first reaches -1.000 V (V) | 4.08 | 4.41 | 4.80 |
| vdev_max_v over 1.5 us (V) | 4.40 | 4.87 | 5.28 |
| VBB at 1 us (V) | -1.208 | -1.404 | -1.467 |

With the loop open (a decision stuck at "pump"), VBB is pumped deepest at slow and cold transistors, 1.98 V and high capacitance. The pump-down bench then runs for 4 us at that crossing (ss_m40_1v98_rc_high of the crossings configuration) by `make crossings`, which runs `signoff sim benches/crossings.toml pump_alone --corner ss_m40_1v98_rc_high --at t_stop=4u`. VBB has settled by 2 us (-1.6554 V at 2 us and -1.6555 V at 3 and 4 us, schematic). The extracted column comes from the same bench and corner on a copy of that configuration that gives alsib_pump its layout. The figures are listed below.

| Figure | Schematic | Extracted core | Limit |
|---|---|---|---|
| vdev_max_v (V) | 5.464 | 5.296 | at most 5.5 |
| VBB at 4 us (V) | -1.6555 | -1.6445 | |
| pwell_fwd_v at 0.05 ns (V) | 0.639 | 0.489 | at most 0.5 at 10 ps |
| lv_max_v (V) | 2.086 | 2.033 | 1.98 |
| n56_fwd_v (V) | 0.394 | 0.204 | |
| CPU time (s) | 156 | 177 | |

The highest stress is N3 at -3.484 V against the n-well of MP1 on VDD, at the end of the run on the schematic. The 11 um C3 and C4 hold it 36 mV under the limit on the schematic and 204 mV under it on the extracted core.

### 5.4 Off-state charge

The off-state bench (benches/iout_offstate.py) is a command bench, so that it also runs on the extracted core, whose devices are renumbered. It reads the netlist of the run, finds the devices of MN1, MN2, MP1 and MP2 in alsib_pump by their nets (every finger, also inside subcells and on the pieces of an RC-extracted net), and sums their currents in a copy of the iout stimulus (benches/iout_offstate.sp). It stops with an error when a switch is not found, ngspice fails or a figure is missing. The figures below come from that bench at ss_m40_1v62, where the row applies.

| Figure | Schematic, -40 C | Schematic, 85 C | Extracted, -40 C | Extracted, 85 C | Limit |
|---|---|---|---|---|---|
| offstate_pct (%) | 0.0000022 | 0.0348 | 0.0000001 | 0.0457 | at most 5 |

On the extracted core each of the four switches is found as two fingers.

### 5.5 Discharge at the end of a phase

At ss_m40_1v62 and -40 C, in the period that starts at 905 ns, N1 is 7 mV above VSS at the rise of GCLK and 35 mV when the current of MP1 falls under 1 uA, 0.53 ns later. The rise comes from the edge of N3, which couples through the gate of MP1 as it turns off. MP1 conducts for 8.5 ns of each period. Even the 35 mV would cost 2 x 1.97 pF x 35 mV x 50 MHz, about 6.9 uA, and the output current is 103.8 uA against a limit of 80 uA, so the discharge phase and the gate of MP1 are kept. These figures were read on a scratch copy of the iout deck with N3, P3 and the current of MP1 saved, which is not kept in the project.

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

### 5.7 Resting

The resting figures below come from a scratch deck that is not kept in the project. With GCLK held low after pumping, the pump rests with MP1 on, MN2 on and every other switch off. At ff_85_1v98 with VBB held at -1.000 V, 0.11 uA flows into VBB and 2.9 uA from VDD (driver leakage and the two standard cells of the bench). At ss_m40_1v62 both are under 1 uA. The current into VBB is subthreshold conduction of MP2, whose gate rests at VBB, and it grows to 4 uA with VBB at -1.2 V.

## 6. Problems met

- The cross-coupled well switches leave the well floating while the main node is within a threshold of VBB. At the first fall of N1 after a start from 0 V the well lagged N1 by 0.8 V, and with VBB at -1.000 V by 0.5 V at ss. The A and B switches were widened to 30 and 48 um and the 50 fF capacitor to N1 was added, which brought the peak to 0.48 V. More capacitance pushes the well above VBB when N1 rises at ff, so 50 fF is a balance between the fall at ss and the rise at ff.
- While the pump rested, the well of the conducting transfer NMOS floated, because its main node sat on VBB and both cross-coupled switches were off. In early runs it settled anywhere from -1.87 V to -0.68 V depending on the integration settings. Switch C ties the well to the main node whenever the transfer gate is high.
- The kit's diode_pw2dn model, driven periodically in reverse bias, passed a net charge of 2.9 pC in 10 cycles at a 0.05 ns step and 0.04 pC at 0.02 ns, where a junction passes none. With it in place, the output current moved between 90 and 128 uA as the time step changed. With the junction as a capacitor the output current agrees within 0.1% between steps of 0.05 and 0.0125 ns.
- Started from its DC operating point, the pump's floating nodes came up at arbitrary levels (a p-well at +0.72 V with VBB at 0 V) and a run stopped on a time step too small. The benches start the pump nodes at 0 V, as at power-up.
- With the estimated capacitors CDW1 to CDW3 (deep n-well junctions) and CL1 to CL4 (wire loads) taken out of the schematic, the p-well forward bias of the pwell bench rose from 0.472 to 0.589 V at tt. Its peak moved to PW2 above VBB at the first rise of N2 (6.2 ns) and PW1 above VBB at the first rise of N1 (16.2 ns), because CPW1 and CPW2 now lift the well with no capacitance to VDD to divide the step. The 0.472 V is from a scratch copy of the bench's run with the seven capacitors put back. The extracted core carries the junction and wire capacitance of the drawing and reads 0.476 to 0.496 V, so the row is judged there and the schematic no longer stands for it.

## 7. Open items

- The boost of N5 and N6 by the NMOS pair MN3 and MN4, in place of MP5 to MP8 of the reference, changes the core of the plan and has not had a design review of its own.
- Layout is not drawn, so the well areas, the deep n-well capacitance and the wire loads are estimates.
- The p-well forward bias misses the 0.5 V limit on the extracted core at the open-loop crossing (0.514 V), its margin is 4 mV at ss_m40_1v62 (0.496 V), and the schematic exceeds the limit at every corner (Section 6). Edits of the device sizes in a scratch copy of the extracted netlist at the crossing, without the wiring of larger devices, gave the figures below. The fall of N1 wants a larger CPW and stronger A switches, the rise of N2 a smaller CPW and stronger B switches, so only wider A and B switches help both.

| A and B switches | CPW1, CPW2 | pwell_fwd_v (V) |
|---|---|---|
| 30 and 48 um | 5 x 5 um | 0.514 |
| 30 and 48 um | 4 x 4 um | 0.549 |
| 45 and 48 um | 5 x 5 um | 0.508 |
| 45 and 72 um | 5 x 5 um | 0.496 |
| 45 and 72 um | 4.5 x 4.5 um | 0.490 |
| 60 and 96 um | 5 x 5 um | 0.487 |
- The drivers of P1 to P4, Q5 and Q6 are pushed up to 0.1 V beyond the rails when their capacitors kick back, so lv_max_v reaches 2.03 to 2.09 V at a 1.98 V supply (2.068 V in the iout bench at ff_85_1v98, 2.086 V in the open-loop crossing), above the 1.98 V limit of the 1.8 V devices. No row holds lv_max_v yet, and the drivers are unchanged.
