* ----------------------------------------------------------------------------
* startup_measure.inc    Start-up time and level after the supply ramp
* ----------------------------------------------------------------------------
* Needs the node vbb, the parameter t_stop and a run to at least 4 us.
* The unit tests include it into decks of known waveforms.

.meas tran startup_s when v(vbb)=-0.9 fall=1
.meas tran startup_us param='1e6*startup_s'
.meas tran vbb_end_v find v(vbb) at=4u
.meas tran vbb_last_max_v max v(vbb) from={t_stop - 2u} to={t_stop}

* highest VBB from 2.5 to 4 us, once regulating at every corner
* A max over a window that the run does not reach is taken over what there
* is, so level_v is tied to vbb_end_v and fails with it on a short run.
.meas tran window_max_v max v(vbb) from=2.5u to=4u
.meas tran level_v param='window_max_v + 0*vbb_end_v'
