* three cells in the kit's pin style, transistors left out
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.SUBCKT sg13g2_tiehi L_HI VDD VSS
.ENDS
