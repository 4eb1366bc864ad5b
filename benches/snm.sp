* Hacsa cell read static noise margin
vsupply vdd 0 {vdd}
vground vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdd vss hacsa_cell

* Each storage node is forced in turn through a resistor switched between 1 mOhm and 1 TOhm
* by alter, so both transfer curves come from the same instance and the same mismatch draw.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e12
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
save v(xcell.q) v(xcell.qb) v(vdd)

alter rforce_qb resistance = 1e-3
op
let supply = v(vdd)
let points = floor(supply / 1m + 0.5) + 1
set sweep_top = "$&supply"
set sweep_points = "$&points"

* q against forced qb
dc vforce_qb 0 $sweep_top 1m
let xa = v(xcell.qb)
let ya = v(xcell.q)
set first_plot = $curplot

* A check that cannot be evaluated leaves its flag at zero, so a missing curve stops the run.
let curve_ok = 0
if length(xa) = $sweep_points and abs(xa[0]) < 1m and abs(xa[$sweep_points - 1] - $sweep_top) < 1m and ya[0] > $sweep_top / 2 and ya[$sweep_points - 1] < $sweep_top / 2
  let curve_ok = 1
end
if curve_ok = 0
  echo "error: no transfer curve of q against qb"
  quit 1
end

* qb against forced q
alter rforce_qb resistance = 1e12
alter rforce_q resistance = 1e-3
dc vforce_q 0 $sweep_top 1m
let xb = v(xcell.qb)
let yb = v(xcell.q)
let curve_ok = 0
if length(yb) = $sweep_points and abs(yb[0]) < 1m and abs(yb[$sweep_points - 1] - $sweep_top) < 1m and xb[0] > $sweep_top / 2 and xb[$sweep_points - 1] < $sweep_top / 2
  let curve_ok = 1
end
if curve_ok = 0
  echo "error: no transfer curve of qb against q"
  quit 1
end
let xa = {$first_plot}.xa
let ya = {$first_plot}.ya

* both curves for a look at the butterfly, in the run folder
set wr_singlescale
set wr_vecnames
wrdata snm_curves.txt xa ya xb yb

* rotate by 45 degrees
let ua = (xa - ya) / sqrt(2)
let va = (xa + ya) / sqrt(2)
let ub = (xb - yb) / sqrt(2)
let vb = (xb + yb) / sqrt(2)

* The diagonal of the largest square in each lobe is the widest gap between the curves along v.
* ua rises with the sweep and ub falls, so one pass walks both.
let lobe_high = -1
let lobe_low = -1
let matched = 0
let i = 0
let points = $sweep_points
let j = points - 1
while i < points
  let u = ua[i]
  while j > 1
    if ub[j - 1] < u
      let j = j - 1
    else
      break
    end
  end
  if ub[j] <= u and u <= ub[j - 1]
    let fraction = (u - ub[j]) / (ub[j - 1] - ub[j])
    let gap = va[i] - vb[j] - fraction * (vb[j - 1] - vb[j])
    if gap > lobe_high
      let lobe_high = gap
    end
    if -gap > lobe_low
      let lobe_low = -gap
    end
    let matched = matched + 1
  end
  let i = i + 1
end
let overlap_ok = 0
if matched > points / 2
  let overlap_ok = 1
end
if overlap_ok = 0
  echo "error: transfer curves overlap in too few points"
  quit 1
end

* smaller lobe
let snm = lobe_high
if lobe_low < lobe_high
  let snm = lobe_low
end
let read_snm_mv = snm / sqrt(2) / 1m
print read_snm_mv
.endc
.end
