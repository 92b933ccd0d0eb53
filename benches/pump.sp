ALSIB pump bench
* ----------------------------------------------------------------------------
* pump.sp    Whole macro, pump-down and regulation into 100 pF
* ----------------------------------------------------------------------------

.include $ROOT/spice/alsib.spice
.include $ROOT/spice/alsib_trim_code.spice

* supplies
vsup  vdd_src 0 {vdd}
rsup  vdd_src vdd 0.5
vrefs vref_src 0 {vref}
rref  vref_src vref 100

* clock and enable
* EN rises 5 ns after a rising clock edge, while the clock gate's latch is
* open. The recorded run of enable timing moves it to the latch's closing
* edge with --at t_enable=10n.
.param t_enable = 5n
vclk  clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xclk  clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
ven   en_src 0 pwl(0 0 {t_enable} 0 {t_enable + 0.1n} {vdd})
xen   en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* committed trim code on the pins
vt4 t4_src 0 'vdd*(floor(trim_code/16) - 2*floor(trim_code/32))'
vt3 t3_src 0 'vdd*(floor(trim_code/8)  - 2*floor(trim_code/16))'
vt2 t2_src 0 'vdd*(floor(trim_code/4)  - 2*floor(trim_code/8))'
vt1 t1_src 0 'vdd*(floor(trim_code/2)  - 2*floor(trim_code/4))'
vt0 t0_src 0 'vdd*(trim_code           - 2*floor(trim_code/2))'
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* macro
xdut vdd 0 vref clk en trim4 trim3 trim2 trim1 trim0 vbb cmp alsib

* load: switch gates and their leakage
cload vbb 0 100p
iload 0 vbb 20u
xcmp  cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

* device stress and p-well bias probes
* Probes only: each B source drives its own node and nothing else.
bvdev vdev_probe 0 v='max(max(max(max(abs(v(xdut.xpump.n6)-v(xdut.xpump.n1)), abs(v(xdut.xpump.n6)-v(vbb))),
+ max(abs(v(xdut.xpump.n6)-v(xdut.xpump.pw1)), abs(v(xdut.xpump.n5)-v(xdut.xpump.n2)))),
+ max(max(abs(v(xdut.xpump.n5)-v(vbb)), abs(v(xdut.xpump.n5)-v(xdut.xpump.pw2))),
+ max(abs(v(vbb)-v(xdut.xpump.pw1)), abs(v(vbb)-v(xdut.xpump.pw2))))),
+ max(max(max(abs(v(xdut.xpump.n1)-v(xdut.xpump.pw1)), abs(v(xdut.xpump.n2)-v(xdut.xpump.pw2))),
+ max(abs(v(xdut.xpump.n1)-v(vbb)), abs(v(xdut.xpump.n2)-v(vbb)))),
+ max(max(abs(v(xdut.xpump.n6)-v(xdut.xpump.n5)), abs(v(xdut.xpump.n3)-v(xdut.xpump.n1))),
+ max(abs(v(xdut.xpump.n4)-v(xdut.xpump.n2)), abs(v(xdut.xpump.n3)-v(xdut.xpump.n4))))))'
bvdev2 vdev2_probe 0 v='max(max(max(max(abs(v(xdut.xpump.n3)-v(vdd)), abs(v(xdut.xpump.n4)-v(vdd))),
+ max(abs(v(xdut.xpump.n3)-v(vbb)), abs(v(xdut.xpump.n4)-v(vbb)))),
+ max(max(abs(v(xdut.xpump.n3)), abs(v(xdut.xpump.n4))),
+ max(abs(v(xdut.xpump.n1)-v(vdd)), abs(v(xdut.xpump.n2)-v(vdd))))),
+ max(max(abs(v(xdut.xpump.pw1)-v(vdd)), abs(v(xdut.xpump.pw2)-v(vdd))),
+ max(abs(v(vbb)-v(vdd)), abs(v(vbb)))))'
bpwell pwell_probe 0 v='max(max(v(xdut.xpump.pw1)-v(xdut.xpump.n1), v(xdut.xpump.pw1)-v(vbb)),
+ max(v(xdut.xpump.pw2)-v(xdut.xpump.n2), v(xdut.xpump.pw2)-v(vbb)))'

* output and pump nodes start discharged
.ic v(vbb)=0
.ic v(xdut.xpump.n1)=0 v(xdut.xpump.n2)=0 v(xdut.xpump.n3)=0 v(xdut.xpump.n4)=0
+ v(xdut.xpump.n5)=0 v(xdut.xpump.n6)=0 v(xdut.xpump.pw1)=0 v(xdut.xpump.pw2)=0

.tran 0.1n 4.02u

.save v(vbb) v(xdut.gclk) v(en) i(vsup) i(vrefs) v(vdev_probe) v(vdev2_probe) v(pwell_probe)

* supply power in regulation
.include $ROOT/benches/pump_power.inc

.meas tran trim_code param='trim_code'

* device stress and p-well bias
.meas tran vdev_a max v(vdev_probe)
.meas tran vdev_b max v(vdev2_probe)
.meas tran vdev_max_v param='max(vdev_a, vdev_b)'
.meas tran pwell_fwd_v max v(pwell_probe)

* Without the quit, batch mode runs the transient a second time.
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump.dat v(vbb) v(xdut.gclk) v(en)
quit
.endc

.end
