* L_LO = 0; MP holds NET_HIGH near VDD and MN passes VSS to L_LO
* Both are narrow, as only leakage flows through them and L_LO drives no DC load. A drain column
* of a device narrower than 0.31 um takes no contact clear of the VDD rail, so the diode is 0.40 um.
.subckt tielo L_LO VDD VSS
XMP NET_HIGH NET_HIGH VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XMN L_LO NET_HIGH VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
.ends
