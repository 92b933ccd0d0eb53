Known-answer deck for the pump probes, larger events first
* ----------------------------------------------------------------------------
* probes_transfer_first.sp    Transfer 4.4 V, discharge 4.2 V, boost 3.8 V
* ----------------------------------------------------------------------------

* Every node rests at 0 V with VDD at 1.8 V, and one node at a time peaks
* 10 ns wide: N6 at 4.4 V (100 ns), N3 at -2.4 V (200 ns), T5 at 3.8 V,
* P1 at 2.1 V, Q6 at -0.25 V, PW1 at 0.45 V, PW2 at 0.3 V, N5 at -0.35 V
* and N6 at -0.25 V (900 ns)

vvdd vdd 0 1.8
vvbb vbb 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 pwl(0 0 190n 0 200n -2.4 210n 0)
vn4 n4 0 0
vn5 n5 0 pwl(0 0 790n 0 800n -0.35 810n 0)
vn6 n6 0 pwl(0 0 90n 0 100n 4.4 110n 0 890n 0 900n -0.25 910n 0)
vpw1 pw1 0 pwl(0 0 590n 0 600n 0.45 610n 0)
vpw2 pw2 0 pwl(0 0 690n 0 700n 0.3 710n 0)
vp1 p1 0 pwl(0 0 390n 0 400n 2.1 410n 0)
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vq5 q5 0 0
vq6 q6 0 pwl(0 0 490n 0 500n -0.25 510n 0)
vt5 t5 0 pwl(0 0 290n 0 300n 3.8 310n 0)
vt6 t6 0 0
vp5 p5 0 0
vp6 p6 0 0
vb5b b5b 0 0
vb6b b6b 0 0

.include $ROOT/benches/pump_probes.inc
xprobe vdd vbb n1 n2 n3 n4 n5 n6 pw1 pw2 p1
+ p2 p3 p4 q5 q6 t5 t6 p5 p6 b5b b6b vdev_probe lv_probe pwell_probe nfwd_probe alsib_pump_probes

.meas tran transfer_v  max v(xprobe.transfer)
.meas tran discharge_v max v(xprobe.discharge)
.meas tran boost_v     max v(xprobe.boost)

.tran 0.5n 1u
.end
