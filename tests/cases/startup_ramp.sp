Known-answer deck for the start-up measure
* ----------------------------------------------------------------------------
* startup_ramp.sp    First fall of VBB through -0.900 V at 1.45 us
* ----------------------------------------------------------------------------

* VBB first rises, then falls through -0.900 V at 1.45 us, rises back through
* it at 1.7 us to -0.85 V at 1.9 us, and peaks at -0.92 V at 3 us within the
* last 2 us of the run
vbb vbb 0 pwl(0 0 0.2u 0.5 0.5u 0.05 1.4u -0.85 1.5u -0.95 1.9u -0.85 2.0u -0.95 3.0u -0.92 4u -1.0)

.param t_stop = 4u
.tran 1n {t_stop}
.include $ROOT/benches/startup_measure.inc
.end
