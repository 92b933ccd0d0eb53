* ----------------------------------------------------------------------------
* offstate_measure.inc    Charge through pump switches that should be off
* ----------------------------------------------------------------------------
* Included inside .control after the run. The deck sets id_mn1, id_mn2,
* id_mp1 and id_mp2 to the channel currents of the four switches. VBB is
* held by the source vbb, and the phase and main nodes are xpump.p3 to
* xpump.p6, xpump.n1 and xpump.n2. The unit tests include it into decks of
* known waveforms.

* Charge lost through a switch while it should be off: MN1 while P6 is low,
* MN2 while P5 is low, MP1 while P3 is high, MP2 while P4 is high. The kit's
* id is the channel current's magnitude, so the direction is taken from the
* terminals and only flow that returns charge is counted (into VBB for the
* NMOS, out of VSS into a main node below it for the PMOS).
let half  = 0.5*v(vdd)
let i_mn1 = abs(id_mn1)*(v(xpump.p6) lt half)*(v(xpump.n1) gt v(vbb))
let i_mn2 = abs(id_mn2)*(v(xpump.p5) lt half)*(v(xpump.n2) gt v(vbb))
let i_mp1 = abs(id_mp1)*(v(xpump.p3) gt half)*(v(xpump.n1) lt 0)
let i_mp2 = abs(id_mp2)*(v(xpump.p4) gt half)*(v(xpump.n2) lt 0)

meas tran q_mn1 integ i_mn1 from=0.5u to=1u
meas tran q_mn2 integ i_mn2 from=0.5u to=1u
meas tran q_mp1 integ i_mp1 from=0.5u to=1u
meas tran q_mp2 integ i_mp2 from=0.5u to=1u
let i_out = -i(vbb)
meas tran q_out integ i_out from=0.5u to=1u

let offq_mn1_pc  = 1e12*q_mn1
let offq_mn2_pc  = 1e12*q_mn2
let offq_mp1_pc  = 1e12*q_mp1
let offq_mp2_pc  = 1e12*q_mp2
let offstate_pct = 100*(q_mn1 + q_mn2 + q_mp1 + q_mp2)/q_out
echo "offq_mn1_pc = $&offq_mn1_pc"
echo "offq_mn2_pc = $&offq_mn2_pc"
echo "offq_mp1_pc = $&offq_mp1_pc"
echo "offq_mp2_pc = $&offq_mp2_pc"
echo "offstate_pct = $&offstate_pct"
