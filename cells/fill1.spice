* Rails and wells only
.subckt fill1 VDD VSS
.ends
