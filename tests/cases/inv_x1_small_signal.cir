* inv_x1 with A low, for the small-signal capacitance of A and of Y
* Models, extracted netlist, temperature, vdd and tolerances come from corner.inc, which the test writes.
* The test drives one of the two AC sources at a time.
.include corner.inc
xdut a y vdd 0 inv_x1
vvdd vdd 0 {vdd}
va a 0 dc 0 ac 0
iy 0 y dc 0 ac 0
.end
