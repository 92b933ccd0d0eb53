* ----------------------------------------------------------------------------
* iout_measure.inc    Output current and transfer gate drive of the pump
* ----------------------------------------------------------------------------
* VBB is held by the source vbb, the pump is xpump, and the run reaches at
* least 1 us. The unit tests include it into decks of known waveforms.

* output current over the last 25 periods
.meas tran iavg       avg i(vbb) from=0.5u to=1u
.meas tran iout_ua    param='-1e6*iavg'
.meas tran qperiod_pc param='0.02*iout_ua'

* high level of the transfer gates over the same periods, the lower of N5 and N6
.meas tran n5_high_v      max v(xpump.n5) from=0.5u to=1u
.meas tran n6_high_v      max v(xpump.n6) from=0.5u to=1u
.meas tran n56_over_vdd_v param='min(n5_high_v, n6_high_v) - vdd'
