* Two-way MUTEX: cross-coupled NAND pair, metastability filter, two-inverter output stages
* U1 = NAND(R0, R1N) drives R0N and U2 = NAND(R1, R0N) drives R1N; the feedback input sits at the top of each n stack.
* The G0 filter is MP2 and MN1 (gate R0N, sources R1N and VSS, drain N0); the G1 filter mirrors it.
.subckt mutex2_fc R0 R1 G0 G1 VDD VSS
XU1NB R0N R1N U1S VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XU1NA U1S R0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XU1PA R0N R0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XU1PB R0N R1N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XU2NB R1N R0N U2S VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XU2NA U2S R1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XU2PA R1N R1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XU2PB R1N R0N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMP2 N0 R0N R1N VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMN1 N0 R0N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMP1 N1 R1N R0N VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMN2 N1 R1N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XI0AN G0N N0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XI0AP G0N N0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XI0BN G0 G0N VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XI0BP G0 G0N VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XI1AN G1N N1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XI1AP G1N N1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XI1BN G1 G1N VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XI1BP G1 G1N VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
.ends
