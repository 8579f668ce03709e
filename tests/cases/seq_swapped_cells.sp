* Cell library with pin orders unlike the kit's, for the converter tests
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 D CLK
+ RESET_B Q VSS VDD
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
.subckt sg13g2_nand2_1 Y B A VDD VSS
.ends
