Start-up measure where VBB never reaches -0.900 V
* ----------------------------------------------------------------------------
* startup_never.sp    VBB stops at -0.800 V
* ----------------------------------------------------------------------------

vbb vbb 0 pwl(0 0 1u -0.8 4u -0.8)

.param t_stop = 4u
.tran 1n {t_stop}
.include $ROOT/benches/startup_measure.inc
.end
