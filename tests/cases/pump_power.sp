Known-answer deck for the pump power measure
* ----------------------------------------------------------------------------
* pump_power.sp    45 uA from VDD and 1.5 uA from VREF in the window
* ----------------------------------------------------------------------------

.param vdd = 1.8
.param vref = 1.2
.param t_enable = 5n

* 45 uA in the window, and 450 uA only before it
vsup  vdd_src 0 1.8
rload vdd_src 0 40k
iearly vdd_src 0 pwl(0 450u 2.4u 450u 2.45u 0)
vrefs vref_src 0 1.2
rref  vref_src 0 800k

.tran 1n 4.02u
.include $ROOT/benches/pump_power.inc
.end
