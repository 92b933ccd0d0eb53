ALSIB divider: current, step response and settling of tap 16
* ----------------------------------------------------------------------------
* divider.sp    Divider current, tap 16 step and settling
* ----------------------------------------------------------------------------

.param t_step = 9n

* ============================================================================
* Sense path
* ============================================================================
* Divider, selector and comparator at code 16, loaded as in the macro top.
* Each copy has its own clock and code buffers, so no copy's kickback
* reaches another through a shared line.

.subckt sense_path VDD VSS CLK_SRC HIGH LOW VREF VBB TAP
xclk  CLK_SRC VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_1
xt4   HIGH VSS VSS VDD VDD TRIM[4] sky130_fd_sc_hd__buf_1
xt3   LOW  VSS VSS VDD VDD TRIM[3] sky130_fd_sc_hd__buf_1
xt2   LOW  VSS VSS VDD VDD TRIM[2] sky130_fd_sc_hd__buf_1
xt1   LOW  VSS VSS VDD VDD TRIM[1] sky130_fd_sc_hd__buf_1
xt0   LOW  VSS VSS VDD VDD TRIM[0] sky130_fd_sc_hd__buf_1

xdiv  VSS VREF VBB T[31] T[30] T[29] T[28] T[27] T[26] T[25] T[24] T[23] T[22] T[21] T[20] T[19] T[18] T[17] T[16] T[15] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] alsib_divider
xsel  VDD VSS T[31] T[30] T[29] T[28] T[27] T[26] T[25] T[24] T[23] T[22] T[21] T[20] T[19] T[18] T[17] T[16] T[15] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SENSE SENSE_REF alsib_tapsel
xcomp VDD VSS CLK SENSE SENSE_REF DEC alsib_comp
rtap  T[16] TAP 1

* estimated wire loads, as in the macro top
cw_clk       CLK       VSS 20f
cw_dec       DEC       VSS 5f
cw_sense     SENSE     VSS 5f
cw_sense_ref SENSE_REF VSS 5f
.ends sense_path

* ============================================================================
* Supplies and stimulus
* ============================================================================

vdd   VDD  0 {vdd}
vss   VSS  0 0
vclk  CLK_SRC 0 pulse 0 {vdd} 10n 100p 100p 9.9n 20n
vhigh HIGH 0 {vdd}
vlow  LOW  0 0

* burst: VBB at -1.02 V steps by -45 mV in 1 ns at 200 ns
vref  VREF    0 {vref}
vbb   VBB_SRC 0 pwl 0 -1.02 200n -1.02 201n -1.065
rbb   VBB_SRC VBB 100
xburst VDD VSS CLK_SRC HIGH LOW VREF VBB T[16] sense_path

* force: VBB from 0 V to -1.000 V through 1 kOhm into 100 pF, and a copy held there
vreff  VREF_FORCE 0 {vref}
vforce FORCE_SRC 0 pwl 0 0 {t_step} 0 {t_step + 1n} -1.000
rforce FORCE_SRC VBB_FORCE 1k
cforce VBB_FORCE 0 100p
xforce VDD VSS CLK_SRC HIGH LOW VREF_FORCE VBB_FORCE TB[16] sense_path

vrefh  VREF_HELD 0 {vref}
vheld  HELD_SRC 0 -1.000
rheld  HELD_SRC VBB_HELD 1k
cheld  VBB_HELD 0 100p
xheld  VDD VSS CLK_SRC HIGH LOW VREF_HELD VBB_HELD TH[16] sense_path

* reference: VREF from 0 V to 1.2 V through 100 Ohm with VBB at 0 V, and a copy held there
vramp  RAMP_SRC 0 pwl 0 0 {t_step} 0 {t_step + 1n} {vref}
rramp  RAMP_SRC VREF_STEP 100
vzero  ZERO_SRC 0 0
rzero  ZERO_SRC VBB_ZERO 1k
czero  VBB_ZERO 0 100p
xstep  VDD VSS CLK_SRC HIGH LOW VREF_STEP VBB_ZERO TR[16] sense_path

vrefq  VREF_QUIET 0 {vref}
rzeroq ZERO_SRC VBB_QUIET 1k
czeroq VBB_QUIET 0 100p
xquiet VDD VSS CLK_SRC HIGH LOW VREF_QUIET VBB_QUIET TQ[16] sense_path

* ============================================================================
* Run and figures
* ============================================================================
* The step is read just before the comparator first looks after a pump
* transfer, and again about 300 ns later, where the next trip comes. The
* settling is read 1 us after each large step, 1 ns before a rising CLK edge.

.save v(T[16]) v(VBB) i(vref) v(TB[16]) v(TH[16]) v(TR[16]) v(TQ[16])
.tran 0.2n 1.02u

.include $ROOT/benches/divider_measure.inc
.include $ROOT/benches/divider_settle_measure.inc

.end
