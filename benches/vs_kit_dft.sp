mutex2_dft in normal mode against the kit's tied-NOR4 MUTEX, same drivers and loads, one run

* Requests, drivers, loads, run length and the kit MUTEX with its measures come from vs_kit.inc
.param vdd = 1.2
.include build/extracted/mutex2_dft.spice
.include benches/vs_kit.inc

* M is held high from the request buffers' supply throughout, in the MUTEX under test and in every copy, so
* all arcs and static states are of normal mode (design review R3)
vdft supply_dft 0 {vdd}
xbuf0_dft r0_dft a0 drive 0 sg13g2_buf_2
xbuf1_dft r1_dft a1 drive 0 sg13g2_buf_2
xdft r0_dft r1_dft drive g0_dft g1_dft supply_dft 0 mutex2_dft
xloads_dft g0_dft g1_dft load loads

* Copies held in each static state, as the kit's are, each with M high
vs00_dft s00_dft 0 {vdd}
vs10_dft s10_dft 0 {vdd}
vs01_dft s01_dft 0 {vdd}
vs11g0_dft s11g0_dft 0 {vdd}
vs11g1_dft s11g1_dft 0 {vdd}
xs00_dft 0 0 drive g0_s00_dft g1_s00_dft s00_dft 0 mutex2_dft
xs10_dft drive 0 drive g0_s10_dft g1_s10_dft s10_dft 0 mutex2_dft
xs01_dft 0 drive drive g0_s01_dft g1_s01_dft s01_dft 0 mutex2_dft
xs11g0_dft drive drive drive g0_s11g0_dft g1_s11g0_dft s11g0_dft 0 mutex2_dft
xs11g1_dft drive drive drive g0_s11g1_dft g1_s11g1_dft s11g1_dft 0 mutex2_dft
xloads_s00_dft g0_s00_dft g1_s00_dft load loads
xloads_s10_dft g0_s10_dft g1_s10_dft load loads
xloads_s01_dft g0_s01_dft g1_s01_dft load loads
xloads_s11g0_dft g0_s11g0_dft g1_s11g0_dft load loads
xloads_s11g1_dft g0_s11g1_dft g1_s11g1_dft load loads
.ic v(xs11g0_dft.r0n)=0 v(xs11g0_dft.r1n)={vdd}
.ic v(xs11g1_dft.r0n)={vdd} v(xs11g1_dft.r1n)=0

* Measures as the kit's. Each crossing must fall within its own event's step, or the run is void.
.meas tran t1_r0_dft when v(r0_dft)=half rise=1 from={1*step} to={2*step}
.meas tran t1_g0_dft when v(g0_dft)=half rise=1 from={1*step} to={2*step}
.meas tran t3_r0_dft when v(r0_dft)=half fall=1 from={3*step} to={4*step}
.meas tran t3_g0_dft when v(g0_dft)=half fall=1 from={3*step} to={4*step}
.meas tran t3_g1_dft when v(g1_dft)=half rise=1 from={3*step} to={4*step}
.meas tran t4_r1_dft when v(r1_dft)=half fall=1 from={4*step} to={5*step}
.meas tran t4_g1_dft when v(g1_dft)=half fall=1 from={4*step} to={5*step}
.meas tran t5_r1_dft when v(r1_dft)=half rise=1 from={5*step} to={6*step}
.meas tran t5_g1_dft when v(g1_dft)=half rise=1 from={5*step} to={6*step}
.meas tran t7_r1_dft when v(r1_dft)=half fall=1 from={7*step} to={8*step}
.meas tran t7_g1_dft when v(g1_dft)=half fall=1 from={7*step} to={8*step}
.meas tran t7_g0_dft when v(g0_dft)=half rise=1 from={7*step} to={8*step}
.meas tran t8_r0_dft when v(r0_dft)=half fall=1 from={8*step} to={stop}
.meas tran t8_g0_dft when v(g0_dft)=half fall=1 from={8*step} to={stop}

* Propagation delays, request to grant
.meas tran d1_g0_dft param='t1_g0_dft-t1_r0_dft'
.meas tran d3_g0_dft param='t3_g0_dft-t3_r0_dft'
.meas tran d3_g1_dft param='t3_g1_dft-t3_r0_dft'
.meas tran d4_g1_dft param='t4_g1_dft-t4_r1_dft'
.meas tran d5_g1_dft param='t5_g1_dft-t5_r1_dft'
.meas tran d7_g1_dft param='t7_g1_dft-t7_r1_dft'
.meas tran d7_g0_dft param='t7_g0_dft-t7_r1_dft'
.meas tran d8_g0_dft param='t8_g0_dft-t8_r0_dft'

* Supply current of each static state, after the first step; a source's current is negative when it delivers
.meas tran i00_dft avg i(vs00_dft) from={1*step} to={stop}
.meas tran i10_dft avg i(vs10_dft) from={1*step} to={stop}
.meas tran i01_dft avg i(vs01_dft) from={1*step} to={stop}
.meas tran i11g0_dft avg i(vs11g0_dft) from={1*step} to={stop}
.meas tran i11g1_dft avg i(vs11g1_dft) from={1*step} to={stop}

* Charge from the supply over the step of each arc
.meas tran q1_dft integ i(vdft) from={1*step} to={2*step}
.meas tran q3_dft integ i(vdft) from={3*step} to={4*step}
.meas tran q4_dft integ i(vdft) from={4*step} to={5*step}
.meas tran q5_dft integ i(vdft) from={5*step} to={6*step}
.meas tran q7_dft integ i(vdft) from={7*step} to={8*step}
.meas tran q8_dft integ i(vdft) from={8*step} to={stop}

* Energy of each arc, less the standing current of the state that it ends in over the step
.meas tran e1_dft param='-vdd*(q1_dft-i10_dft*step)'
.meas tran e3_dft param='-vdd*(q3_dft-i01_dft*step)'
.meas tran e4_dft param='-vdd*(q4_dft-i00_dft*step)'
.meas tran e5_dft param='-vdd*(q5_dft-i01_dft*step)'
.meas tran e7_dft param='-vdd*(q7_dft-i10_dft*step)'
.meas tran e8_dft param='-vdd*(q8_dft-i00_dft*step)'

* Means over the eight delays, the six arcs and the five static states
.meas tran dft_tpd_ps param='(d1_g0_dft+d3_g0_dft+d3_g1_dft+d4_g1_dft+d5_g1_dft+d7_g1_dft+d7_g0_dft+d8_g0_dft)/8*1e12'
.meas tran dft_ept_fj param='(e1_dft+e3_dft+e4_dft+e5_dft+e7_dft+e8_dft)/6*1e15'
.meas tran dft_leak_pw param='-vdd*(i00_dft+i10_dft+i01_dft+i11g0_dft+i11g1_dft)/5*1e12'

* Ours over the kit's
.meas tran tpd_ratio param='dft_tpd_ps/kit_tpd_ps'
.meas tran ept_ratio param='dft_ept_fj/kit_ept_fj'
.meas tran leak_ratio param='dft_leak_pw/kit_leak_pw'

.end
