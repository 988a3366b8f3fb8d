* Well and substrate ties, no device
.subckt tap VDD VSS
.ends
