* Ports of the access_kit_form case: its signal pin A and the rails
.subckt access_kit_form A VDD VSS
.ends
