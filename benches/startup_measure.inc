* ----------------------------------------------------------------------------
* startup_measure.inc    Time from the ramp start to VBB at -0.900 V
* ----------------------------------------------------------------------------
* Needs the node vbb, the parameter t_stop and a run to at least 4 us.
* The unit tests include it into decks of known waveforms.

.meas tran startup_s when v(vbb)=-0.9 fall=1
.meas tran startup_us param='1e6*startup_s'
.meas tran vbb_end_v find v(vbb) at=4u
.meas tran vbb_last_max_v max v(vbb) from={t_stop - 2u} to={t_stop}
