Known-answer deck for the iout measure, N6 the lower gate
* ----------------------------------------------------------------------------
* iout_n6_lower.sp    N5 peaks at 3.3 V and N6 at 2.9 V, VDD at 1.62 V
* ----------------------------------------------------------------------------

.param vdd = 1.62

* 60 uA into VBB throughout
vbb   vbb 0 -1.0
iload 0 vbb 60u

* gate nodes inside xpump; N6 peaks at 3.6 V once before the window
.subckt gates
vn5     n5 0  pulse(-1.0 3.3 0.5u 1n 1n 8n 20n)
vn6     n6 m6 pulse(-1.0 2.9 0.5u 1n 1n 8n 20n)
vn6peak m6 0  pwl(0 0 0.39u 0 0.4u 4.6 0.41u 0)
.ends gates
xpump gates

.tran 0.5n 1u
.include $ROOT/benches/iout_measure.inc
.end
