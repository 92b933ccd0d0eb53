* ----------------------------------------------------------------------------
* trim_procedure_no_wait.spice    Procedure without its wait
* ----------------------------------------------------------------------------

.param v_force   = -1.000
.param r_force   = 1k
