Divider settling measure without the held reference copy
* ----------------------------------------------------------------------------
* divider_settle_no_reference.sp    TQ[16] missing
* ----------------------------------------------------------------------------

.param t_step = 9n

vth TH[16] 0 -0.0015
vtb TB[16] 0 pwl(0 0.5435 9n 0.5435 10n 0.02 1.0u 0.0035 1.009u -0.0003 1.02u -0.0015)
vtr TR[16] 0 pwl(0 -0.0010 9n -0.0010 10n 0.50 1.0u 0.5410 1.009u 0.5434 1.02u 0.5440)

.tran 1n 1.02u
.include $ROOT/benches/divider_settle_measure.inc
.end
