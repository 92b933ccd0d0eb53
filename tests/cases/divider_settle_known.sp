Known-answer deck for the divider settling measure
* ----------------------------------------------------------------------------
* divider_settle_known.sp    Tap 1.2 mV high after VBB, 0.6 mV low after VREF
* ----------------------------------------------------------------------------

.param t_step = 9n

* held copies
vth TH[16] 0 -0.0015
vtq TQ[16] 0 0.5440

* VBB step moves the tap by -0.545 V, then 5 mV off at 1.0 us, 1.2 mV at 1.009 us
vtb TB[16] 0 pwl(0 0.5435 9n 0.5435 10n 0.02 1.0u 0.0035 1.009u -0.0003 1.02u -0.0015)

* VREF step moves the tap by +0.545 V, then -3 mV at 1.0 us, -0.6 mV at 1.009 us
vtr TR[16] 0 pwl(0 -0.0010 9n -0.0010 10n 0.50 1.0u 0.5410 1.009u 0.5434 1.02u 0.5440)

.tran 1n 1.02u
.include $ROOT/benches/divider_settle_measure.inc
.end
