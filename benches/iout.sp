ALSIB iout bench
* ----------------------------------------------------------------------------
* iout.sp    Pump output current into a held VBB
* ----------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------
* Device voltage and transfer p-well probes
* ----------------------------------------------------------------------------
* Each probe is a behavioural source on a node of its own, outside the
* circuit; the same lines serve the macro bench with xpump. as xdut.xpump.

bvdev vdev_probe 0 v='max(max(max(max(abs(v(xpump.n6)-v(xpump.n1)), abs(v(xpump.n6)-v(vbb))),
+ max(abs(v(xpump.n6)-v(xpump.pw1)), abs(v(xpump.n5)-v(xpump.n2)))),
+ max(max(abs(v(xpump.n5)-v(vbb)), abs(v(xpump.n5)-v(xpump.pw2))),
+ max(abs(v(vbb)-v(xpump.pw1)), abs(v(vbb)-v(xpump.pw2))))),
+ max(max(max(abs(v(xpump.n1)-v(xpump.pw1)), abs(v(xpump.n2)-v(xpump.pw2))),
+ max(abs(v(xpump.n1)-v(vbb)), abs(v(xpump.n2)-v(vbb)))),
+ max(max(abs(v(xpump.n6)-v(xpump.n5)), abs(v(xpump.n3)-v(xpump.n1))),
+ max(abs(v(xpump.n4)-v(xpump.n2)), abs(v(xpump.n3)-v(xpump.n4))))))'
bvdev2 vdev2_probe 0 v='max(max(max(max(abs(v(xpump.n3)-v(vdd)), abs(v(xpump.n4)-v(vdd))),
+ max(abs(v(xpump.n3)-v(vbb)), abs(v(xpump.n4)-v(vbb)))),
+ max(max(abs(v(xpump.n3)), abs(v(xpump.n4))),
+ max(abs(v(xpump.n1)-v(vdd)), abs(v(xpump.n2)-v(vdd))))),
+ max(max(abs(v(xpump.pw1)-v(vdd)), abs(v(xpump.pw2)-v(vdd))),
+ max(abs(v(vbb)-v(vdd)), abs(v(vbb)))))'
bpwell pwell_probe 0 v='max(max(v(xpump.pw1)-v(xpump.n1), v(xpump.pw1)-v(vbb)),
+ max(v(xpump.pw2)-v(xpump.n2), v(xpump.pw2)-v(vbb)))'

* pump nodes start discharged, as at power-up
.ic v(xpump.n1)=0 v(xpump.n2)=0 v(xpump.n3)=0 v(xpump.n4)=0 v(xpump.n5)=0 v(xpump.n6)=0
+ v(xpump.pw1)=0 v(xpump.pw2)=0

.tran 0.05n 1u

.save i(vbb) v(vdd) v(vdev_probe) v(vdev2_probe) v(pwell_probe)
+ v(xpump.p1) v(xpump.p2) v(xpump.p3) v(xpump.p4) v(xpump.p5) v(xpump.p6)
+ v(xpump.n1) v(xpump.n2) v(vbb)
+ @m.xpump.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xpump.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xpump.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xpump.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran iavg avg i(vbb) from=0.5u to=1u
.meas tran iout_ua param='-1e6*iavg'
.meas tran qperiod_pc param='0.02*iout_ua'
.meas tran vdev_a max v(vdev_probe)
.meas tran vdev_b max v(vdev2_probe)
.meas tran vdev_max_v param='max(vdev_a, vdev_b)'
.meas tran pwell_fwd_v max v(pwell_probe)

* main capacitor edges, 10 to 90%, in the period that starts at 905 ns
.meas tran p1_fall trig v(xpump.p1) val='0.9*vdd' td=905n fall=1 targ v(xpump.p1) val='0.1*vdd' td=905n fall=1
.meas tran p2_rise trig v(xpump.p2) val='0.1*vdd' td=905n rise=1 targ v(xpump.p2) val='0.9*vdd' td=905n rise=1
.meas tran p1_rise trig v(xpump.p1) val='0.1*vdd' td=915n rise=1 targ v(xpump.p1) val='0.9*vdd' td=915n rise=1
.meas tran p2_fall trig v(xpump.p2) val='0.9*vdd' td=915n fall=1 targ v(xpump.p2) val='0.1*vdd' td=915n fall=1
.meas tran edge_ns param='1e9*max(max(p1_rise, p1_fall), max(p2_rise, p2_fall))'

* Charge lost through a switch while it should be off: MN1 while P6 is low,
* MN2 while P5 is low, MP1 while P3 is high, MP2 while P4 is high. The kit's
* id is the channel current's magnitude, so the direction is taken from the
* terminals and only flow that returns charge is counted (into VBB for the
* NMOS, out of VSS into a main node below it for the PMOS).
.control
run

let half = 0.5*v(vdd)
let id_mn1 = @m.xpump.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_mn2 = @m.xpump.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_mp1 = @m.xpump.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_mp2 = @m.xpump.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let i_mn1 = abs(id_mn1)*(v(xpump.p6) lt half)*(v(xpump.n1) gt v(vbb))
let i_mn2 = abs(id_mn2)*(v(xpump.p5) lt half)*(v(xpump.n2) gt v(vbb))
let i_mp1 = abs(id_mp1)*(v(xpump.p3) gt half)*(v(xpump.n1) lt 0)
let i_mp2 = abs(id_mp2)*(v(xpump.p4) gt half)*(v(xpump.n2) lt 0)

meas tran q_mn1 integ i_mn1 from=0.5u to=1u
meas tran q_mn2 integ i_mn2 from=0.5u to=1u
meas tran q_mp1 integ i_mp1 from=0.5u to=1u
meas tran q_mp2 integ i_mp2 from=0.5u to=1u
let i_out = -i(vbb)
meas tran q_out integ i_out from=0.5u to=1u

let offq_mn1_pc = 1e12*q_mn1
let offq_mn2_pc = 1e12*q_mn2
let offq_mp1_pc = 1e12*q_mp1
let offq_mp2_pc = 1e12*q_mp2
let offstate_pct = 100*(q_mn1 + q_mn2 + q_mp1 + q_mp2)/q_out
echo "offq_mn1_pc = $&offq_mn1_pc"
echo "offq_mn2_pc = $&offq_mn2_pc"
echo "offq_mp1_pc = $&offq_mp1_pc"
echo "offq_mp2_pc = $&offq_mp2_pc"
echo "offstate_pct = $&offstate_pct"

* Without the quit, batch mode runs the transient a second time.
quit
.endc

.end
