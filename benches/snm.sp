trovane hold noise margin, butterfly of one cell

Vdd VDD 0 {vdd}
Vss VSS 0 0

* hold levels
Vwl WLD 0 0
Rwl WLD WL 1k
Vnwl NWLD 0 {vdd}
Rnwl NWLD nWL 1k
Vrwl RWLD 0 0
Rrwl RWLD RWL 1k
Vnbl NBLD 0 {vdd}
Rnbl NBLD nBL 1k
Vbl BLD 0 0
Rbl BLD BL 1k

* forcing sources, one node at a time
* 10 ohm against 1e12 ohm, switched by alter so both curves come from the same mismatch draw
Vq QD 0 0
Rq QD Q 10
Vqb QBD 0 0
Rqb QBD QB 1e12

X1 BL nBL REF WL nWL RWL Q QB VDD VSS trovane_bitcell

.control
set polydegree = 1
op
let supply = v(vdd)
set supply = "$&supply"

* inverter A, Q forced
dc vq 0 $supply 1m
let ua = (v(q) - v(qb)) / sqrt(2)
let va = (v(q) + v(qb)) / sqrt(2)
setscale ua

* inverter B, QB forced downwards so u rises along the sweep
* BL is held against the stored state, high for the Q = 0 lobe and low for the Q = 1 lobe
alter rq = 1e12
alter rqb = 10
alter vbl dc = $supply
dc vqb $supply 0 -1m
let ub = (v(q) - v(qb)) / sqrt(2)
let vb = (v(q) + v(qb)) / sqrt(2)
setscale ub
set curve_low = $curplot

alter vbl dc = 0
dc vqb $supply 0 -1m
let ub = (v(q) - v(qb)) / sqrt(2)
let vb = (v(q) + v(qb)) / sqrt(2)
setscale ub
set curve_high = $curplot

* common grid on the rotated axis
let ends = vector(4)
let ends[0] = dc1.ua[0]
let ends[1] = {$curve_low}.ub[0]
let ends[2] = {$curve_high}.ub[0]
let ends[3] = dc1.ua[length(dc1.ua) - 1]
let last_low = {$curve_low}.ub[length({$curve_low}.ub) - 1]
let last_high = {$curve_high}.ub[length({$curve_high}.ub) - 1]
let u_start = vecmax(ends[0, 2])
let u_stop = min(ends[3], min(last_low, last_high))
let points = 2001
set points = "$&points"
set u_start = "$&u_start"
set u_stop = "$&u_stop"
setplot new
set grid = $curplot
let u = $u_start + vector($points) * ($u_stop - $u_start) / ($points - 1)
setscale u
let a = interpolate(dc1.va)
let b_low = interpolate({$curve_low}.vb)
let b_high = interpolate({$curve_high}.vb)

* diagonal gap between the curves, divided by sqrt(2) for the square's side
* A lies above B across the Q = 0 lobe and below it across the Q = 1 lobe
let gap_low = (a - b_low) / sqrt(2)
let gap_high = (b_high - a) / sqrt(2)
let side_low = vecmax(gap_low)
let side_high = vecmax(gap_high)

* missing lobe
* Without a lobe the largest gap is the few microvolts where the curves meet at the
* corner, so under 1 mV we report the deepest overlap instead, which is negative.
if side_low < 1m
  let side_low = vecmin(gap_low)
end
if side_high < 1m
  let side_high = vecmin(gap_high)
end

let snm_low = side_low * 1000
let snm_high = side_high * 1000
let hold_snm = min(snm_low, snm_high)
echo "snm_q0_mv = $&snm_low"
echo "snm_q1_mv = $&snm_high"
echo "hold_snm_mv = $&hold_snm"
.endc
.end
