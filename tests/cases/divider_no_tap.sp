Known-answer deck for the divider measure, tap 16 missing
* ----------------------------------------------------------------------------
* divider_no_tap.sp    Tap 16 is not in the deck
* ----------------------------------------------------------------------------

* 1.5 uA drawn from VREF
vref VREF 0 1.2
rstr VREF 0 800k

* VBB steps by -45 mV at 200 ns
vbb  VBB 0 pwl(0 -1.02 200n -1.02 201n -1.065)


.tran 0.2n 510n
.include $ROOT/benches/divider_measure.inc
.end
