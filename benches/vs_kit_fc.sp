mutex2_fc against the kit's tied-NOR4 MUTEX, same drivers and loads, one run

* Requests, drivers, loads, run length and the kit MUTEX with its measures come from vs_kit.inc
.param vdd = 1.2
.include build/extracted/mutex2_fc.spice
.include benches/vs_kit.inc

vfc supply_fc 0 {vdd}
xbuf0_fc r0_fc a0 drive 0 sg13g2_buf_2
xbuf1_fc r1_fc a1 drive 0 sg13g2_buf_2
xfc r0_fc r1_fc g0_fc g1_fc supply_fc 0 mutex2_fc
xloads_fc g0_fc g1_fc load loads

* Copies held in each static state, as the kit's are
vs00_fc s00_fc 0 {vdd}
vs10_fc s10_fc 0 {vdd}
vs01_fc s01_fc 0 {vdd}
vs11g0_fc s11g0_fc 0 {vdd}
vs11g1_fc s11g1_fc 0 {vdd}
xs00_fc 0 0 g0_s00_fc g1_s00_fc s00_fc 0 mutex2_fc
xs10_fc drive 0 g0_s10_fc g1_s10_fc s10_fc 0 mutex2_fc
xs01_fc 0 drive g0_s01_fc g1_s01_fc s01_fc 0 mutex2_fc
xs11g0_fc drive drive g0_s11g0_fc g1_s11g0_fc s11g0_fc 0 mutex2_fc
xs11g1_fc drive drive g0_s11g1_fc g1_s11g1_fc s11g1_fc 0 mutex2_fc
xloads_s00_fc g0_s00_fc g1_s00_fc load loads
xloads_s10_fc g0_s10_fc g1_s10_fc load loads
xloads_s01_fc g0_s01_fc g1_s01_fc load loads
xloads_s11g0_fc g0_s11g0_fc g1_s11g0_fc load loads
xloads_s11g1_fc g0_s11g1_fc g1_s11g1_fc load loads
.ic v(xs11g0_fc.r0n)=0 v(xs11g0_fc.r1n)={vdd}
.ic v(xs11g1_fc.r0n)={vdd} v(xs11g1_fc.r1n)=0

* Measures as the kit's. Each crossing must fall within its own event's step, or the run is void.
.meas tran t1_r0_fc when v(r0_fc)=half rise=1 from={1*step} to={2*step}
.meas tran t1_g0_fc when v(g0_fc)=half rise=1 from={1*step} to={2*step}
.meas tran t3_r0_fc when v(r0_fc)=half fall=1 from={3*step} to={4*step}
.meas tran t3_g0_fc when v(g0_fc)=half fall=1 from={3*step} to={4*step}
.meas tran t3_g1_fc when v(g1_fc)=half rise=1 from={3*step} to={4*step}
.meas tran t4_r1_fc when v(r1_fc)=half fall=1 from={4*step} to={5*step}
.meas tran t4_g1_fc when v(g1_fc)=half fall=1 from={4*step} to={5*step}
.meas tran t5_r1_fc when v(r1_fc)=half rise=1 from={5*step} to={6*step}
.meas tran t5_g1_fc when v(g1_fc)=half rise=1 from={5*step} to={6*step}
.meas tran t7_r1_fc when v(r1_fc)=half fall=1 from={7*step} to={8*step}
.meas tran t7_g1_fc when v(g1_fc)=half fall=1 from={7*step} to={8*step}
.meas tran t7_g0_fc when v(g0_fc)=half rise=1 from={7*step} to={8*step}
.meas tran t8_r0_fc when v(r0_fc)=half fall=1 from={8*step} to={stop}
.meas tran t8_g0_fc when v(g0_fc)=half fall=1 from={8*step} to={stop}

* Propagation delays, request to grant
.meas tran d1_g0_fc param='t1_g0_fc-t1_r0_fc'
.meas tran d3_g0_fc param='t3_g0_fc-t3_r0_fc'
.meas tran d3_g1_fc param='t3_g1_fc-t3_r0_fc'
.meas tran d4_g1_fc param='t4_g1_fc-t4_r1_fc'
.meas tran d5_g1_fc param='t5_g1_fc-t5_r1_fc'
.meas tran d7_g1_fc param='t7_g1_fc-t7_r1_fc'
.meas tran d7_g0_fc param='t7_g0_fc-t7_r1_fc'
.meas tran d8_g0_fc param='t8_g0_fc-t8_r0_fc'

* Supply current of each static state, after the first step; a source's current is negative when it delivers
.meas tran i00_fc avg i(vs00_fc) from={1*step} to={stop}
.meas tran i10_fc avg i(vs10_fc) from={1*step} to={stop}
.meas tran i01_fc avg i(vs01_fc) from={1*step} to={stop}
.meas tran i11g0_fc avg i(vs11g0_fc) from={1*step} to={stop}
.meas tran i11g1_fc avg i(vs11g1_fc) from={1*step} to={stop}

* Charge from the supply over the step of each arc
.meas tran q1_fc integ i(vfc) from={1*step} to={2*step}
.meas tran q3_fc integ i(vfc) from={3*step} to={4*step}
.meas tran q4_fc integ i(vfc) from={4*step} to={5*step}
.meas tran q5_fc integ i(vfc) from={5*step} to={6*step}
.meas tran q7_fc integ i(vfc) from={7*step} to={8*step}
.meas tran q8_fc integ i(vfc) from={8*step} to={stop}

* Energy of each arc, less the standing current of the state that it ends in over the step
.meas tran e1_fc param='-vdd*(q1_fc-i10_fc*step)'
.meas tran e3_fc param='-vdd*(q3_fc-i01_fc*step)'
.meas tran e4_fc param='-vdd*(q4_fc-i00_fc*step)'
.meas tran e5_fc param='-vdd*(q5_fc-i01_fc*step)'
.meas tran e7_fc param='-vdd*(q7_fc-i10_fc*step)'
.meas tran e8_fc param='-vdd*(q8_fc-i00_fc*step)'

* Means over the eight delays, the six arcs and the five static states
.meas tran fc_tpd_ps param='(d1_g0_fc+d3_g0_fc+d3_g1_fc+d4_g1_fc+d5_g1_fc+d7_g1_fc+d7_g0_fc+d8_g0_fc)/8*1e12'
.meas tran fc_ept_fj param='(e1_fc+e3_fc+e4_fc+e5_fc+e7_fc+e8_fc)/6*1e15'
.meas tran fc_leak_pw param='-vdd*(i00_fc+i10_fc+i01_fc+i11g0_fc+i11g1_fc)/5*1e12'

* Ours over the kit's
.meas tran tpd_ratio param='fc_tpd_ps/kit_tpd_ps'
.meas tran ept_ratio param='fc_ept_fj/kit_ept_fj'
.meas tran leak_ratio param='fc_leak_pw/kit_leak_pw'

.end
