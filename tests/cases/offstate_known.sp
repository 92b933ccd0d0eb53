Known-answer deck for the off-state measure
* ----------------------------------------------------------------------------
* offstate_known.sp    2.3 pC off-state against 50 pC out, 4.6 %
* ----------------------------------------------------------------------------

* 100 uA out of VBB, and 1 mA before the window
vsup  vdd 0 1.8
vbb   vbb 0 -1.0
iload vbb 0 pwl(0 1m 0.45u 1m 0.46u 100u)

* N1 at -0.5 V sits between VBB and VSS, N2 at -1.5 V below VBB. P6 is low
* for the first half of the window, P3 high from 0.6 us, P5 low and P4 high
* throughout.
.subckt phases
vn1 n1 0 -0.5
vn2 n2 0 -1.5
vp3 p3 0 pwl(0 0 0.599u 0 0.6u 1.8)
vp4 p4 0 1.8
vp5 p5 0 0
vp6 p6 0 pwl(0 0 0.749u 0 0.75u 1.8)
.ends phases
xpump phases

* channel currents in uA, 50 uA each before the window: MN1 4 uA while P6 is
* low gives 1 pC, MN2 none with N2 below VBB, MP1 2 uA from 0.6 us gives
* 0.8 pC and MP2 1 uA gives 0.5 pC
vmn1 cur_mn1 0 pwl(0 50 0.45u 50 0.46u 4)
vmn2 cur_mn2 0 pwl(0 50 0.45u 50 0.46u 10)
vmp1 cur_mp1 0 pwl(0 50 0.45u 50 0.46u 2)
vmp2 cur_mp2 0 pwl(0 50 0.45u 50 0.46u 1)

.tran 1n 1u

.control
run
let id_mn1 = 1e-6*v(cur_mn1)
let id_mn2 = 1e-6*v(cur_mn2)
let id_mp1 = 1e-6*v(cur_mp1)
let id_mp2 = 1e-6*v(cur_mp2)
.include $ROOT/benches/offstate_measure.inc
quit
.endc

.end
