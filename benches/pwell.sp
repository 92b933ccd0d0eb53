ALSIB p-well forward-bias bench
* ----------------------------------------------------------------------------
* pwell.sp    First 300 ns of a pump-down at a 10 ps step
* ----------------------------------------------------------------------------

* supply
vsup vdd 0 {vdd}

* gated clock as the regulation logic drives it, never gated off
vclk    clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclk    clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
xicg    clk vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
cw_gclk gclk 0 15f

* pump and load
xpump vdd 0 gclk vbb alsib_pump
cload vbb 0 100p
iload 0 vbb 20u

* device stress and junction probes
.include $ROOT/benches/pump_probes.inc
xprobe vdd vbb xpump.n1 xpump.n2 xpump.n3 xpump.n4 xpump.n5 xpump.n6 xpump.pw1 xpump.pw2
+ xpump.p1 xpump.p2 xpump.p3 xpump.p4 xpump.q5 xpump.q6 xpump.t5 xpump.t6 xpump.p5 xpump.p6
+ xpump.b5b xpump.b6b vdev_probe lv_probe pwell_probe nfwd_probe alsib_pump_probes

* output and pump nodes start discharged, as at power-up
.ic v(vbb)=0 v(xpump.n1)=0 v(xpump.n2)=0 v(xpump.n3)=0 v(xpump.n4)=0 v(xpump.n5)=0
+ v(xpump.n6)=0 v(xpump.pw1)=0 v(xpump.pw2)=0

* The well peaks at the first falls of N1 and N2, within 1 ns, and a step of
* 0.05 ns reads it up to 67 mV low, so the step is held at 10 ps.
.tran 10p 300n 0 10p

.end
