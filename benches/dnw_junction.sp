ALSIB deep n-well junction charge check
* ----------------------------------------------------------------------------
* dnw_junction.sp    Net charge of diode_pw2dn in periodic reverse bias
* ----------------------------------------------------------------------------

* deep n-well on VDD, p-well of one transfer well (160 um2, 52 um)
vdnw dnw 0 {vdd}
xd1  pw dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=160e-12 perim=52e-6

* well kicked by one supply through 20 fF, held near -1 V by 1 MOhm
vdrv  drv 0 pulse(0 {-vdd} 1n 0.1n 0.1n 9.9n 20n)
ckick drv pw 20f
rhold pw hold 1meg
vhold hold 0 -1.0

.save i(vdnw) v(pw)

* A junction in reverse bias returns every charge it takes, so the net
* charge over whole periods must be nil at any step and integration method.
.control
.include $ROOT/benches/junction_measure.inc
quit
.endc

.end
