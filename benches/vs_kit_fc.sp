mutex2_fc against the kit's tied-NOR4 MUTEX, same drivers and loads, one run

* The requests go R0 up, R1 up, R0 down, R1 down, R1 up, R0 up, R1 down, R0 down, one step apart. Every
* event is an arc except the second and the sixth, which find the other request granted.
.param vdd = 1.2
.param step = 2n
.param slew = 100p
.param half = {vdd/2}
.param stop = {9*step}

.include build/extracted/mutex2_fc.spice
.include build/extracted/sg13g2_buf_2.spice
.include build/extracted/sg13g2_inv_1.spice
.include build/extracted/sg13g2_nand2_1.spice
.include build/extracted/sg13g2_nor4_1.spice

* The kit's MUTEX: U1 = NAND(R0, R1N), U2 = NAND(R1, R0N), each grant a NOR4 with its inputs tied
.subckt kit_mutex r0 r1 g0 g1 vdd vss
xu1 r0n r0 r1n vdd vss sg13g2_nand2_1
xu2 r1n r1 r0n vdd vss sg13g2_nand2_1
xg0 g0 r0n r0n r0n r0n vdd vss sg13g2_nor4_1
xg1 g1 r1n r1n r1n r1n vdd vss sg13g2_nor4_1
.ends

* Four sg13g2_inv_1 on each grant
.subckt loads g0 g1 vdd
x0a y0a g0 vdd 0 sg13g2_inv_1
x0b y0b g0 vdd 0 sg13g2_inv_1
x0c y0c g0 vdd 0 sg13g2_inv_1
x0d y0d g0 vdd 0 sg13g2_inv_1
x1a y1a g1 vdd 0 sg13g2_inv_1
x1b y1b g1 vdd 0 sg13g2_inv_1
x1c y1c g1 vdd 0 sg13g2_inv_1
x1d y1d g1 vdd 0 sg13g2_inv_1
.ends

vdrive drive 0 {vdd}
vload load 0 {vdd}

* Straight ramps into the request buffers
va0 a0 0 pwl(0 0 {1*step} 0 {1*step+slew} {vdd} {3*step} {vdd} {3*step+slew} 0
+ {6*step} 0 {6*step+slew} {vdd} {8*step} {vdd} {8*step+slew} 0)
va1 a1 0 pwl(0 0 {2*step} 0 {2*step+slew} {vdd} {4*step} {vdd} {4*step+slew} 0
+ {5*step} 0 {5*step+slew} {vdd} {7*step} {vdd} {7*step+slew} 0)

* The two MUTEXes under test, each on its own supply
vfc supply_fc 0 {vdd}
xbuf0_fc r0_fc a0 drive 0 sg13g2_buf_2
xbuf1_fc r1_fc a1 drive 0 sg13g2_buf_2
xfc r0_fc r1_fc g0_fc g1_fc supply_fc 0 mutex2_fc
xloads_fc g0_fc g1_fc load loads

vkit supply_kit 0 {vdd}
xbuf0_kit r0_kit a0 drive 0 sg13g2_buf_2
xbuf1_kit r1_kit a1 drive 0 sg13g2_buf_2
xkit r0_kit r1_kit g0_kit g1_kit supply_kit 0 kit_mutex
xloads_kit g0_kit g1_kit load loads

* Leakage is taken from copies held in each static state from the start, because after an event the inner
* nodes of the stacks take microseconds to settle. Their requests sit on the rails, where a buffer would hold
* them, and an initial condition sets the latch where both requests are high.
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

