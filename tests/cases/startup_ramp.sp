Known-answer deck for the start-up measure
* ----------------------------------------------------------------------------
* startup_ramp.sp    First fall of VBB through -0.900 V at 1.45 us
* ----------------------------------------------------------------------------

* VBB first rises, then falls through -0.900 V at 1.45 us, rises back through
* it at 1.75 us and falls again
vbb vbb 0 pwl(0 0 0.2u 0.5 0.5u 0.05 1.4u -0.85 1.5u -0.95 2.0u -0.85 4u -1.0)

.tran 1n 4u
.include $ROOT/benches/startup_measure.inc
.end
