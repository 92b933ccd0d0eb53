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

* device voltage and transfer p-well probes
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
bvdev3 vdev_all 0 v='max(v(vdev_probe), v(vdev2_probe))'

* output and pump nodes start discharged, as at power-up
.ic v(vbb)=0 v(xpump.n1)=0 v(xpump.n2)=0 v(xpump.n3)=0 v(xpump.n4)=0 v(xpump.n5)=0
+ v(xpump.n6)=0 v(xpump.pw1)=0 v(xpump.pw2)=0

* make pwell-fine reruns it at a 10 ps step, which the p-well peak needs
.param tstep = 0.05n
.tran {tstep} 1.5u

.save v(vbb) v(vdev_all) v(pwell_probe)

.meas tran t_900       when v(vbb)=-0.9 fall=1
.meas tran pumpdown_us param='1e6*(t_900 - 5n)'
.meas tran vbb_1us     find v(vbb) at=1.005u
.meas tran vbb_end     find v(vbb) at=1.5u
.meas tran vdev_max_v  max v(vdev_all)
.meas tran pwell_fwd_v max v(pwell_probe)

* stress up to the first crossing of -1.000 V, before regulation would stop the pump
* Without the quit, batch mode runs the transient a second time.
.control
run
meas tran t_reg when v(vbb)=-1.0 fall=1
meas tran vdev_reg_v max v(vdev_all) from=0 to=$&t_reg
meas tran pwell_reg_v max v(pwell_probe) from=0 to=$&t_reg
quit
.endc

.end
