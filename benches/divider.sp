ALSIB divider: current and step response of tap 16
* ----------------------------------------------------------------------------
* divider.sp    Divider current and immediate step of tap 16
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* VBB steps by 45 mV, one burst, in 1 ns at 200 ns.

vdd   VDD     0 {vdd}
vref  VREF    0 {vref}
vss   VSS     0 0
vbb   VBB_SRC 0 pwl 0 -1.02 200n -1.02 201n -1.065
rbb   VBB_SRC VBB 100

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

xdiv VSS VREF VBB T[31] T[30] T[29] T[28] T[27] T[26] T[25] T[24] T[23] T[22] T[21] T[20] T[19] T[18] T[17] T[16] T[15] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] alsib_divider

* selector input load: its level-1 switches, set for code 16 (even taps on)
xsw0  N1_0  VDD T[0]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1  N1_0  VSS T[1]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2  N1_1  VDD T[2]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3  N1_1  VSS T[3]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4  N1_2  VDD T[4]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw5  N1_2  VSS T[5]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6  N1_3  VDD T[6]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw7  N1_3  VSS T[7]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8  N1_4  VDD T[8]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw9  N1_4  VSS T[9]   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw10 N1_5  VDD T[10]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw11 N1_5  VSS T[11]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw12 N1_6  VDD T[12]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw13 N1_6  VSS T[13]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw14 N1_7  VDD T[14]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw15 N1_7  VSS T[15]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw16 N1_8  VDD T[16]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw17 N1_8  VSS T[17]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw18 N1_9  VDD T[18]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw19 N1_9  VSS T[19]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw20 N1_10 VDD T[20]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw21 N1_10 VSS T[21]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw22 N1_11 VDD T[22]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw23 N1_11 VSS T[23]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw24 N1_12 VDD T[24]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw25 N1_12 VSS T[25]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw26 N1_13 VDD T[26]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw27 N1_13 VSS T[27]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw28 N1_14 VDD T[28]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw29 N1_14 VSS T[29]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw30 N1_15 VDD T[30]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw31 N1_15 VSS T[31]  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The step is read 10 ns after VBB moves, where the comparator first looks
* after a pump transfer, and 300 ns after, where the next trip comes. The
* figure is whichever lies further from 6/11.

.save v(T[16]) v(VBB) i(vref)
.tran 0.2n 510n

.include $ROOT/benches/divider_measure.inc

.end
