ALSIB p-well forward-bias bench on the supply ramp
* ----------------------------------------------------------------------------
* pwell_ramp.sp    Pump alone on the start-up supply ramp
* ----------------------------------------------------------------------------

* supply ramped from 0 V over 1 us, as in the start-up bench
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 0.5

* clock and gate cells on the ramping supply
* The gate input is tied high because VBB stays above the trip level
* throughout, so the pump is clocked as soon as the cells can switch.
vclk    clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xclk    clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xinv    clk 0 0 vdd vdd clk_n sky130_fd_sc_hd__clkinv_2
xicg    clk_n vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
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

* every node starts discharged, as at power-up
.ic v(vbb)=0 v(xpump.n1)=0 v(xpump.n2)=0 v(xpump.n3)=0 v(xpump.n4)=0 v(xpump.n5)=0
+ v(xpump.n6)=0 v(xpump.pw1)=0 v(xpump.pw2)=0

* The well peaks within a fraction of a ns at an edge of N1 or N2, and a
* 0.1 ns step reads it up to 67 mV low, so the step is held at 10 ps.
.param t_stop = 1.5u
.tran 10p {t_stop} 0 10p

.end
