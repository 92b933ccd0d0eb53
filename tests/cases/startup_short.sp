Start-up measure on a run that stops before the level window ends
* ----------------------------------------------------------------------------
* startup_short.sp    Run of 3 us, VBB settled at -1.000 V
* ----------------------------------------------------------------------------

vbb vbb 0 pwl(0 0 1.5u -1.0 3u -1.0)

.param t_stop = 3u
.tran 1n {t_stop}
.include $ROOT/benches/startup_measure.inc
.end
