ALSIB off-state charge bench
* ----------------------------------------------------------------------------
* iout_offstate.sp    Charge through pump switches that should be off
* ----------------------------------------------------------------------------
* Also the template of the command bench in iout_offstate.py, which puts the
* devices that it finds in any netlist in place of the schematic's four.

* supply
vsup vdd 0 {vdd}

* VBB pulled from 0 V to -1.000 V over 200 ns, then held
vbb vbb 0 pwl(0 0 200n -1.0)

* gated clock as the regulation logic drives it
vclk    clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk    clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
xicg    clk vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
cw_gclk gclk 0 15f

* pump
xpump vdd 0 gclk vbb alsib_pump

* pump nodes start discharged, as at power-up
.ic v(xpump.n1)=0 v(xpump.n2)=0 v(xpump.n3)=0 v(xpump.n4)=0 v(xpump.n5)=0 v(xpump.n6)=0
+ v(xpump.pw1)=0 v(xpump.pw2)=0

.tran 0.05n 1u

.save i(vbb) v(vdd) v(vbb) v(xpump.n1) v(xpump.n2)
+ v(xpump.p3) v(xpump.p4) v(xpump.p5) v(xpump.p6)
+ @m.xpump.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xpump.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xpump.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xpump.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
run

let id_mn1 = @m.xpump.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_mn2 = @m.xpump.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_mp1 = @m.xpump.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_mp2 = @m.xpump.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.include $ROOT/benches/offstate_measure.inc

* Without the quit, batch mode runs the transient a second time.
quit
.endc

.end
