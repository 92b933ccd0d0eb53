Known-answer deck for the divider measure, early step worst
* ----------------------------------------------------------------------------
* divider_early_worst.sp    Tap step 0.550 at 10 ns, 0.544 at 300 ns
* ----------------------------------------------------------------------------

* 1.5 uA drawn from VREF
vref VREF 0 1.2
rstr VREF 0 800k

* VBB steps by -45 mV at 200 ns
vbb  VBB 0 pwl(0 -1.02 200n -1.02 201n -1.065)

* tap 16 moves by 0.550 of the step, then settles to 0.544 of it
vtap T[16] 0 pwl(0 0 200n 0 201n -0.02475 300n -0.02475 400n -0.02448 510n -0.02448)

.tran 0.2n 510n
.include $ROOT/benches/divider_measure.inc
.end
