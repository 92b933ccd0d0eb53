* The cells of bench pump
* alsib_pump, extracted by Magic
.subckt alsib_pump VDD VSS GCLK VBB
.ends
