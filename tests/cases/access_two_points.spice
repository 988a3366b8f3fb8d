* Ports of the access_two_points case: its signal pin A and the rails
.subckt access_two_points A VDD VSS
.ends
