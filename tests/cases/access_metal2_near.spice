* Ports of the access_metal2_near case: its signal pin A and the rails
.subckt access_metal2_near A VDD VSS
.ends
