* Ports of the access_one_point_inner case: its signal pin A and the rails
.subckt access_one_point_inner A VDD VSS
.ends
