* ----------------------------------------------------------------------------
* junction_measure.inc    Net charge from the deep n-well supply
* ----------------------------------------------------------------------------
* Included inside .control. The deck holds the supply vdnw and the well node
* pw, and runs for 201 ns. Each run prints the charge that vdnw delivered
* from 1 to 201 ns, in fC.

tran 0.05n 201n 0 0.05n
meas tran q_run integ i(vdnw) from=1n to=201n
meas tran pw_high max v(pw) from=100n to=201n
meas tran pw_low min v(pw) from=100n to=201n
let swing_v = pw_high - pw_low
echo "pw_swing_v = $&swing_v"
let charge_fc = -1e15*q_run
echo "charge_trap_50ps_fc = $&charge_fc"

tran 0.02n 201n 0 0.02n
meas tran q_run integ i(vdnw) from=1n to=201n
let charge_fc = -1e15*q_run
echo "charge_trap_20ps_fc = $&charge_fc"

option reltol=1e-4
tran 0.05n 201n 0 0.05n
meas tran q_run integ i(vdnw) from=1n to=201n
let charge_fc = -1e15*q_run
echo "charge_reltol_50ps_fc = $&charge_fc"

option reltol=1e-3 method=gear
tran 0.05n 201n 0 0.05n
meas tran q_run integ i(vdnw) from=1n to=201n
let charge_fc = -1e15*q_run
echo "charge_gear_50ps_fc = $&charge_fc"
