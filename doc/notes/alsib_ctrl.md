# alsib_ctrl: regulation logic

## 1. Design

alsib_ctrl turns each decision of the comparator into exactly one pump period. Five sky130_fd_sc_hd cells do this. A clkinv_2 makes CLK_N. A dfxtp_1 registers EN on the rising edge of CLK, and an and2_1 combines the registered enable with DEC. A dlclkp_2 clocked by CLK_N holds that gate while CLK_N is high, so GCLK is high from 10 to 20 ns of a period in which DEC was set at the rising edge. A dfxtp_2 clocked by CLK_N registers DEC as CMP for the trim search.

The cells are listed below with the reason for each drive strength.

| Instance | Cell | Clock | Reason |
|---|---|---|---|
| x1 | clkinv_2 | | Drives the clock pins of x4 and x5 |
| x2 | dfxtp_1 | CLK rising | One and2 input |
| x3 | and2_1 | | One latch input |
| x4 | dlclkp_2 | CLK_N | GCLK wire and the pump's input inverter |
| x5 | dfxtp_2 | CLK_N | CMP leaves the macro |

## 2. Timing

The comparator's SR latch holds DEC about 1 to 2 ns after the rising edge of CLK (1.74 ns at ss_m40_1v62 for a 1 mV input). The latch of x4 is open while CLK_N is low, from 0 to 10 ns, so DEC has at least 8 ns of setup there. EN reaches the gate only through x2, so it changes only while the latch is open and cannot cut a GCLK pulse short.

## 3. Results

In the pump bench at tt, ss_m40_1v62 and ff_85_1v98 every burst in regulation is one pump period long (burst_periods = 1, from the schematic; runs listed in the README). No design failure was met in this block.
