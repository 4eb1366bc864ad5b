* Hacsa cell static write margin
vsupply vdd 0 {vdd}
vground vss 0 0
vbl bl 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdd vss hacsa_cell

* The high bitline is held by the write driver through the column switch, as in a write of 0,
* not by a source: against the cell's pull-down it sags, and the margin is taken there. The
* driver's low side is left on its own node.
.include ../circuits/hacsa_write_driver.sp
.include ../circuits/hacsa_colmux.sp
vhigh vdd_lines 0 {vdd}
vlow vss_lines 0 0
xwrite vss_lines vdd_lines vdd_lines driven_low data_high vdd vss hacsa_write_driver
xswitch driven_low blb vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines
+ vdd_lines vss_lines vss_lines vss_lines vss_lines vdd_lines vdd_lines vdd_lines
+ driven_low data_high vdd vss hacsa_colmux

* .ic has no effect on a DC sweep, so the state is set by .nodeset and checked at the first point.
* Each point starts from the one before, so the sweep stays on the q-high branch until it vanishes.
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
save v(bl) v(blb) v(xcell.q) v(xcell.qb) v(vdd)

op
let supply = v(vdd)
let points = floor(supply / 1m + 0.5) + 1
set sweep_top = "$&supply"
set sweep_points = "$&points"

dc vbl $sweep_top 0 -1m
let bitline = v(bl)
let difference = v(xcell.q) - v(xcell.qb)

* A check that cannot be evaluated leaves its flag at zero, so a missing sweep stops the run.
let start_ok = 0
if length(bitline) = $sweep_points and abs(bitline[0] - $sweep_top) < 1m and difference[0] > 0.8 * $sweep_top
  let start_ok = 1
end
if start_ok = 0
  echo "error: the sweep did not start from q high"
  quit 1
end

* first point past the flip
let points = $sweep_points
let flip = 0
let i = 1
while i < points
  if difference[i] < 0
    let flip = i
    break
  end
  let i = i + 1
end
if flip = 0
  echo "error: the cell never flipped"
  quit 1
end

let write_margin_mv = bitline[flip] / 1m
let high_bitline = v(blb)
let high_bitline_mv = high_bitline[flip - 1] / 1m
print write_margin_mv high_bitline_mv
.endc
.end
