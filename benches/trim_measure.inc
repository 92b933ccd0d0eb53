* ----------------------------------------------------------------------------
* trim_measure.inc    Code on the TRIM pins and the level after release
* ----------------------------------------------------------------------------
* Needs the nodes trim4 to trim0 and vbb, and the parameters t_read,
* t_window and t_stop. The unit tests include it into decks of known
* waveforms.

* VBB with EN low, before the force closes
.meas tran vbb_start_v find v(vbb) at=0

* code on the pins
bcode code 0 v = 16*(v(trim4) > {0.5*vdd}) + 8*(v(trim3) > {0.5*vdd})
+ + 4*(v(trim2) > {0.5*vdd}) + 2*(v(trim1) > {0.5*vdd}) + (v(trim0) > {0.5*vdd})

* A pin left between the rails (an unknown output of the search) gives no
* code, so the division below fails rather than reading the pin as a 0.
bpins pins 0 v = (abs(v(trim4) - {0.5*vdd}) > {0.3*vdd}) * (abs(v(trim3) - {0.5*vdd}) > {0.3*vdd})
+ * (abs(v(trim2) - {0.5*vdd}) > {0.3*vdd}) * (abs(v(trim1) - {0.5*vdd}) > {0.3*vdd})
+ * (abs(v(trim0) - {0.5*vdd}) > {0.3*vdd})

.meas tran code_read  find v(code) at={t_read}
.meas tran pins_valid find v(pins) at={t_read}
.meas tran code       param='code_read/pins_valid'

* highest VBB over the last 1.5 us, tied to the end of the run so that a
* short run fails rather than giving the highest point of what it reached
.meas tran vbb_end    find v(vbb) at={t_stop - 10n}
.meas tran window_max max v(vbb) from={t_window} to={t_stop}
.meas tran level_v    param='window_max + 0*vbb_end'
