ALSIB pump-down bench of the pump alone
* ----------------------------------------------------------------------------
* pump_alone.sp    Pump alone from 0 V into 100 pF, never gated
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

* t_stop is raised to 4 us for the open-loop crossing, where VBB settles deepest
.param tstep  = 0.05n
.param t_stop = 1.5u
.tran {tstep} {t_stop}

.save v(vbb)

.meas tran t_900       when v(vbb)=-0.9 fall=1
.meas tran pumpdown_us param='1e6*(t_900 - 5n)'
.meas tran vbb_1us     find v(vbb) at=1.005u
.meas tran vbb_end     find v(vbb) at={t_stop - 1n}

* stress up to the first crossing of -1.000 V, before regulation would stop the pump
* Without the quit, batch mode runs the transient a second time.
.control
run
meas tran t_reg when v(vbb)=-1.0 fall=1
meas tran vdev_reg_v max v(vdev_probe) from=0 to=$&t_reg
meas tran pwell_reg_v max v(pwell_probe) from=0 to=$&t_reg
quit
.endc

.end
