* Ports of the access_one_point case: its signal pin A and the rails
.subckt access_one_point A VDD VSS
.ends
