# Driver rail, attempt 1: inv_16 on P3, P4, Q5 and Q6

The last stages of the drivers of P3, P4, Q5 and Q6 were changed from inv_8 to inv_16 in a scratch copy of the schematic netlist of alsib_pump. The main drivers of P1 and P2 (inv_16 and nand2_4) were left as drawn.

The iout deck (VBB held at -1.000 V, GCLK at 50 MHz) ran at ff_85_1v98 through `signoff sim` with a scratch configuration that pointed the schematic of alsib_pump at the edited netlist, and measured the highest and lowest level of each driver output from 0.3 to 1 us.

| Figure | As drawn | Attempt 1 |
|---|---|---|
| lv_max_v (V) | 2.104 | 2.036 |
| Worst node | Q6 at -0.124 V | Q6 at -0.056 V |
| P3 highest (V) | 2.066 | 2.026 |
| pwell_fwd_v (V) | 0.497 | 0.493 |

The excess beyond the rail fell by about half with twice the drive, and the limit of 1.98 V was still missed. The figures are from the schematic.
