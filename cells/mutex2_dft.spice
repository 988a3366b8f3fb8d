* Two-way testable MUTEX: cross-coupled NAND pair, inverters U5 and U6 onto the filter inputs X0 and X1,
* and a filter on each grant. M low is test mode, in which MP5 and MP6 pull X0 and X1 toward mid-rail.
* U5 = !R0N with a second pull-down, XU5NR over XU5NM, that works only while M is high. It lowers U5's switching
* level below the latch's metastable level without adding test-mode current (design review case T1).
* The G0 filter is MP1 (gate X1, source X0) and MN1 in two fingers, with MN4 on R0N holding G0 low.
* MN4 is of the least width, so that MP1 with its source stuck at VDD lifts G0 above mid-rail at rest and
* the fault stays detectable; a wider MN4 holds G0 near 0.16 VDD against it.
* The G1 filter mirrors it with MP2, MN2 and MN5.
.subckt mutex2_dft R0 R1 M G0 G1 VDD VSS
XU1NB R0N R1N U1S VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XU1NA U1S R0 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XU1PA R0N R0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XU1PB R0N R1N VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XU2NB R1N R0N U2S VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XU2NA U2S R1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XU2PA R1N R1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XU2PB R1N R0N VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XU5P X0 R0N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XU5N X0 R0N VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XU5NR X0 R0N U5S VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XU5NM U5S M VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XU6P X1 R1N VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XU6N X1 R1N VSS VSS sg13_lv_nmos w=0.30u l=0.26u ng=1
XU6NR X1 R1N U6S VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XU6NM U6S M VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMP5 X0 M VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMP6 X1 M VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMP1 G0 X1 X0 VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMN1A G0 X1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMN1B G0 X1 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMN4 G0 R0N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP2 G1 X0 X1 VDD sg13_lv_pmos w=0.66u l=0.13u ng=1
XMN2A G1 X0 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMN2B G1 X0 VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XMN5 G1 R1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
