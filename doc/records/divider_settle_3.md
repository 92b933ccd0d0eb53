# Divider settling, attempt 3: body compensation as drawn, C3 for the load

The compensation capacitors stayed at the kit's 0.106 fF/um2 and the selector's switches went back to W = 1 um. C2 is 19 squares and C3 a 5.70 um square (68 fF), set in a copy of the bench with the forced and held copies alone so that a VBB force leaves no error at tt. This is the design as committed.

The figures below are from `signoff sim` of the divider bench at the three corners with `-j 1`, on the schematic, through a copy of signoff/alsib.toml that pointed at netlists equal to the committed ones but for their header line. The errors are T[16] less its held copy 1 us after the step, in mV of tap.

| Figure | tt | ss_m40_1v62 | ff_85_1v98 | Limit |
|---|---|---|---|---|
| Error after the VBB force (mV) | -0.01 | +1.28 | -1.49 | |
| settle_vbb_mv | 0.01 | 2.34 | 2.73 | at most 2 |
| Error after the VREF step (mV) | -22.84 | -23.02 | -22.42 | |
| settle_vref_mv | 41.87 | 42.21 | 41.10 | at most 2 |
| step_ratio | 0.5472 | 0.5440 | 0.5490 | 0.5396 to 0.5505 |

The capacitance that C3 cancels is mostly the selector's switches and the estimated wires, which do not follow the MIM corners, so the VBB error spreads by 2.8 mV of tap between ss_m40_1v62 and ff_85_1v98, wider than the 2.2 mV that the row allows from end to end. No size of C3 meets it at all three corners. The VREF error is the same capacitance seen from the other end of the string and cannot be cancelled while the VBB error is, so it is missed by a factor of 20 at every corner. With this design the worst figures are 2.73 mV for settle_vbb_mv (ff_85_1v98) and 42.21 mV for settle_vref_mv (ss_m40_1v62). Attempt 2 reached 24.42 mV for settle_vref_mv, at the cost of the step row at ff_85_1v98.

With the VBB tail cancelled, the VREF tail is no longer offset by it at power-up. The start-up bench at tt (`signoff sim signoff/alsib.toml startup --corner tt --samples 0`, extracted core, code 16) gave a highest VBB of -0.9586 V from 2.5 to 4 us after the ramp, against -0.9824 V before and the row startup_level's -0.975 V.
