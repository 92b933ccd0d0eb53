ALSIB p-well forward-bias bench on the supply ramp, whole macro
* ----------------------------------------------------------------------------
* pwell_ramp_macro.sp    Whole macro on the start-up supply ramp
* ----------------------------------------------------------------------------

.include $ROOT/spice/alsib.spice
.include $ROOT/spice/alsib_trim_code.spice

* supplies ramped from 0 V over 1 us
vsup  vdd_src 0 pwl(0 0 1u {vdd})
rsup  vdd_src vdd 0.5
vrefs vref_src 0 pwl(0 0 1u {vref})
rref  vref_src vref 100

* clock from a buffer on the ramping supply
vclk  clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xclk  clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* EN tied high, TRIM tied to the committed code
ren vdd en 1k
et4 t4_src 0 vdd 0 'floor(trim_code/16) - 2*floor(trim_code/32)'
et3 t3_src 0 vdd 0 'floor(trim_code/8)  - 2*floor(trim_code/16)'
et2 t2_src 0 vdd 0 'floor(trim_code/4)  - 2*floor(trim_code/8)'
et1 t1_src 0 vdd 0 'floor(trim_code/2)  - 2*floor(trim_code/4)'
et0 t0_src 0 vdd 0 'trim_code           - 2*floor(trim_code/2)'
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* macro
xdut vdd 0 vref clk en trim4 trim3 trim2 trim1 trim0 vbb cmp alsib

* load
cload vbb 0 100p
iload 0 vbb 20u
xcmp  cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

* device stress and junction probes of the pump
.include $ROOT/benches/pump_probes.inc
xprobe vdd vbb xdut.xpump.n1 xdut.xpump.n2 xdut.xpump.n3 xdut.xpump.n4 xdut.xpump.n5
+ xdut.xpump.n6 xdut.xpump.pw1 xdut.xpump.pw2 xdut.xpump.p1 xdut.xpump.p2 xdut.xpump.p3
+ xdut.xpump.p4 xdut.xpump.q5 xdut.xpump.q6 xdut.xpump.t5 xdut.xpump.t6 xdut.xpump.p5
+ xdut.xpump.p6 xdut.xpump.b5b xdut.xpump.b6b vdev_probe lv_probe pwell_probe nfwd_probe
+ alsib_pump_probes

.ic v(vbb)=0

* The well peaks within a fraction of a ns at an edge of N1 or N2, and a
* 0.1 ns step reads it up to 67 mV low, so the step is held at 10 ps.
.param t_stop = 1.5u
.tran 10p {t_stop} 0 10p

.end
