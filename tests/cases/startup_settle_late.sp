Known-answer deck for the start-up level, higher peak late in the window
* ----------------------------------------------------------------------------
* startup_settle_late.sp     VBB peaks at -0.990 V at 2.8 us, -0.980 V at 3.6 us
* ----------------------------------------------------------------------------

* Peaks of -0.960 V at 2.4 us and -0.950 V at 4.3 us lie outside the window
* of 2.5 to 4 us and must not count.
vbb vbb 0 pwl(0 0 1.5u -1.0 2.3u -1.0 2.4u -0.96 2.45u -1.0 2.7u -1.0 2.8u -0.99 2.9u -1.0
+ 3.5u -1.0 3.6u -0.98 3.7u -1.0 4.2u -1.0 4.3u -0.95 4.5u -1.0)

.param t_stop = 4.5u
.tran 1n {t_stop}
.include $ROOT/benches/startup_measure.inc
.end
