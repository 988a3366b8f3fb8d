* Ports of the access_via1_near case: its signal pin A and the rails
.subckt access_via1_near A VDD VSS
.ends
