* ----------------------------------------------------------------------------
* trim_procedure_garbled.spice    Wait written as a word
* ----------------------------------------------------------------------------

.param v_force   = -1.000
.param r_force   = 1k
.param t_force_wait = soon
