Known-answer deck for the divider settling measure, signs swapped
* ----------------------------------------------------------------------------
* divider_settle_swapped.sp    Tap 0.6 mV low after VBB, 1.2 mV high after VREF
* ----------------------------------------------------------------------------

.param t_step = 9n

vth TH[16] 0 -0.0015
vtq TQ[16] 0 0.5440
vtb TB[16] 0 pwl(0 0.5435 9n 0.5435 10n 0.02 1.0u -0.0045 1.009u -0.0021 1.02u -0.0015)
vtr TR[16] 0 pwl(0 -0.0010 9n -0.0010 10n 0.50 1.0u 0.5490 1.009u 0.5452 1.02u 0.5440)

.tran 1n 1.02u
.include $ROOT/benches/divider_settle_measure.inc
.end
