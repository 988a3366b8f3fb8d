* The ports of the kit's sg13g2_inv_1, in the order of its extracted netlist
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
