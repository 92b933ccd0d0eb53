Known-answer deck for the trim measure, code 21
* ----------------------------------------------------------------------------
* trim_code21.sp    Pins at code 21, VBB starts at +0.12 V, peaks at -0.990 V at 4 us
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param t_read = 2.8u
.param t_window = 3.5u
.param t_stop = 5u

* pins set to 10101 before the read, and changed to 01010 after it
vt4 trim4 0 pwl(0 1.8 2.9u 1.8 2.91u 0)
vt3 trim3 0 pwl(0 0   2.9u 0   2.91u 1.8)
vt2 trim2 0 pwl(0 1.8 2.9u 1.8 2.91u 0)
vt1 trim1 0 pwl(0 0   2.9u 0   2.91u 1.8)
vt0 trim0 0 pwl(0 1.8 2.9u 1.8 2.91u 0)

* a higher peak before the window must not count
vbb vbb 0 pwl(0 0.12 0.5u -0.5 3.0u -0.5 3.1u -1.02 4u -0.99 4.1u -1.03 5u -1.01)

.tran 1n 5u
.include $ROOT/benches/trim_measure.inc
.end
