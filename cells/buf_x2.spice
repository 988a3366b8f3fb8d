* X = A; the first inverter drives XN, and XN drives X through two fingers in parallel on each side
.subckt buf_x2 A X VDD VSS
XMNA XN A VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1
XMPA XN A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XMN1 X XN VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1
XMN2 X XN VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1
XMP1 X XN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XMP2 X XN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends
