* ----------------------------------------------------------------------------
* divider_measure.inc    Divider current and step of tap 16
* ----------------------------------------------------------------------------
* Needs the source vref, the nodes VBB and T[16], and a step on VBB at 200 ns.
* Every read falls 1 ns before a rising CLK edge, so the comparator is in
* reset each time. Its input devices pull about 1.3 mV of charge from tap 16
* while it evaluates, which a read in the other half period would count as
* part of the step.
* The unit tests include it into decks of known waveforms.

.meas tran current_ua find par('-1e6*i(vref)') at=189n
.meas tran tap_before find v(T[16]) at=189n
.meas tran vbb_before find v(VBB)   at=189n
.meas tran tap_early  find v(T[16]) at=209n
.meas tran vbb_early  find v(VBB)   at=209n
.meas tran tap_late   find v(T[16]) at=509n
.meas tran vbb_late   find v(VBB)   at=509n
.meas tran step_early param='(tap_early-tap_before)/(vbb_early-vbb_before)'
.meas tran step_late  param='(tap_late-tap_before)/(vbb_late-vbb_before)'
.meas tran step_ratio param='abs(step_early-6/11) > abs(step_late-6/11) ? step_early : step_late'

