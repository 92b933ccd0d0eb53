# Divider settling, attempt 2: body compensation as drawn, narrow selector switches

The compensation capacitors were sized at the kit's 0.106 fF/um2. To lower the capacitance that the taps carry to fixed nodes, every switch of the selector's tree and of its replica tree was made W = 0.42 um in place of 1 um, at the same L = 0.5 um. C2 went to 18 squares, and C3 to an 11.75 um square (0.28 pF), set in a copy of the bench with the forced and held copies alone so that a VBB force leaves no error at tt.

The figures below are from `signoff sim signoff/alsib.toml divider --corner tt,ss_m40_1v62,ff_85_1v98 -j 1`, on the schematic. The errors are T[16] less its held copy 1 us after the step, in mV of tap.

| Figure | tt | ss_m40_1v62 | ff_85_1v98 | Limit |
|---|---|---|---|---|
| Error after the VBB force (mV) | +0.45 | +1.05 | -2.58 | |
| settle_vbb_mv | 0.83 | 1.93 | 4.73 | at most 2 |
| Error after the VREF step (mV) | -13.02 | -13.32 | -12.69 | |
| settle_vref_mv | 23.87 | 24.42 | 23.27 | at most 2 |
| step_ratio | 0.5436 | 0.5445 | 0.4454 | 0.5396 to 0.5505 |

The narrow switches cut the sum of the two errors per volt of step from 19.4 to 11.3 mV of tap at tt, against the design before the change. At ff_85_1v98 they leaked enough that tap 16 of the copy held at -1.02 V sat 2.1 mV above the same copy with W = 1 um switches, and rose by 4.3 mV while VBB stood still after the burst, so step_ratio, a row met before, was lost. The VBB figure at ff_85_1v98 and the VREF figure at every corner were missed.
