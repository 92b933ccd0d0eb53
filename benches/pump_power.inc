* ----------------------------------------------------------------------------
* pump_power.inc    Supply power averaged over the regulation window
* ----------------------------------------------------------------------------
* Needs the sources vsup and vrefs and the parameter t_enable.
* The unit tests include it into decks of known waveforms.

.meas tran vdd_a   avg i(vsup)  from={t_enable + 2.5u} to={t_enable + 4.0u}
.meas tran vref_a  avg i(vrefs) from={t_enable + 2.5u} to={t_enable + 4.0u}
.meas tran power_uw param='-1e6*(vdd*vdd_a + vref*vref_a)'
