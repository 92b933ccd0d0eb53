# Driver rail, attempt 2: two inv_16 on P3, P4, Q5 and Q6

Two inv_16 in parallel replaced the inv_8 at the end of the drivers of P3, P4, Q5 and Q6, in a scratch copy of the schematic netlist of alsib_pump. The main drivers of P1 and P2 were left as drawn.

The run was the iout deck at ff_85_1v98, as in attempt 1, with the driver outputs measured from 0.3 to 1 us.

| Figure | As drawn | Attempt 2 |
|---|---|---|
| lv_max_v (V) | 2.104 | 2.016 |
| Highest from 0.3 to 1 us (V) | 2.104 | 2.007, at P2 |
| Q6 lowest (V) | -0.124 | -0.019 |
| pwell_fwd_v (V) | 0.497 | 0.493 |

With P3 to Q6 four times stronger, the main driver of P2 became the worst node, and the limit of 1.98 V was still missed. The figures are from the schematic.