vs00_kit s00_kit 0 {vdd}
vs10_kit s10_kit 0 {vdd}
vs01_kit s01_kit 0 {vdd}
vs11g0_kit s11g0_kit 0 {vdd}
vs11g1_kit s11g1_kit 0 {vdd}
xs00_kit 0 0 g0_s00_kit g1_s00_kit s00_kit 0 kit_mutex
xs10_kit drive 0 g0_s10_kit g1_s10_kit s10_kit 0 kit_mutex
xs01_kit 0 drive g0_s01_kit g1_s01_kit s01_kit 0 kit_mutex
xs11g0_kit drive drive g0_s11g0_kit g1_s11g0_kit s11g0_kit 0 kit_mutex
xs11g1_kit drive drive g0_s11g1_kit g1_s11g1_kit s11g1_kit 0 kit_mutex
xloads_s00_kit g0_s00_kit g1_s00_kit load loads
xloads_s10_kit g0_s10_kit g1_s10_kit load loads
xloads_s01_kit g0_s01_kit g1_s01_kit load loads
xloads_s11g0_kit g0_s11g0_kit g1_s11g0_kit load loads
xloads_s11g1_kit g0_s11g1_kit g1_s11g1_kit load loads
.ic v(xs11g0_kit.r0n)=0 v(xs11g0_kit.r1n)={vdd}
.ic v(xs11g1_kit.r0n)={vdd} v(xs11g1_kit.r1n)=0

* Steps of at most 10 ps keep every figure within 0.4 % of a run with 1 ps steps, which takes ten times as
* long. With 20 ps steps the mean delay of mutex2_fc came out 2 % long and its ratio 1 % high.
.tran 10p {stop}

* Crossings at 50 % of the supply. Each must fall within its own event's step, or the run is void.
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

.meas tran t1_r0_kit when v(r0_kit)=half rise=1 from={1*step} to={2*step}
.meas tran t1_g0_kit when v(g0_kit)=half rise=1 from={1*step} to={2*step}
.meas tran t3_r0_kit when v(r0_kit)=half fall=1 from={3*step} to={4*step}
.meas tran t3_g0_kit when v(g0_kit)=half fall=1 from={3*step} to={4*step}
.meas tran t3_g1_kit when v(g1_kit)=half rise=1 from={3*step} to={4*step}
.meas tran t4_r1_kit when v(r1_kit)=half fall=1 from={4*step} to={5*step}
.meas tran t4_g1_kit when v(g1_kit)=half fall=1 from={4*step} to={5*step}
.meas tran t5_r1_kit when v(r1_kit)=half rise=1 from={5*step} to={6*step}
.meas tran t5_g1_kit when v(g1_kit)=half rise=1 from={5*step} to={6*step}
.meas tran t7_r1_kit when v(r1_kit)=half fall=1 from={7*step} to={8*step}
.meas tran t7_g1_kit when v(g1_kit)=half fall=1 from={7*step} to={8*step}
.meas tran t7_g0_kit when v(g0_kit)=half rise=1 from={7*step} to={8*step}
.meas tran t8_r0_kit when v(r0_kit)=half fall=1 from={8*step} to={stop}
.meas tran t8_g0_kit when v(g0_kit)=half fall=1 from={8*step} to={stop}

* Propagation delays, request to grant
.meas tran d1_g0_fc param='t1_g0_fc-t1_r0_fc'
.meas tran d3_g0_fc param='t3_g0_fc-t3_r0_fc'
.meas tran d3_g1_fc param='t3_g1_fc-t3_r0_fc'
.meas tran d4_g1_fc param='t4_g1_fc-t4_r1_fc'
.meas tran d5_g1_fc param='t5_g1_fc-t5_r1_fc'
.meas tran d7_g1_fc param='t7_g1_fc-t7_r1_fc'
.meas tran d7_g0_fc param='t7_g0_fc-t7_r1_fc'
.meas tran d8_g0_fc param='t8_g0_fc-t8_r0_fc'

.meas tran d1_g0_kit param='t1_g0_kit-t1_r0_kit'
.meas tran d3_g0_kit param='t3_g0_kit-t3_r0_kit'
.meas tran d3_g1_kit param='t3_g1_kit-t3_r0_kit'
.meas tran d4_g1_kit param='t4_g1_kit-t4_r1_kit'
.meas tran d5_g1_kit param='t5_g1_kit-t5_r1_kit'
.meas tran d7_g1_kit param='t7_g1_kit-t7_r1_kit'
.meas tran d7_g0_kit param='t7_g0_kit-t7_r1_kit'
.meas tran d8_g0_kit param='t8_g0_kit-t8_r0_kit'

