junction measure, known current
* ----------------------------------------------------------------------------
* junction_known.sp    1 uA out of vdnw for 200 ns, 0.5 V swing on pw
* ----------------------------------------------------------------------------

vdnw dnw 0 1.8
iload dnw 0 1u
vpw pw 0 pulse(-1 -1.5 1n 0.1n 0.1n 9.9n 20n)

.control
.include $ROOT/benches/junction_measure.inc
quit
.endc

.end
