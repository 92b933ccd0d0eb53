Known-answer deck for the offset measure, code 16
* ----------------------------------------------------------------------------
* offset_code16.sp    CMP rises after the decision at 590 ns
* ----------------------------------------------------------------------------

vdd  VDD  0 1.8
vref VREF 0 1.2

* rising edges at 10 ns + k x 20 ns, decision at the edge of 590 ns
vclk CLK 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vcmp CMP 0 pwl(0 0 600.3n 0 600.4n 1.8)

* VBB from -1.075 V to -0.925 V over 1.5 us
vbb  VBB 0 pwl(0 -1.075 1.5u -0.925)

vt4 TRIM_SRC4 0 1.8
vt3 TRIM_SRC3 0 0
vt2 TRIM_SRC2 0 0
vt1 TRIM_SRC1 0 0
vt0 TRIM_SRC0 0 0

.tran 0.1n 1.5u
.include $ROOT/benches/offset_measure.inc
.end
