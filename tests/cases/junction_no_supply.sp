junction measure, no deep n-well supply
* ----------------------------------------------------------------------------
* junction_no_supply.sp    The supply vdnw is missing
* ----------------------------------------------------------------------------

vother dnw 0 1.8
iload dnw 0 1u
vpw pw 0 pulse(-1 -1.5 1n 0.1n 0.1n 9.9n 20n)

.control
.include $ROOT/benches/junction_measure.inc
quit
.endc

.end
