Pump probes with one pin left out
* ----------------------------------------------------------------------------
* probes_pin_missing.sp    Instance without its B6B pin
* ----------------------------------------------------------------------------

* The instance lists 25 nodes for the 26 pins of the probes.

vvdd vdd 0 1.8
vvbb vbb 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 0
vn5 n5 0 0
vn6 n6 0 pwl(0 0 90n 0 100n 4.4 110n 0)
vpw1 pw1 0 0
vpw2 pw2 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vq5 q5 0 0
vq6 q6 0 0
vt5 t5 0 0
vt6 t6 0 0
vp5 p5 0 0
vp6 p6 0 0
vb5b b5b 0 0
vb6b b6b 0 0

.include $ROOT/benches/pump_probes.inc
xprobe vdd vbb n1 n2 n3 n4 n5 n6 pw1 pw2 p1
+ p2 p3 p4 q5 q6 t5 t6 p5 p6 b5b vdev_probe lv_probe pwell_probe nfwd_probe alsib_pump_probes

.meas tran transfer_v  max v(xprobe.transfer)
.meas tran discharge_v max v(xprobe.discharge)
.meas tran boost_v     max v(xprobe.boost)

.tran 0.5n 1u
.end
