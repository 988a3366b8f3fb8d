mutex2_dft held at its balance offset with M high, one mismatch sample a run (design review case S1)

.param vdd = 1.2
.include build/extracted/mutex2_dft.spice
.include build/extracted/sg13g2_buf_2.spice
.include build/extracted/sg13g2_inv_1.spice

.param start = 100p
.param slew = 100p

vdrive drive 0 {vdd}
vload load 0 {vdd}
vdft supply 0 {vdd}

* The requests are clamped ramps in B sources, which set no breakpoints. PWL sources offset by 1e-17 s or less
* stop ngspice with 'timestep too small' (review case T5). The voltage of vshift is R1's delay behind R0 in
* picoseconds. alter sets it from a vector at full precision, where alterparam would take the six digits that
* ngspice substitutes for a vector's value.
vshift shift 0 0
ba0 a0 0 v = {vdd} * min(max((time - {start}) / {slew}, 0), 1)
ba1 a1 0 v = {vdd} * min(max((time - {start} - v(shift) * 1e-12) / {slew}, 0), 1)

* The drivers and loads of the vs_kit benches, and M held high from the buffers' supply
xbuf0 r0 a0 drive 0 sg13g2_buf_2
xbuf1 r1 a1 drive 0 sg13g2_buf_2
xdut r0 r1 drive g0 g1 supply 0 mutex2_dft
x0a y0a g0 load 0 sg13g2_inv_1
x0b y0b g0 load 0 sg13g2_inv_1
x0c y0c g0 load 0 sg13g2_inv_1
x0d y0d g0 load 0 sg13g2_inv_1
x1a y1a g1 load 0 sg13g2_inv_1
x1b y1b g1 load 0 sg13g2_inv_1
x1c y1c g1 load 0 sg13g2_inv_1
x1d y1d g1 load 0 sg13g2_inv_1

.control
* Offsets in picoseconds, R1's delay behind R0. Mismatch in the request buffers and in the latch moves the balance
* by several picoseconds, so the bracket is wide, and 19 steps narrow it to 1e-16 s.
let bracket = 20
let low = -bracket
let high = bracket
let resolution = 1e-4
let mid = 0
let steps = 0
let failed = 0
let balanced = 0
let edge_offset = 0
let latest_edge = 0
* 3 ns holds a plain decision at either corner, and 10 ns the resolution from 1e-16 s of balance with margin
let edge_window = 3e-9
let long_window = 10e-9
let short_window = 0

* The run at each end of the bracket must give the earlier request its grant. The later of the two grants sets
* the short window of the search, which ends at three times its time. That holds the resolution from 1e-16 s of
* balance at both corners, so a step that ends with no grant high lies closer to balance and ends the search.
foreach side -1 1
  let edge_offset = $side * bracket
  alter vshift dc = edge_offset
  tran 10p $&edge_window 0 10p
  let last = length(time) - 1
  let half = v(supply)[last] / 2
  let g0_end = v(g0)[last]
  let g1_end = v(g1)[last]
  let edge_grant = 0
  if ($side > 0) & (g0_end > half) & (g1_end < half)
    meas tran edge_grant when v(g0)=$&half rise=1
    echo "search edge $&edge_offset ps winner G0"
  end
  if ($side < 0) & (g0_end < half) & (g1_end > half)
    meas tran edge_grant when v(g1)=$&half rise=1
    echo "search edge $&edge_offset ps winner G1"
  end
  if edge_grant = 0
    echo "Error: at the search's edge of $&edge_offset ps the grants end at $&g0_end V and $&g1_end V"
    let failed = 1
  end
  if edge_grant > latest_edge
    let latest_edge = edge_grant
  end
end
let short_window = 3 * latest_edge
echo "search window $&short_window s"

* Bisection
while (failed = 0) & (balanced = 0) & (high - low > resolution)
  let mid = (low + high) / 2
  let steps = steps + 1
  alter vshift dc = mid
  tran 10p $&short_window 0 10p
  let last = length(time) - 1
  let half = v(supply)[last] / 2
  let g0_end = v(g0)[last]
  let g1_end = v(g1)[last]
  if (g0_end > half) & (g1_end > half)
    echo "Error: both grants are high at the end of search step $&steps"
    let failed = 1
  end
  if (g0_end > half) & (g1_end < half)
    echo "search step $&steps offset $&mid ps winner G0"
    let high = mid
  end
  if (g0_end < half) & (g1_end > half)
    echo "search step $&steps offset $&mid ps winner G1"
    let low = mid
  end
  if (g0_end < half) & (g1_end < half)
    echo "search step $&steps offset $&mid ps winner none"
    let balanced = 1
  end
end
if balanced = 0
  let mid = (low + high) / 2
end

* The final run at the balance offset, over the long window
if failed = 0
  alter vshift dc = mid
  tran 10p $&long_window 0 10p
  let last = length(time) - 1
  let vdd = v(supply)[last]
  let half = vdd / 2
  let g0_end = v(g0)[last]
  let g1_end = v(g1)[last]
  let winner_grant = 0
  if (g0_end > half) & (g1_end < half)
    let loser_grant = vecmax(v(g1)) / vdd
    meas tran winner_grant when v(g0)=$&half rise=1
  end
  if (g0_end < half) & (g1_end > half)
    let loser_grant = vecmax(v(g0)) / vdd
    meas tran winner_grant when v(g1)=$&half rise=1
  end
  if winner_grant = 0
    echo "Error: the grants end at $&g0_end V and $&g1_end V after the long window, not one of them high"
    let failed = 1
  end
end
if failed = 0
  meas tran r0_half when v(r0)=$&half rise=1
  meas tran r1_half when v(r1)=$&half rise=1
  let later_request = r0_half
  if r1_half > r0_half
    let later_request = r1_half
  end
  let balance_offset_ps = mid
  let search_steps = steps
  let resolution_ps = (winner_grant - later_request) * 1e12
  print balance_offset_ps
  print search_steps
  print resolution_ps
  print loser_grant
end
.endc

.end
