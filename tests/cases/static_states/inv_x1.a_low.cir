* inv_x1 static state !A
* Models, extracted netlist, temperature, vdd and tolerances come from corner.inc, which the test writes.
.include corner.inc
xdut a y vdd 0 inv_x1
vvdd vdd 0 {vdd}
va a 0 0
.end
