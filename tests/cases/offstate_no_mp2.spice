* ----------------------------------------------------------------------------
* offstate_no_mp2.spice    Pump core without MP2
* ----------------------------------------------------------------------------

* MN1 in two pieces, one of them inside a cell of its own
.subckt transfer_half D G S B
X0 S G D B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends

.subckt alsib_pump VDD VSS GCLK VBB
X1 N1__2 N6 VBB PW1 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 w=5 l=0.5
Xhalf N1 N6 VBB PW1 transfer_half
XMN2 N2 N5 VBB PW2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
X3 vss n3 n1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5

* same gates, other channels: well switch C, MN4, MP3, and an NMOS on N3
X6 PW1 N6 N1 PW1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X7 N6 N5 VBB VBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X8 N3 N4 VBB VSS sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X9 N1 N3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends
