Known-answer deck for the trim measure, code 10
* ----------------------------------------------------------------------------
* trim_code10.sp    Pins at code 10, VBB peaks at -0.985 V at 3.7 us
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param t_read = 2.8u
.param t_window = 3.5u
.param t_stop = 5u

* pins set to 01010
vt4 trim4 0 0
vt3 trim3 0 1.8
vt2 trim2 0 0
vt1 trim1 0 1.8
vt0 trim0 0 0

* the higher peak comes first in the window, the lower one at 4.6 us
vbb vbb 0 pwl(0 -0.5 3.4u -1.01 3.7u -0.985 3.8u -1.01 4.6u -0.995 4.7u -1.01 5u -1.01)

.tran 1n 5u
.include $ROOT/benches/trim_measure.inc
.end
