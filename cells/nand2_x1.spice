* Y = !(A & B); the n stack runs from Y through A and B to VSS
.subckt nand2_x1 A B Y VDD VSS
XMNA Y A N1 VSS sg13_lv_nmos w=0.65u l=0.13u ng=1
XMNB N1 B VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends
