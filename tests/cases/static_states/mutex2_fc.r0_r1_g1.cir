* mutex2_fc static state R0&R1&!G0&G1
* Models, extracted netlist, temperature, vdd and tolerances come from corner.inc, which the test writes.
* Both requests high has two stable states; the latch nodes are started in the one that grants G1.
.include corner.inc
xdut r0 r1 g0 g1 vdd 0 mutex2_fc
vvdd vdd 0 {vdd}
vr0 r0 0 {vdd}
vr1 r1 0 {vdd}
.nodeset v(xdut.r0n)=1 v(xdut.r1n)=0
.end
