* ----------------------------------------------------------------------------
* trim_procedure_known.spice    Procedure with unequal force, resistance, wait
* ----------------------------------------------------------------------------

.param v_force   = -0.995
.param r_force   = 2k
.param t_force_wait = 1.3u
