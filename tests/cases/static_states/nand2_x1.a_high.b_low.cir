* nand2_x1 static state A&!B
* Models, extracted netlist, temperature, vdd and tolerances come from corner.inc, which the test writes.
.include corner.inc
xdut a b y vdd 0 nand2_x1
vvdd vdd 0 {vdd}
va a 0 {vdd}
vb b 0 0
.end
