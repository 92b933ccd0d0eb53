ALSIB offset: untrimmed trip level of divider, selector and comparator
* ----------------------------------------------------------------------------
* offset.sp    Untrimmed trip level and offset at one code
* ----------------------------------------------------------------------------

.param trim = 16

* expected trip level of the code from the nominal divider ratios (V)
.param ratio  = {1/2.2 + (trim-16)/512}
.param centre = {-vref*ratio/(1-ratio)}

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

vdd   VDD  0 {vdd}
vref  VREF 0 {vref}
vss   VSS  0 0

* 50 MHz clock through an hd buffer, first rising edge near 10 ns
vclk  CLK_SRC 0 pulse 0 {vdd} 10n 100p 100p 9.9n 20n
xclk  CLK_SRC VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_1

* code pins from the trim parameter through hd buffers
vt4   TRIM_SRC4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3   TRIM_SRC3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2   TRIM_SRC2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1   TRIM_SRC1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0   TRIM_SRC0 0 {vdd*(trim-2*floor(trim/2))}
xt4   TRIM_SRC4 VSS VSS VDD VDD TRIM[4] sky130_fd_sc_hd__buf_1
xt3   TRIM_SRC3 VSS VSS VDD VDD TRIM[3] sky130_fd_sc_hd__buf_1
xt2   TRIM_SRC2 VSS VSS VDD VDD TRIM[2] sky130_fd_sc_hd__buf_1
xt1   TRIM_SRC1 VSS VSS VDD VDD TRIM[1] sky130_fd_sc_hd__buf_1
xt0   TRIM_SRC0 VSS VSS VDD VDD TRIM[0] sky130_fd_sc_hd__buf_1

* pump held off
ren   EN VSS 1k

* VBB ramped upwards across +/-75 mV about the expected trip level
vbb   VBB_SRC 0 pwl 0 {centre-0.075} 1.5u {centre+0.075}
rbb   VBB_SRC VBB 1k

* ----------------------------------------------------------------------------
* Sense path and regulation logic, wired as in the macro top
* ----------------------------------------------------------------------------

xdiv  VSS VREF VBB T[31] T[30] T[29] T[28] T[27] T[26] T[25] T[24] T[23] T[22] T[21] T[20] T[19] T[18] T[17] T[16] T[15] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] alsib_divider
xsel  VDD VSS T[31] T[30] T[29] T[28] T[27] T[26] T[25] T[24] T[23] T[22] T[21] T[20] T[19] T[18] T[17] T[16] T[15] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SENSE SENSE_REF alsib_tapsel
xcomp VDD VSS CLK SENSE SENSE_REF DEC alsib_comp
xctrl VDD VSS CLK EN DEC GCLK CMP alsib_ctrl

* estimated wire loads, as in the macro top
cw_clk       CLK       VSS 20f
cw_gclk      GCLK      VSS 15f
cw_dec       DEC       VSS 5f
cw_sense     SENSE     VSS 5f
cw_sense_ref SENSE_REF VSS 5f
cw_vbb       VBB       VSS 30f
cw_cmp       CMP       VSS 5f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* CMP is DEC registered at the falling edge of CLK, so the evaluation that
* first asks for a burst is the last rising edge of CLK before CMP rises.
* The code is read back from the TRIM sources.
*
* The latch resolves a few mV in a few hundred ps. The default reltol of 1e-3
* moved the level by up to 30 mV at ff_85_1v98, so reltol is 1e-4.

.save v(CLK) v(CMP) v(VBB) v(VDD) v(VREF) v(TRIM_SRC4) v(TRIM_SRC3) v(TRIM_SRC2) v(TRIM_SRC1) v(TRIM_SRC0)
.options reltol=1e-4
.tran 0.1n 1.5u

.include $ROOT/benches/offset_measure.inc

.end
