* The cells of bench divider
.subckt alsib_divider VREF VBB
.ends
