# alsib_comp: comparator

## 1. Design

alsib_comp is a StrongARM latch with a PMOS input pair, since its inputs sit near 0 V. An hd clkinv_2 makes CLK_B from CLK, so the PMOS tail turns on at the rising edge of CLK and the decision is ready within the first half of the period, while the clock gate's latch in alsib_ctrl is still open. While CLK is low, four NMOS switches hold the input pair's drains (P, Q) and the latch outputs (XP, XN) at VSS.

When the tail turns on, the input pair charges P and Q, the cross-coupled PMOS pass that charge on to XP and XN, and the NMOS latch regenerates once they pass its threshold. XN rises when INP is above INN. An hd inv_1 on each output feeds a NAND SR latch (two hd nand2_1), which sets DEC when XN rises, clears it when XP rises, and holds it through the reset. DEC = 1 means that the tap lies above its replica, so VBB is above the trip level and the next period pumps.

## 2. Ports

The ports are listed below in the order of the symbol.

| Port | Direction | Function |
|---|---|---|
| VDD | inout | 1.8 V supply |
| VSS | inout | Ground |
| CLK | in | 50 MHz clock, evaluation at the rising edge |
| INP | in | SENSE, the selected tap |
| INN | in | SENSE_REF, the replica tap |
| DEC | out | 1 when INP was above INN at the last rising edge of CLK |

## 3. Devices

The devices are listed below.

| Device | Function | Type | W / L (um) | Reason |
|---|---|---|---|---|
| M1 | Tail | pfet_01v8 | 4 / 0.15 | Decides 1 mV in 1.74 ns at ss_m40_1v62 |
| M2, M3 | Input pair | pfet_01v8 | 6 / 0.5 | 3 um2 each for an offset sigma of about 6.5 mV; separate instances |
| M4, M5 | Cross-coupled PMOS | pfet_01v8 | 2 / 0.15 | |
| M6, M7 | NMOS latch | nfet_01v8 | 1 / 0.3 | Long, to trim its share of the offset |
| M8 to M11 | Reset of P, XP, XN, Q | nfet_01v8 | 1 / 0.3 | Small release skew between the two sides |
| x1 | Clock inverter | hd clkinv_2 | | |
| x2, x3 | Output inverters | hd inv_1 | | Equal loads on XP and XN |
| x4, x5 | SR latch | hd nand2_1 | | |

## 4. Offset bench

benches/offset.sp holds divider, selector, comparator and alsib_ctrl wired as in the macro top, with its estimated wire loads. CLK comes from a 50 MHz source with 100 ps edges through an hd clkbuf_1, and each TRIM pin from a source set by the parameter trim (16 by default) through an hd buf_1. EN is held low through 1 kOhm. VBB is ramped upwards through 1 kOhm over 1.5 us, across +/-75 mV about the expected trip level of the code, -1.2 V x g / (1 - g) with g = 1/2.2 + (trim - 16)/512.

The bench finds the first rise of CMP after 100 ns. CMP is DEC registered at the falling edge of CLK, so the evaluation that first asked to pump is the last rising edge of CLK before it. The bench prints level_mv, VBB at that edge, and offset_mv, that level less the expected level of the code, which it reads back from the TRIM sources. The ramp moves VBB by 2 mV per period, so a level is late by 0 to 2 mV (1 mV on average).

The latch resolves a few mV in a few hundred ps, so the bench runs with reltol = 1e-4 (Section 6). One run took 54.8 s of CPU (tt, code 16, ngspice run directly on the deck that signoff wrote), so the 30 samples of the untrimmed_sigma row take about 28 CPU-minutes.

## 5. Results

All figures in this section are from the schematic.

The untrimmed level with mismatch is listed below, from `signoff sim signoff/alsib.toml offset --corner tt --samples 30 -j 2 --out build/signoff/sense_mc`. It holds the mismatch of divider, selector and comparator.

