* small cell library for the netlist tests, pins in the kit's order

.subckt sg13g2_inv_1 Y A VDD VSS
RP Y VDD 10k
RN Y VSS 10k
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
RP Y VDD 10k
RN Y VSS 10k
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
RP Q VDD 10k
RN Q VSS 10k
.ends

.subckt sg13g2_unused_1 Y A VDD VSS
RP Y VDD 10k
.ends
