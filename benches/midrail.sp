mutex2_dft in test mode on its ports: both grants and the supply current with each winner and at rest

.param vdd = 1.2
.include build/extracted/mutex2_dft.spice
.include benches/midrail.inc

* Each grant as a share of VDD and the supply current in uA, once for each state
.control
run
foreach read $&read_r0 $&read_r1 $&read_rest
  meas tran g0_volts find v(g0) at=$read
  meas tran g1_volts find v(g1) at=$read
  meas tran supply_amperes find i(vvdd) at=$read
  let grant = g0_volts / supply
  print grant
  let grant = g1_volts / supply
  print grant
  let test_current_ua = -supply_amperes * 1e6
  print test_current_ua
end
.endc

.end
