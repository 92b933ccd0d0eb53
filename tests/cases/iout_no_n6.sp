Iout measure on a deck without N6
* ----------------------------------------------------------------------------
* iout_no_n6.sp    Gate drive of N5 alone
* ----------------------------------------------------------------------------

.param vdd = 1.8

vbb   vbb 0 -1.0
iload vbb 0 100u

.subckt gates
vn5 n5 0 pulse(-1.0 3.0 0.5u 1n 1n 8n 20n)
.ends gates
xpump gates

.tran 0.5n 1u
.include $ROOT/benches/iout_measure.inc
.end
