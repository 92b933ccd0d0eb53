* ----------------------------------------------------------------------------
* alsib.spice    ALSIB macro top, hand-written
* ----------------------------------------------------------------------------

.subckt alsib VDD VSS VREF CLK EN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VBB CMP

* divider and tap selector
xdiv  VSS VREF VBB T[31] T[30] T[29] T[28] T[27] T[26] T[25] T[24] T[23] T[22] T[21] T[20] T[19] T[18] T[17] T[16] T[15] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] alsib_divider
xsel  VDD VSS T[31] T[30] T[29] T[28] T[27] T[26] T[25] T[24] T[23] T[22] T[21] T[20] T[19] T[18] T[17] T[16] T[15] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] SENSE SENSE_REF alsib_tapsel

* comparator and regulation logic
xcomp VDD VSS CLK SENSE SENSE_REF DEC alsib_comp
xctrl VDD VSS CLK EN DEC GCLK CMP alsib_ctrl

* pump
xpump VDD VSS GCLK VBB alsib_pump

* estimated wire loads
* The comparator inputs get equal loads, so kickback stays common mode.
cw_clk       CLK       VSS 20f
cw_gclk      GCLK      VSS 15f
cw_dec       DEC       VSS 5f
cw_sense     SENSE     VSS 5f
cw_sense_ref SENSE_REF VSS 5f
cw_vbb       VBB       VSS 30f
cw_cmp       CMP       VSS 5f

.ends alsib
