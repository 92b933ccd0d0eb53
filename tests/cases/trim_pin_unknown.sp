Trim measure with a pin between the rails at the read
* ----------------------------------------------------------------------------
* trim_pin_unknown.sp    TRIM[2] at 0.9 V, as an unknown output of the search
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param t_read = 2.8u
.param t_window = 3.5u
.param t_stop = 5u

vt4 trim4 0 1.8
vt3 trim3 0 0
vt2 trim2 0 0.9
vt1 trim1 0 0
vt0 trim0 0 1.8

vbb vbb 0 pwl(0 -0.5 3.4u -1.0 5u -1.0)

.tran 1n 5u
.include $ROOT/benches/trim_measure.inc
.end
