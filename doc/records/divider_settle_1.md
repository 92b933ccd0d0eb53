# Divider settling, attempt 1: body compensation at twice the body capacitance

Each node between two long units of the divider got a MIM to VBB that carries the charge its body capacitance takes from a VBB step, sized at twice the kit's 0.106 fF/um2, and a 7.90 um square (C3, 0.13 pF) was added from VBB to T[16] beside the 19 squares of C2. The replica string in alsib_tapsel got the same capacitors to VSS. The selector's switches stayed at W = 1 um.

The sizes came from runs of copies of the divider bench made directly in ngspice without the project's .spiceinit. There ngspice drops the kit's m = 0.5 on the two end capacitors of each res_high_po, so the body reads 0.212 fF/um2, and the droop of the step between 10 ns and 300 ns vanished only at twice the body. Under the project's .spiceinit (ngbehavior=hsa), which every sign-off run uses, the body is 0.106 fF/um2 as drawn.

The figures below are from `signoff sim signoff/alsib.toml divider --corner tt,ss_m40_1v62,ff_85_1v98 -j 2`, on the schematic. The read before the burst then fell in the half period where the comparator evaluates, so the step figures are not comparable with the later runs and are left out.

| Figure | tt | ss_m40_1v62 | ff_85_1v98 | Limit |
|---|---|---|---|---|
| T[16] less the held copy, 1 us after the VBB force (mV) | -7.13 | -5.37 | -8.90 | |
| settle_vbb_mv | 13.08 | 9.85 | 16.32 | at most 2 |
| settle_vref_mv | 56.75 | 55.96 | 56.77 | at most 2 |

The string was over-compensated by its whole body capacitance, so T[16] overshot a VBB force and the capacitance to fixed nodes was not cancelled for either step. Both rows were missed at every corner.
