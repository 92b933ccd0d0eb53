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

* device stress and junction probes
.include $ROOT/benches/pump_probes.inc
xprobe vdd vbb xpump.n1 xpump.n2 xpump.n3 xpump.n4 xpump.n5 xpump.n6 xpump.pw1 xpump.pw2
+ xpump.p1 xpump.p2 xpump.p3 xpump.p4 xpump.q5 xpump.q6 xpump.t5 xpump.t6 xpump.p5 xpump.p6
+ xpump.b5b xpump.b6b vdev_probe lv_probe pwell_probe nfwd_probe alsib_pump_probes

* pump nodes start discharged, as at power-up
.ic v(xpump.n1)=0 v(xpump.n2)=0 v(xpump.n3)=0 v(xpump.n4)=0 v(xpump.n5)=0 v(xpump.n6)=0
+ v(xpump.pw1)=0 v(xpump.pw2)=0

.tran 0.05n 1u

.save i(vbb) v(vdd) v(xpump.n5) v(xpump.n6)
+ v(xpump.p1) v(xpump.p2) v(xpump.p3) v(xpump.p4) v(xpump.p5) v(xpump.p6)
+ v(xpump.n1) v(xpump.n2) v(vbb)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* main capacitor edges, 10 to 90%, in the period that starts at 905 ns
.meas tran p1_fall trig v(xpump.p1) val='0.9*vdd' td=905n fall=1 targ v(xpump.p1) val='0.1*vdd' td=905n fall=1
.meas tran p2_rise trig v(xpump.p2) val='0.1*vdd' td=905n rise=1 targ v(xpump.p2) val='0.9*vdd' td=905n rise=1
.meas tran p1_rise trig v(xpump.p1) val='0.1*vdd' td=915n rise=1 targ v(xpump.p1) val='0.9*vdd' td=915n rise=1
.meas tran p2_fall trig v(xpump.p2) val='0.9*vdd' td=915n fall=1 targ v(xpump.p2) val='0.1*vdd' td=915n fall=1
.meas tran edge_ns param='1e9*max(max(p1_rise, p1_fall), max(p2_rise, p2_fall))'

* output current and transfer gate drive
.include $ROOT/benches/iout_measure.inc

.end
