* tielo static state only
* Models, extracted netlist, temperature, vdd and tolerances come from corner.inc, which the test writes.
.include corner.inc
xdut l_lo vdd 0 tielo
vvdd vdd 0 {vdd}
.end
