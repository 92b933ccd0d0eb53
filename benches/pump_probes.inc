* ----------------------------------------------------------------------------
* pump_probes.inc    Device stress and junction probes of alsib_pump
* ----------------------------------------------------------------------------
* Connected to the pump's inner nodes by their hierarchical names, as in
*   xprobe vdd vbb xpump.n1 ... xpump.b6b vdev_probe lv_probe pwell_probe
*   + nfwd_probe alsib_pump_probes
* Each output is a behavioural source on a node of its own and loads nothing.
* VSS is node 0 in every bench. The unit tests drive its pins with known
* waveforms.

.subckt alsib_pump_probes vdd vbb n1 n2 n3 n4 n5 n6 pw1 pw2 p1 p2 p3 p4 q5 q6
+ t5 t6 p5 p6 b5b b6b vdev lv pwell nfwd

* g5v0d10v5 gates and junctions of the transfer side
btransfer transfer 0 v='max(max(max(max(abs(v(n6)-v(n1)), abs(v(n6)-v(vbb))),
+ max(abs(v(n6)-v(pw1)), abs(v(n1)-v(pw1)))),
+ max(max(abs(v(vbb)-v(pw1)), abs(v(n1)-v(vbb))),
+ max(abs(v(n5)-v(n2)), abs(v(n5)-v(vbb))))),
+ max(max(max(abs(v(n5)-v(pw2)), abs(v(n2)-v(pw2))),
+ max(abs(v(vbb)-v(pw2)), abs(v(n2)-v(vbb)))),
+ max(max(abs(v(n6)-v(n5)), abs(v(pw1)-v(vdd))),
+ max(abs(v(pw2)-v(vdd)), abs(v(vbb)-v(vdd))))))'

* discharge side and auxiliary pump
bdischarge discharge 0 v='max(max(max(max(abs(v(n3)-v(n1)), abs(v(n3))),
+ max(abs(v(n3)-v(vdd)), abs(v(n1)-v(vdd)))),
+ max(max(abs(v(n4)-v(n2)), abs(v(n4))),
+ max(abs(v(n4)-v(vdd)), abs(v(n2)-v(vdd))))),
+ max(max(abs(v(n4)-v(n3)), abs(v(n4)-v(vbb))),
+ max(abs(v(n3)-v(vbb)), abs(v(vbb)))))'

* boost of P5 and P6
bboost boost 0 v='max(max(max(max(abs(v(t6)-v(vdd)), abs(v(t6)-v(t5))),
+ max(abs(v(t5)-v(vdd)), abs(v(t5)))),
+ max(max(abs(v(t6)), abs(v(t5)-v(p5))),
+ max(abs(v(t6)-v(p5)), abs(v(p5)-v(b5b))))),
+ max(max(abs(v(p5)), abs(v(t6)-v(p6))),
+ max(max(abs(v(t5)-v(p6)), abs(v(p6)-v(b6b))), abs(v(p6)))))'

bvdev vdev 0 v='max(max(v(transfer), v(discharge)), v(boost))'

* 1.8 V drivers: drain against gate, well and substrate at either rail
blv lv 0 v='max(max(max(max(v(p1), v(vdd)-v(p1)), max(v(p2), v(vdd)-v(p2))),
+ max(max(v(p3), v(vdd)-v(p3)), max(v(p4), v(vdd)-v(p4)))),
+ max(max(v(q5), v(vdd)-v(q5)), max(v(q6), v(vdd)-v(q6))))'

* transfer p-well above its main node or VBB
bpwell pwell 0 v='max(max(v(pw1)-v(n1), v(pw1)-v(vbb)), max(v(pw2)-v(n2), v(pw2)-v(vbb)))'

* N5 and N6 below VBB: the drains of MN3 and MN4 in the VBB p-well
bnfwd nfwd 0 v='max(v(vbb)-v(n5), v(vbb)-v(n6))'

.ends alsib_pump_probes

.save v(vdev_probe) v(lv_probe) v(pwell_probe) v(nfwd_probe) v(vdd)

.meas tran vdev_max_v max v(vdev_probe)
.meas tran lv_max_v    max v(lv_probe)
.meas tran lv_vdd_v    max v(vdd)
.meas tran lv_rail_ratio param='lv_max_v/lv_vdd_v'
.meas tran pwell_fwd_v max v(pwell_probe)
.meas tran n56_fwd_v   max v(nfwd_probe)
