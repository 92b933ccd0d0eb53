* ----------------------------------------------------------------------------
* offset_measure.inc    Level at the first decision to pump
* ----------------------------------------------------------------------------
* Needs the nodes CLK, CMP, VBB, VDD, VREF and TRIM_SRC4 to TRIM_SRC0, and the
* deck's .tran. The unit tests include it into decks of known waveforms.

* Without the quit, batch mode runs the transient a second time.
.control
run
let half = 0.5*v(VDD)[0]
meas tran first_edge when v(CLK)=$&half rise=1
meas tran cmp_rise when v(CMP)=$&half rise=1 td=100n
let decision = first_edge + 20n*floor((cmp_rise-first_edge)/20n)
meas tran vbb_decision find v(VBB) at=$&decision
let code = 16*(v(TRIM_SRC4)[0] gt half) + 8*(v(TRIM_SRC3)[0] gt half) + 4*(v(TRIM_SRC2)[0] gt half) + 2*(v(TRIM_SRC1)[0] gt half) + (v(TRIM_SRC0)[0] gt half)
let ratio = 1/2.2 + (code-16)/512
let level_mv = 1e3*vbb_decision
let offset_mv = level_mv + 1e3*v(VREF)[0]*ratio/(1-ratio)
echo "code = $&code"
echo "level_mv = $&level_mv"
echo "offset_mv = $&offset_mv"
quit
.endc
