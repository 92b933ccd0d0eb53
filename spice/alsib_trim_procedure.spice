* ----------------------------------------------------------------------------
* alsib_trim_procedure.spice    Tester's force and wait before the trim search
* ----------------------------------------------------------------------------

* force on VBB and its series resistance
.param v_force   = -1.000
.param r_force   = 1k

* wait from the step of the force to the start of the search
.param t_force_wait = 0.7u
