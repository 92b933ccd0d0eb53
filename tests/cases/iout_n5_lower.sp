Known-answer deck for the iout measure, N5 the lower gate
* ----------------------------------------------------------------------------
* iout_n5_lower.sp    100 uA out of VBB, N5 peaks at 3.0 V and N6 at 3.2 V
* ----------------------------------------------------------------------------

.param vdd = 1.8

* 400 uA before the window, then 80 and 120 uA in its two halves
vbb   vbb 0 -1.0
iload vbb 0 pwl(0 400u 0.45u 400u 0.46u 80u 0.75u 80u 0.7501u 120u 1u 120u)

* gate nodes inside xpump; N5 peaks at 3.5 V once before the window
.subckt gates
vn5     n5 m5 pulse(-1.0 3.0 0.5u 1n 1n 8n 20n)
vn5peak m5 0  pwl(0 0 0.29u 0 0.3u 4.5 0.31u 0)
vn6     n6 0  pulse(-1.0 3.2 0.5u 1n 1n 8n 20n)
.ends gates
xpump gates

.tran 0.5n 1u
.include $ROOT/benches/iout_measure.inc
.end
