mutex2_dft in test mode: the loser's filter input with each winner, read on the labelled nets X0 and X1

.param vdd = 1.2
.include build/extracted/mutex2_dft.spice
.include benches/midrail.inc

* X1 is the loser's input while R0 wins, and X0 while R1 wins. The waveforms are kept in the run's folder for
* the test-mode document's plot.
.control
run
meas tran x1_volts find v(xdut.x1) at=$&read_r0
meas tran x0_volts find v(xdut.x0) at=$&read_r1
let filter_in = x1_volts / supply
print filter_in
let filter_in = x0_volts / supply
print filter_in
set wr_singlescale
set wr_vecnames
wrdata midrail_inputs.txt v(m) v(r0) v(r1) v(xdut.x0) v(xdut.x1) v(g0) v(g1) i(vvdd)
.endc

.end
