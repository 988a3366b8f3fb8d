* L_HI = 1; MN holds NET_LOW near VSS and MP passes VDD to L_HI
* Both are narrow, as only leakage flows through them and L_HI drives no DC load. A drain column
* of a device narrower than 0.31 um takes no contact clear of the VSS rail, so the diode is 0.40 um.
.subckt tiehi L_HI VDD VSS
XMN NET_LOW NET_LOW VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XMP L_HI NET_LOW VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends
