# Driver rail, attempt 3: four inv_16 on every driver

Four inv_16 in parallel ended each driver of P3, P4, Q5 and Q6, and three more inv_16 were added beside the inv_16 and nand2_4 of P1 and P2, in a scratch copy of the schematic netlist of alsib_pump.

The run was the iout deck at ff_85_1v98, as in attempt 1, with the driver outputs measured from 0.3 to 1 us.

| Figure | As drawn | Attempt 3 |
|---|---|---|
| lv_max_v (V) | 2.104 | 1.996 |
| Highest from 0.3 to 1 us (V) | 2.104 | 1.996, at P2 |
| Q6 lowest (V) | -0.124 | -0.006 |
| pwell_fwd_v (V) | 0.497 | 0.514 |

At eight times the drive of P3 to Q6 the outputs still leave the rails by 6 to 16 mV, and the faster fall of P1 lifts the transfer p-well over its limit of 0.5 V. Each driver carries the charge that its capacitor passes while it holds its level, so the excess is that current times the on-resistance, and no finite driver removes it. The drawing was kept. The figures are from the schematic.
