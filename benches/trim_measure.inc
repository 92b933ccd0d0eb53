* ----------------------------------------------------------------------------
* trim_measure.inc    Code on the TRIM pins and the level after release
* ----------------------------------------------------------------------------
* Needs the nodes trim4 to trim0 and vbb, the parameter t_read, and a run to 5 us.
* The unit tests include it into decks of known waveforms.

* code on the pins
bcode code 0 v = 16*(v(trim4) > {0.5*vdd}) + 8*(v(trim3) > {0.5*vdd})
+ + 4*(v(trim2) > {0.5*vdd}) + 2*(v(trim1) > {0.5*vdd}) + (v(trim0) > {0.5*vdd})

.meas tran code    find v(code) at={t_read}
.meas tran level_v max v(vbb) from=3.5u to=5u