| Figure | Value | Limit |
|---|---|---|
| Sigma of level_mv, 30 samples at tt | 10.92 mV | at most 33.33 mV |
| Lowest and highest level_mv | -1019.0 and -979.0 mV | |

The sigma at the tap is 0.545 x 10.92 = 5.95 mV. In 20 runs of the comparator alone with mismatch (inputs driven through 15 kOhm, seeds 1 to 20, several of which gave the same draw), the offset had a sigma of 6.5 mV. The input pair dominates it. An input pair four times larger halved the offset of the same samples.

The level at code 16 without mismatch is listed below, from `signoff sim signoff/alsib.toml offset --corner tt,ss_m40_1v62,ff_85_1v98 --samples 0 --at trim=0,16,31 -j 2 --out build/signoff/sense`.

| Corner | level_mv | offset_mv |
|---|---|---|
| tt | -998.99 | +1.01 |
| ss_m40_1v62 | -998.51 | +1.49 |
| ff_85_1v98 | -999.37 | +0.63 |

The limit is -1025 to -975 mV. The same run gave the offsets at codes 0 and 31 listed in the selector's note.

The recorded run of `make offset-codes CORNER=tt` is listed below. It was run as the target's own command with `-j 2` added, `signoff sim signoff/alsib.toml offset --corner tt --samples 0 --at trim=0,16,31 -j 2 --out build/signoff/offset-codes.tt`, to keep to two simulations at a time. signoff reports the untrimmed_level row as missed at codes 0 and 31, because that row is meant for code 16 alone.

| Code | Expected level | level_mv | offset_mv |
|---|---|---|---|
| 0 | -880.79 mV | -878.03 | +2.76 |
| 16 | -1000.00 mV | -998.99 | +1.01 |
| 31 | -1124.86 mV | -1122.00 | +2.91 |

The decision time and current below are from ngspice runs of the comparator alone on scratch decks that are not kept in the project, so no committed run repeats them, with the inputs through 15 kOhm and 20 fF, CLK through an hd clkbuf_1 and DEC loaded by alsib_ctrl and 5 fF. The input flips between +1 mV and -1 mV every period. The decision time runs from the rising edge of CLK at the comparator to DEC at VDD/2.

| Corner | Decision time | Supply current |
|---|---|---|
| tt | 0.81 ns | 7.1 uA (12.8 uW) |
| ss_m40_1v62 | 1.74 ns | 5.5 uA |
| ff_85_1v98 | 0.53 ns | 9.3 uA |

The limit is 2 ns at ss_m40_1v62. At 5 mV of input, ss_m40_1v62 gave 1.40 ns.

## 6. Failures met

Simulator tolerance. The first offset runs without mismatch gave -17.3 mV at ff_85_1v98 against -0.9 mV at tt, and -31 mV at ff with 27 C. Feeding the comparator from ideal sources through 15 kOhm, in the same deck, still gave -29 mV, while the same deck at reltol = 1e-4 or with 50 ps steps gave +0.9 mV. With ngspice's default reltol of 1e-3 on nodes that swing 2 V, the latch's first few mV are lost in the integration error. The bench now sets reltol = 1e-4, whose result agreed with reltol = 1e-5 and with 20 ps steps to 0.01 mV.

Kickback cancelling devices. While the replica still matched the middle code only, a PMOS of 7 / 0.5 on each input, with source and drain on CLK_B, was tried to take back the charge that the input pair throws onto the inputs. At tt it brought codes 0 and 31 from +23 mV to +1.3 and +1.5 mV, but ss_m40_1v62 gave +38 and +40 mV and ff_85_1v98 gave -23 and -25 mV, because the swing of CLK_B does not track that of the tail over the corners. The devices were removed, and the selector's replica was made a full copy of the path instead.

Offset sigma near the target. With input devices of 4 / 0.5 (2 um2), the comparator alone (scratch deck, not kept) gave an offset sigma of 7.8 mV over 20 seeds, too close to the 8 mV of the budget. The input pair was made 6 / 0.5, which gave 6.5 mV and a decision time of 1.74 ns at ss_m40_1v62.
