* tiehi static state only
* Models, extracted netlist, temperature, vdd and tolerances come from corner.inc, which the test writes.
.include corner.inc
xdut l_hi vdd 0 tiehi
vvdd vdd 0 {vdd}
.end
