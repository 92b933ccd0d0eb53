Start-up measure where VBB never reaches -0.900 V
* ----------------------------------------------------------------------------
* startup_never.sp    VBB stops at -0.800 V
* ----------------------------------------------------------------------------

vbb vbb 0 pwl(0 0 1u -0.8 4u -0.8)

.tran 1n 4u
.include $ROOT/benches/startup_measure.inc
.end
