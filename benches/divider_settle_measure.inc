* ----------------------------------------------------------------------------
* divider_settle_measure.inc    Level error of tap 16 after large steps
* ----------------------------------------------------------------------------
* Needs tap 16 of a copy stepped on VBB (TB) and on VREF (TR), of a held copy
* of each (TH, TQ), and the parameter t_step. The unit tests include it into
* decks of known waveforms.

* tap apart from its held copy before and 1 us after the step
.meas tran force_before  find par('v(TB[16]) - v(TH[16])') at={t_step - 1n}
.meas tran force_after   find par('v(TB[16]) - v(TH[16])') at={t_step + 1u}
.meas tran reference_before find par('v(TR[16]) - v(TQ[16])') at={t_step - 1n}
.meas tran reference_after  find par('v(TR[16]) - v(TQ[16])') at={t_step + 1u}

* A copy that never left the held level gives no step (a source left at its
* final value), so the division by zero fails rather than reading 0 mV.
.meas tran force_stepped  param='abs(force_before) > 0.4 ? 1 : 0'
.meas tran reference_stepped param='abs(reference_before) > 0.4 ? 1 : 0'

* level error in mV of VBB, since tap 16 moves by 6/11 of VBB
.meas tran settle_vbb_mv  param='1e3*abs(force_after)*11/6/force_stepped'
.meas tran settle_vref_mv param='1e3*abs(reference_after)*11/6/reference_stepped'
