Trim measure on a run that stops inside the level window
* ----------------------------------------------------------------------------
* trim_short.sp    Run of 4.5 us, pins at code 16
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param t_read = 2.8u
.param t_window = 3.5u
.param t_stop = 5u

vt4 trim4 0 1.8
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

vbb vbb 0 pwl(0 -0.5 3.4u -1.0 4.5u -0.99)

.tran 1n 4.5u
.include $ROOT/benches/trim_measure.inc
.end