* Supply current of each static state, after the first step; a source's current is negative when it delivers
.meas tran i00_fc avg i(vs00_fc) from={1*step} to={stop}
.meas tran i10_fc avg i(vs10_fc) from={1*step} to={stop}
.meas tran i01_fc avg i(vs01_fc) from={1*step} to={stop}
.meas tran i11g0_fc avg i(vs11g0_fc) from={1*step} to={stop}
.meas tran i11g1_fc avg i(vs11g1_fc) from={1*step} to={stop}

.meas tran i00_kit avg i(vs00_kit) from={1*step} to={stop}
.meas tran i10_kit avg i(vs10_kit) from={1*step} to={stop}
.meas tran i01_kit avg i(vs01_kit) from={1*step} to={stop}
.meas tran i11g0_kit avg i(vs11g0_kit) from={1*step} to={stop}
.meas tran i11g1_kit avg i(vs11g1_kit) from={1*step} to={stop}

* Charge from each MUTEX's supply over the step of each arc
.meas tran q1_fc integ i(vfc) from={1*step} to={2*step}
.meas tran q3_fc integ i(vfc) from={3*step} to={4*step}
.meas tran q4_fc integ i(vfc) from={4*step} to={5*step}
.meas tran q5_fc integ i(vfc) from={5*step} to={6*step}
.meas tran q7_fc integ i(vfc) from={7*step} to={8*step}
.meas tran q8_fc integ i(vfc) from={8*step} to={stop}

.meas tran q1_kit integ i(vkit) from={1*step} to={2*step}
.meas tran q3_kit integ i(vkit) from={3*step} to={4*step}
.meas tran q4_kit integ i(vkit) from={4*step} to={5*step}
.meas tran q5_kit integ i(vkit) from={5*step} to={6*step}
.meas tran q7_kit integ i(vkit) from={7*step} to={8*step}
.meas tran q8_kit integ i(vkit) from={8*step} to={stop}

* Energy of each arc, less the standing current of the state that it ends in over the step
.meas tran e1_fc param='-vdd*(q1_fc-i10_fc*step)'
.meas tran e3_fc param='-vdd*(q3_fc-i01_fc*step)'
.meas tran e4_fc param='-vdd*(q4_fc-i00_fc*step)'
.meas tran e5_fc param='-vdd*(q5_fc-i01_fc*step)'
.meas tran e7_fc param='-vdd*(q7_fc-i10_fc*step)'
.meas tran e8_fc param='-vdd*(q8_fc-i00_fc*step)'

.meas tran e1_kit param='-vdd*(q1_kit-i10_kit*step)'
.meas tran e3_kit param='-vdd*(q3_kit-i01_kit*step)'
.meas tran e4_kit param='-vdd*(q4_kit-i00_kit*step)'
.meas tran e5_kit param='-vdd*(q5_kit-i01_kit*step)'
.meas tran e7_kit param='-vdd*(q7_kit-i10_kit*step)'
.meas tran e8_kit param='-vdd*(q8_kit-i00_kit*step)'

* Means over the eight delays, the six arcs and the five static states
.meas tran fc_tpd_ps param='(d1_g0_fc+d3_g0_fc+d3_g1_fc+d4_g1_fc+d5_g1_fc+d7_g1_fc+d7_g0_fc+d8_g0_fc)/8*1e12'
.meas tran kit_tpd_ps param='(d1_g0_kit+d3_g0_kit+d3_g1_kit+d4_g1_kit+d5_g1_kit+d7_g1_kit+d7_g0_kit+d8_g0_kit)/8*1e12'
.meas tran fc_ept_fj param='(e1_fc+e3_fc+e4_fc+e5_fc+e7_fc+e8_fc)/6*1e15'
.meas tran kit_ept_fj param='(e1_kit+e3_kit+e4_kit+e5_kit+e7_kit+e8_kit)/6*1e15'
.meas tran fc_leak_pw param='-vdd*(i00_fc+i10_fc+i01_fc+i11g0_fc+i11g1_fc)/5*1e12'
.meas tran kit_leak_pw param='-vdd*(i00_kit+i10_kit+i01_kit+i11g0_kit+i11g1_kit)/5*1e12'

.meas tran tpd_ratio param='fc_tpd_ps/kit_tpd_ps'
.meas tran ept_ratio param='fc_ept_fj/kit_ept_fj'
.meas tran leak_ratio param='fc_leak_pw/kit_leak_pw'

.end
