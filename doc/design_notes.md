# Hacsa design notes

These notes explain why the macro is sized the way it is, and keep every design failure that we
met on the way with its cause and fix. Every figure names the run that made it:

- `sim BENCH at COMMIT` is `signoff sim signoff/hacsa.toml BENCH --corner tt --samples 0` on that
  commit, which runs every temperature and supply point of the bench's rows at the typical
  corner. Where other corners or points were run, the corner and `--at` values are given.
- `CI of COMMIT` is `.ci/run` in a clean clone of that commit, whose report gives the worst value
  of every row over its corners, points and samples.

Up to commit 27c7ee4 the periphery of each bit was simulated from its schematic. From commit
35a6a90 on, every macro bench simulates the extracted netlist of the drawn periphery.

## Cell

The cell is a plain 6T cell (nfet_01v8 pull-downs and access devices, pfet_01v8 pull-ups).

| Device | W/L (um) | Why |
|---|---|---|
| access | 0.5/0.2 | read current and write strength; the extra length improves matching and cuts the hot leakage of the 31 unselected cells on a bitline |
| pull-down | 1.0/0.15 | W/L 2.7 times the access device's (beta ratio 2.7) for read SNM |
| pull-up | 0.42/0.3 | narrow and long, so the access device wins a write at slow nfet and fast pfet |

Every device is above minimum area. With the kit's mismatch law the threshold sigmas are 31.6 mV
(access), 20.4 mV (pull-down) and 16.5 mV (pull-up).

| Figure | Run | Value |
|---|---|---|
| read SNM, -40 C and 125 C | sim snm at 04fb50a | 430.7 and 379.5 mV |
| read SNM, worst corner and point | CI of 5a608ab | 306.5 mV (sf, 125 C) |
| read SNM sigma/mean, 40 samples | CI of 5a608ab | 0.042 (sf) |
| write margin sigma/mean, 40 samples, -40 C | CI of 5a608ab | 0.057 (fs) |

The SNM bench measures both transfer curves on one cell instance, so a mismatch sample is the
cell's own draw. A source and a switching resistor are placed on each storage node (ngspice
accepts a top-level element on the flattened node `xcell.q`), and `alter` closes one at a time for
the two DC sweeps. The largest square is found on the curves rotated by 45 degrees, and the smaller
lobe is printed. tests/test_snm.py checks the bench's search against a brute-force square search
on curves that the deck writes.

## Sense amplifier

The StrongARM latch has its input pair on the data lines, a low-Vt nfet latch, a pfet latch and
precharge devices on all four internal nodes and on the tail, and equalisers across the sense
nodes and across the x nodes. The outputs drive a NAND SR latch
through two inverters each, and Q is driven from the latch.

| Device | W/L (um) | Why |
|---|---|---|
| tail | 4 x 2/0.15 | 0.19 ns decision at 100 mV, typical, on the schematic |
| input pair | 4 x 4.2/0.4 a side | the longer gate took the offset sigma from 3.67 to 3.22 mV (sensitivity sum at tt), even finger count for the common-centroid layout |
| latch nfets (nfet_01v8_lvt) | 4 x 4.2/0.15 a side | the core strip's width, keeps regeneration alive at ss, cold |
| latch pfets | 4 x 1/0.15 a side | restore the high side, almost no offset weight; 1 um fingers for two common-centroid rows |
| precharge, four inner nodes | 1/0.15 | settle each node to VDD in the low phase |
| tail precharge | 2 x 0.5/0.15 | pulls the tail to VDD while SAE is low, so every strobe starts from the same state; one finger at each end of the core |
| equalisers, sense and x pairs | 2 x 1/0.15 each | join each pair of inner nodes while SAE is low, so the reset cannot lift the held-high side above VDD (below) |

The offset budget is 2.5 mV for the input pair and 2.3 mV for the rest. Each pair's weight was
found by shifting one side's threshold by 5 mV and repeating the trim search at tt.

| Pair | Sigma a side | Weight | Input referred |
|---|---|---|---|
| input pair, nfet_01v8 4 x 6/0.3 | 1.56 mV | 0.92 | 2.04 mV |
| latch, nfet_01v8_lvt 4 x 6/0.15 | 2.88 mV | 0.48 | 1.94 mV |
| latch, pfet_01v8 2 x 2/0.15 | 7.56 mV | 0.008 | 0.08 mV |
| total | | | 2.81 mV |

The budget above was set for the first core of 24 um a side. The core was then cut to 16 um a side
on the input pair and the latch nfets to save supply power (see Power), which the design review's
4 mV ceiling on offset sigma allows. Scaling the budget by the square root of the area promised
about 3.4 mV. The drawn block at 16 um gave 3.67 to 3.96 mV over the five corners in the CI of
0107bbc (40 samples each, 3.96 mV at tt), so the ceiling is met with almost no margin. An earlier
run of the first 16 um drawing gave 3.25 mV at sf (sim offset at 669a63e); we read that as a
low draw of 40 samples, since the five corners of the CI agree with each other.

The compact drawing (see the drawn periphery) gave 4.20 mV at tt and 4.29 mV at sf over 40 samples
(sim offset at 5092470), over the 4 mV ceiling, and 3.83 and 3.81 mV with another draw
(`--seed 101`). With that draw the 94.64 um drawing gave 3.89 and 3.85 mV, so the compact drawing
adds a few percent. Its x nodes carry 7 fF less wire each, which shortens the input pair's
integration before the latch turns on. On a copy of the extracted netlist, 7 fF added to each x
node took the offset of every one of 20 samples at sf about 5% closer to zero. Each extraction
also orders its devices differently and so draws a different set of samples: the 20-sample row of
hacsa_periph gave 3.41 to 3.48 mV at 735d514 and 4.54 to 4.59 mV at 5092470 with the same core.

The latch nfets carry a large weight because the input pair runs at a high overdrive with its
gates near VDD, so there is little gain before the latch turns on. A longer latch made the weight
larger and the decision slower, so we went to short, wide low-Vt devices.

A 40-sample sigma has about 11% of standard error, and every extraction draws its own set of
samples, so two drawings cannot be told apart by their 40-sample figures. We therefore sized the
core from the sensitivity sum of model/sense_amp.py, run on the extracted netlist at tt (each
device's threshold moved by 10 mV and the trip point searched again). The variants were made on
a copy of the netlist of 55e6657, which has the equalisers and the 16 um core:

| Variant | Sigma from sensitivities | Input pair weight | Latch nfet weight | Decision, 5 mV, tt |
|---|---|---|---|---|
| as drawn (4 x 4/0.3 input pair, 4 x 4/0.15 LVT latch) | 3.67 mV | 0.95 | 0.50 | 0.341 ns |
| 7 fF more on each x node | 3.53 mV | 0.96 | 0.46 | 0.343 ns |
| latch nfets nfet_01v8 | 3.82 mV | 0.96 | 0.56 | 0.377 ns |
| input pair L = 0.38 | 3.40 mV | 0.95 | 0.50 | 0.370 ns |
| input pair L = 0.4 | 3.36 mV | 0.95 | 0.50 | 0.378 ns |
| input pair L = 0.4, core 4.2 um wide | 3.26 mV | 0.95 | 0.49 | 0.381 ns |
| input pair L = 0.5 | 3.14 mV | 0.96 | 0.49 | 0.422 ns |
| drawn at 66d7387 (4 x 4.2/0.4, 4 x 4.2/0.15 LVT) | 3.22 mV | 0.95 | 0.48 | 0.383 ns |

In the kit a finger's threshold sigma falls faster with length than with width (4/0.3 to 4/0.4
takes it from 3.96 to 3.24 mV), and the input pair's weight does not move, because with its gates
near VDD its overdrive is set by the voltages rather than by its size. A regular-Vt latch raised
its own weight (0.56 against 0.50) and slowed the decision, so the latch stays low-Vt. L = 0.5
does not fit the 10.12 um width, and the 4.2 um core takes the block to 59.92 um of the 60 um
allowed.

Offset sigma over 40 samples with CI's draw (`signoff sim signoff/hacsa.toml offset --corner C
--samples 40`):

| Drawing | tt | sf | ss | ff | fs |
|---|---|---|---|---|---|
| 5092470, compact (as at b3c4d37) | 4.20 mV | 4.29 mV | | | |
| 55e6657, equalisers | 3.73 mV | 3.71 mV | | | |
| 66d7387, equalisers and 4.2/0.4 core | 3.08 mV | 3.10 mV | 2.81 mV | 3.13 mV | 2.98 mV |
| 66d7387, `--seed 101` | 3.36 mV | 3.36 mV | | | |

The sensitivity sum gives 3.73 mV at b3c4d37, 3.67 mV with the equalisers and 3.22 mV at 66d7387.
The equalisers' 3 fF on each x node is worth under 2%, so most of the step from 4.2 to 3.7 mV
over 40 samples is another draw rather than the circuit.

The reset broke the plan's overshoot rule on every read. As SAE falls, the discharged side is
pulled up through its 1 um precharge while the latch is still on, and the cross-coupled gates
lift the held-high sense node. Two pfet equalisers with their gates on SAE, one across the sense
nodes and one across the x nodes, now join each pair while SAE is low, so the two sides meet
halfway before the precharges have done much. Each is two 1/0.15 fingers, one at each end of the
upper pfet row, and is its own mirror image. Highest level above VDD at ff, -40 C, 1.98 V (sim
access with `--at temp=-40 --at vdd=1.98`):

| Node | b3c4d37 | 55e6657, equalisers | 66d7387, equalisers and 4.2 um core |
|---|---|---|---|
| sense_dl, sense_dlb | 246.2, 245.3 mV | 85.3, 85.4 mV | 84.2, 84.3 mV |
| x_dl, x_dlb | 99.6, 99.5 mV | 64.2, 64.1 mV | 62.8, 62.6 mV |
| tail | 65.2 mV | 65.1 mV | 69.2 mV |
| dl, dlb | 75.6, 76.0 mV | 75.1, 75.6 mV | 72.1, 72.4 mV |
| highest bitline | 85.3 mV | 85.5 mV | 85.6 mV |

The bench's overshoot figure is now set by a bitline, which the amplifier does not drive. The
equalisers slow the read a little, because SAE and the inner nodes carry them, and the longer
input pair draws less current:

| Figure | Point | b3c4d37 | 55e6657 | 66d7387 |
|---|---|---|---|---|
| overshoot | ff, -40 C, 1.98 V | 246.2 mV | 85.5 mV | 85.6 mV |
| split at the strobe | ff, -40 C, 1.98 V | 235.0 mV | 226.7 mV | 218.8 mV |
| read access | ff, -40 C, 1.98 V | 0.857 ns | 0.881 ns | 0.896 ns |
| overshoot | fs, 125 C, 1.62 V | 150.0 mV | | 81.8 mV |
| split at the strobe | fs, 125 C, 1.62 V | 133.1 mV | | 128.7 mV |
| read access | fs, 125 C, 1.62 V | 1.466 ns | | 1.546 ns |
| SAE to decision, 5 mV | ss, -40 C, 1.62 V | 0.562 ns (at 5092470) | | 0.637 ns |
| SAE to decision, 100 mV | ss, -40 C, 1.62 V | 0.333 ns (at 5092470) | | 0.376 ns |
| SAE to Q, 100 mV | ss, -40 C, 1.62 V | 0.711 ns (at 5092470) | | 0.757 ns |

Every read of these runs was right, and no state check counted an error.

The output inverters and the SR latch were first sized for gate loads only. On the first drawn
block they drove 8 to 15 fF of wire each, so they were widened (set and reset inverters 1.26/3 um,
the next inverters and the SR latch's pfets 2.5 um with 3 um nfet stacks, the Q pull-down 3 um).
The compact drawing left them 6 to 10 fF, and the path from the decision to Q was still 0.33 ns
at tt, most of it in the rising edges. Every pfet of the path is now 3 um (set and reset
inverters, set_b and reset_b inverters, the SR latch) and the Q pull-up is two 3 um fingers at
the end of the latch's strip. The nfets kept their sizes. With 100 mV at tt, Q now follows the
decision by 0.239 ns when it rises and 0.201 ns when it falls (the sense bench with the output
path's nodes saved, at 5092470).

| Figure | Run | tt | ss, -40 C, 1.62 V |
|---|---|---|---|
| SAE to decision, 5 mV, schematic | sim sense at 27c7ee4 | 0.315 ns | 0.565 ns |
| SAE to decision, 100 mV, schematic | sim sense at 27c7ee4 | 0.217 ns | |
| SAE to Q, 100 mV, schematic | sim sense at 27c7ee4 | 0.420 ns | 0.686 ns |
| SAE to decision, 5 mV, drawn block | sim sense at bf5a5eb | 0.387 ns | 0.762 ns |
| SAE to decision, 100 mV, drawn block | sim sense at bf5a5eb | 0.267 ns | 0.417 ns |
| SAE to Q, 100 mV, drawn block | sim sense at bf5a5eb | 0.655 ns | 1.034 ns |
| offset sigma, 40 samples, worst corner, drawn block | CI of 5a608ab | | 2.78 mV at sf |
| SAE to decision, 5 mV, drawn block, 16 um core | sim sense at 40da7b9 | | 0.537 ns |
| offset sigma, 40 samples, worst corner, drawn block, 16 um core | CI of 0107bbc | 3.96 mV | 3.67 mV |
| SAE to decision, 5 mV, compact drawing | sim sense at 5092470 | 0.333 ns | 0.562 ns |
| SAE to decision, 100 mV, compact drawing | sim sense at 5092470 | 0.216 ns | 0.333 ns |
| SAE to Q, 100 mV, compact drawing | sim sense at 5092470 | 0.454 ns | 0.711 ns |

The drawn block is slower than its schematic because the amplifier's four inner nodes and its
tail carry 27 to 28 fF of wire each (see the drawn periphery below). The decision at ss, -40 C with
5 mV is 0.762 ns against the row's 0.8 ns, which leaves little room, and SAE to Q is 0.65 ns at tt
against the plan's 0.25 ns. With the 16 um core and the packed layout the decision at ss, -40 C
is 0.537 ns, since the inner nodes lost both device and wire charge.

The offset bench (benches/offset.py) loads the periphery deck once into libngspice, so the sample's
mismatch is drawn once, and each trial alters only the two bitline sources (1 kohm each, the trim
between them) and reruns a 2.8 ns transient. The column switch opens 0.1 ns before SAE, as in the
macro, so the amplifier senses the split held on the data lines, and the offset is referred to the
DL-DLB difference at the strobe through a fit over the trials of each sample. A sample must first
decide correctly at +20 mV and at -20 mV within 1 ns of SAE, or the bench exits non-zero. It then
bisects eight times. The bench takes the periphery from the netlist that signoff supplies, the
schematic's hierarchical names or the extracted block's flat ones.

## Read timing

A read has a window, not a strobe delay alone. The word line rises through WLEN, the predecoders
and the drivers, and it is cut by WLON, which falls into the middle NAND of every word-line driver
at the earlier of two events. The fixed cut comes from the read NAND through cut_b, cut and the
WLON driver. The replica column (circuits/hacsa_replica_column.sp) is two copies of the cell with
qb strapped to VDD, so they always read 0, at the far end of a bitline loaded like a real one (the
other 31 access devices, the bitline's wire, a precharge and an open switch). Its word line rises
from its own branch of CLK in reads only (NOR of not CLK, CE latched low and WE latched high), so
a write is never cut by it. A skewed inverter (4/0.42 um) on the replica bitline trips as the
pfet turns on, and two more stages pull WLON down beside the fixed cut. Where the cells are strong
(fast nfets, cold) the replica ends the word line before the fixed cut, and where they are weak the
fixed cut does. The column switch keeps the fixed cut: CSEN takes it from an eighth-scale copy of
the WLON driver, loaded like WLON, so the switch cannot open before the word-line cut has started
(failure 19) and goes on sharing the held bitline split onto the data lines until then. SAE
comes two chain stages after the read NAND, so the word line is down and the switch off before
the amplifier's tail falls.

With the replica column, the compact periphery and the leaner control block in the macro (sim
access at b3c4d37, one point each, with the access bench's reads settling at the setup limit
and the half-selected data against the read):

| Point | Split | Half-selected swing | Access | Write | Far word line up, CLK to 50% | Word line cut, CLK to 10% |
|---|---|---|---|---|---|---|
| ff, -40 C, 1.98 V | 235.0 mV | 707.5 mV | 0.857 ns | 0.404 ns | 0.236 ns | 0.366 ns |
| ss, -40 C, 1.62 V | 152.4 mV | 519.8 mV | 1.876 ns | | 0.529 ns | 0.762 ns |
| sf, -40 C, 1.62 V | 134.1 mV | 581.9 mV | 1.671 ns | | 0.464 ns | 0.640 ns |
| fs, 125 C, 1.62 V | 133.1 mV | 375.6 mV | 1.466 ns | 0.768 ns | | |

The replica took the half-selected swing at ff, -40 C from 921 to 707.5 mV on the same bench.
With the amplifier's equalisers, Gear integration and ngspice's own mode (failure 54) the same
point gave 669.2 mV, and no other point of that run came above 584 mV (.ci/run of 152cf20, where
the run at tt, 125 C did not start, failure 56). Back in the HSPICE-compatible mode it was 708.2
mV, and the replica's cut path is now 1.5 times wider (failure 59). Its discrimination is narrow: its word line's lead and its trip are gate delays
that scale like the fixed path, so it gains on the fixed cut only through the cells' strength.
The split at sf, -40 C falls steeply with the window (134.1 mV with a 0.172 ns word line, 74.8 mV
with 0.144 ns), because there the switch's pfet turns on late and most of the split reaches the
data lines after the word line is down. The trials that moved the trip are failures 47 and 48.
Under mismatch (`--corner ss --samples 10 --seed 7`, a draw that CI does not use, at 0e01f73) the
split at ss, -40 C had a mean of 158.4 mV and a sigma of 21.7 mV (0.137), lowest 109.6 mV, against
157 and 39 mV (lowest 64.8 mV) before the replica and the longer cut_b nfet.

The split that the latch resolves is smaller than the split at the strobe, because the
amplifier's kickback pulls both data lines down in common mode as the tail falls. The access bench
prints the worst split 100 and 200 ps after SAE's 50% point: at fs, 125 C, 1.62 V 133.1 mV at the
strobe, 111.5 mV after 100 ps and 94.6 mV after 200 ps; at ff, -40 C, 1.98 V 235.0, 168.5 and
173.6 mV (sim access at b3c4d37).

Earlier figures of the fixed window:

| Figure | Run | tt, 25 C | fs, 125 C, 1.62 V | ss, -40 C, 1.62 V | ff, -40 C, 1.98 V | sf, 125 C, 1.62 V |
|---|---|---|---|---|---|---|
| split at the strobe, worst read | sim access at 27c7ee4 | 259.8 mV | 173.4 mV | 217.2 mV | 166.3 mV | 208.3 mV |
| far word line below VDD/10 before the tail falls | sim access at 27c7ee4 | 0.162 ns | 0.178 ns | 0.320 ns | 0.105 ns | 0.194 ns |
| switch off before the tail falls | sim access at 27c7ee4 | 0.055 ns | 0.057 ns | 0.163 ns | 0.035 ns | 0.063 ns |
| half-selected bitline swing | sim access at 27c7ee4 | 666 mV | 418 mV | 633 mV | 815 mV | 634 mV |
| read access | sim access at 27c7ee4 | 1.117 ns | 1.397 ns | 1.728 ns | 0.775 ns | 1.358 ns |
| split at the strobe, worst read | sim access at 35a6a90 | 165.4 mV | | | | |
| read access | sim access at 35a6a90 | 1.551 ns | | | | |
| half-selected bitline swing | sim access at 35a6a90 | 576.5 mV | | | | |
| read access, output path widened | sim access at afdfda7 | 1.431 ns | | | | |

The five corners of the first table were run one point each with `--corner` and `--at` set to
the corner's own temperature and supply. With the drawn periphery the split at tt fell from 260 to
165 mV, because the data lines carry 26 fF more and the amplifier's kickback lifts the held high
data line above VDD (1.84 V at tt) before the decision, and the access grew by 0.43 ns, most of it
in the slower SAE to Q path, of which the widened output path won back 0.12 ns.

With the drawn periphery, every point of the access bench at all five corners
(`signoff sim signoff/hacsa.toml access --corner tt,ss,ff,sf,fs --samples 0` at 6fdcded) gave:

| Corner | Point | Split | Access | Write | WL cut lead | Switch cut lead | Half-selected swing |
|---|---|---|---|---|---|---|---|
| tt | -40 C, 1.8 V | 171.1 mV | 1.424 ns | 0.580 ns | 0.251 ns | 0.136 ns | 625.7 mV |
| tt | 125 C, 1.62 V | 126.3 mV | 1.735 ns | 0.762 ns | 0.264 ns | 0.130 ns | 441.5 mV |
| tt | 125 C, 1.98 V | 172.5 mV | 1.257 ns | 0.558 ns | 0.171 ns | 0.069 ns | 586.1 mV |
| ss | -40 C, 1.62 V | 136.5 mV | 2.184 ns | 0.883 ns | 0.453 ns | 0.282 ns | 542.9 mV |
| ss | 125 C, 1.62 V | 121.5 mV | 2.007 ns | 0.884 ns | 0.318 ns | 0.173 ns | 409.0 mV |
| ss | 125 C, 1.98 V | 166.8 mV | 1.447 ns | 0.643 ns | 0.210 ns | 0.101 ns | 546.9 mV |
| ff | -40 C, 1.98 V | 232.6 mV | 1.020 ns | 0.416 ns | 0.150 ns | 0.063 ns | 882.7 mV |
| ff | 125 C, 1.62 V | 136.9 mV | 1.511 ns | 0.667 ns | 0.209 ns | 0.091 ns | 493.4 mV |
| ff | 125 C, 1.98 V | 182.7 mV | 1.127 ns | 0.498 ns | 0.137 ns | 0.045 ns | 643.5 mV |
| sf | -40 C, 1.62 V | 96.7 mV | 2.022 ns | 0.775 ns | 0.426 ns | 0.268 ns | 713.7 mV |
| sf | 125 C, 1.62 V | 138.3 mV | 1.742 ns | 0.737 ns | 0.278 ns | 0.143 ns | 544.7 mV |
| sf | 125 C, 1.98 V | 187.5 mV | 1.265 ns | 0.540 ns | 0.179 ns | 0.072 ns | 675.4 mV |
| fs | 125 C, 1.62 V | 116.4 mV | 1.740 ns | 0.801 ns | 0.254 ns | 0.125 ns | 373.0 mV |
| fs | 125 C, 1.98 V | 157.2 mV | 1.257 ns | 0.582 ns | 0.167 ns | 0.069 ns | 504.1 mV |

The fs point at -40 C was stopped before it finished; CI runs every point. The smallest split is
96.7 mV at sf, -40 C, 1.62 V, above the 60 mV limit but just under the plan's 100 mV aim.

The half-selected bitlines are the one figure of the read that is not met: at ff, -40 C, 1.98 V
they swing 883 mV and at sf, -40 C, 1.62 V 714 mV, against 700 mV. The window is set by the
difference of two gate paths, so it shrinks with the gates at the fast corner, but the cells'
read current grows faster than the gates speed up. The swing at ff, -40 C is 7.6 times the split
at fs, 125 C, 1.62 V, so a window short enough for 700 mV at ff would leave about 92 mV of split
there, below the plan's 100 mV aim, before mismatch. The three attempts are failures 17, 21 and 31
below. A window that tracks the cells (a replica column that ends the word line) would fix it, and
is a change to the plan's fixed-delay read. With the 16 um core and the packed periphery the CI of
0107bbc gave 891 mV at ff, -40 C and 723 mV at sf, -40 C, with the smallest split at fs, 125 C,
1.62 V up from 116.4 to 134.2 mV. The data lines now carry less capacitance (22 against 26 fF of
wire, and 16 against 24 um of input gate a side).

### Mismatch weights of the read window

The split at the strobe is set by one timing path a macro (the clock buffers, WLEN, the read NAND,
the fixed cut and WLON, CSEN, the strobe chain and the replica column with its trip), so a
mismatch draw moves every bit's split together. `make window-sensitivity` reruns the access
deck at ss, -40 C, 1.62 V to its first read's strobe once for each of the path's 70 devices, with
that device's threshold moved 20 mV the weak way through a source in series with its gate, and
multiplies the split's change by the device's threshold sigma from the kit's mismatch law. Its
first run (on the circuit of ed153a7) gave a split of 156.70 mV and a root sum of squares of 8.48
mV. The read NAND's 2/0.15 um pfet carried the largest weight, 5.66 mV (0.53 mV of split a mV,
10.7 mV of sigma): it starts both the fixed cut and the strobe chain. Then came the CSEN stack
pfets (2.38 and 1.66 mV), cut_b's nfet (2.11 mV, already 1.5/0.3 for matching) and CSEN's clock
nfet (1.96 mV). The pfet is now 4/0.3 um, the same W/L with four times the area. Its load on
read_b makes the cut and the strobe a little later at every corner, which the slow corners gain
from (split 202.1 against 156.7 mV at ss, -40 C, 154.3 against 130.8 mV at fs, 125 C, 116.9
against 110.4 mV at ff, 125 C, 1.62 V; access 2.005 against 1.957 ns at ss, -40 C and 1.309
against 1.267 ns at tt; half-selected swing 666.6 against 664.2 mV at ff, -40 C, 1.98 V; sim
access at each point, one change on the circuit of ed153a7). With the later fixed cut the replica
ends the read at ss, -40 C as well, and the second run of the script (on d6992e5, split 210.41
mV) gives a root sum of squares of 16.58 mV, led by the replica cells:

| Device | W/L (um) | Split per mV of threshold | Threshold sigma | Weight |
|---|---|---|---|---|
| replica cell access nfet, each of 2 | 0.5/0.2 | +0.346 | 31.6 mV | 10.92 mV |
| clkib nfet | 2/0.15 | -0.319 | 11.2 mV | 3.57 mV |
| replica trip inverter pfet (tracking_sense) | 4/0.15 | +0.441 | 7.6 mV | 3.34 mV |
| replica clock nfet (tracking_clock_b) | 2/0.15 | +0.223 | 11.2 mV | 2.50 mV |
| clki pfet | 6/0.15 | -0.257 | 6.2 mV | 1.58 mV |
| WLEN pfet | 14/0.15 | -0.293 | 4.0 mV | 1.19 mV |
| CSEN's WLON copy nfet (fixed_wlon) | 3.75/0.15 | -0.102 | 7.2 mV | 0.73 mV |
| read NAND pfet | 4/0.3 | +0.072 | 5.3 mV | 0.38 mV |
| the other 62 devices | | | | under 0.6 mV each |

The spread relative to the split went from 5.4% to 7.9% at this point, but the split less six
sigma is about the same (106 against 111 mV) and the nominal split is higher at every slow point,
so the 4/0.3 pfet stays. The replica's cells are copies of the array's cell, whose access device
is the kit's near-minimum 0.5/0.2 um; the sensitivity says that their mismatch now sets the window
at the cold slow corners, which CI's split_mismatch row (sigma over mean at most 1/6 over its ten
samples at sf, ss and fs) judges on the whole macro.

## Column select and data-line precharge

Each CS and CSB line gates 16 switch devices and about 60 fF in all. The column decoder drives CS
from one inverter (8/6 um) and CSB from two stages (2/3 um, then 12/5 um), gated by CSEN. DPCHB,
the data-line precharge, waits for a half-scale replica of the select lines: 12 switch gates on
each replica line, driven by devices half the decoder's, so the replica crosses as the real lines
do. DPCHB is CLK1 OR the replica CS OR NOT the replica CSB, a three-input stack.

Both replicas now run in writes only, gated by the latched WE. In a read the word line and the
switch are cut long before CLK falls, so PCHB waits only for CLK1 there, and DPCHB for CLK1 and
SAE: a NOR of the column-select replica and SAE feeds the DPCHB stack, so the data lines are
precharged only after the amplifier has been reset (rule 7). The word-line replica stays at half
scale (at quarter scale PCHB started too close to its threshold in the state check at ss, -40 C,
failure 41) and the column-select replica went to quarter scale, six switch gates a line. The
data-line precharge then comes 0.038 ns after SAE has fallen at ff, -40 C, 1.98 V (sim access at
b3c4d37), where it came 0.23 ns before (sim access at 50b5478).

| Figure | Run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| DPCHB on after the switch is off | sim control at 27c7ee4 | 0.114 ns | 0.175 ns | 0.085 ns | 0.138 ns | 0.145 ns |
| cut lead | sim control at 27c7ee4 | 0.058 ns | 0.174 ns | 0.025 ns | 0.081 ns | 0.040 ns |
| CLK pin to the latches closed | sim control at 27c7ee4 | 0.122 ns | 0.194 ns | 0.085 ns | 0.150 ns | 0.157 ns |
| precharge off before the word line | sim control at 27c7ee4 | 0.197 ns | 0.293 ns | 0.123 ns | 0.250 ns | 0.261 ns |
| precharge on after the word line | sim control at 27c7ee4 | 0.172 ns | 0.211 ns | 0.145 ns | 0.190 ns | 0.210 ns |

The control bench (benches/control.sp, typed out by scripts/gen_control.py) drives the control
block, the input latches and both decoders into their real next stages: eight hacsa_periph blocks
on their bitline loads and the word-line loads of the macro. The DPCHB figure was 0.107 ns at tt
with the drawn periphery (sim control at afdfda7).

## Input timing in the benches

The macro benches drive every input through a kit buffer (CLK through a clkbuf_4), and the two
kinds of buffer delay their edges differently. The sources are therefore timed from the pins: an
input that moves after an edge crosses 50% at its source 0.51 ns after the CLK source's 50% point,
and a late input 0.39 ns before it. The benches measure each input's 50% crossing at the pin
against the CLK pin's and print the longest setup and hold they give (setup_ns, hold_ns), and own
rows hold both to at most the datasheet's 0.5 ns. With the earlier source timing the inputs had
settled 0.65 to 0.72 ns ahead, because the clock buffer's delay was left out. Now the access bench gives 0.485 and
0.491 ns at ss, -40 C, 0.447 and 0.493 ns at ff, -40 C and 0.471 and 0.459 ns at fs, 125 C (setup
and hold, sim access at 50b5478). Every read of the access bench has its address, CE and WE
settle at the setup limit, and every other cycle of the function bench does. With 0.40 ns the
latest input settled 0.5073 ns ahead at ss, -40 C (.ci/run of 152cf20), since the clock buffer is
slowest there against the input buffers, so the late inputs now start 10 ps later: 0.481 ns at
ss, -40 C with the faster address latches (sim access at ed153a7), and 0.4825 ns in the function
bench at ss (sim function at 3961dea).

## Drawn periphery

layout/hacsa_periph.py draws one bit's periphery with klayout.db: four bitline precharges, the
data-line precharge, the column switch, the write driver and the sense amplifier, 10.12 um wide
(within four cell pitches of an estimated 2.6 um cell, the bitline pairs entering on 2.6 um) and
59.92 um tall. The first drawing was 94.64 um tall, and the compact drawing before the
amplifier's equalisers and its 4.2 um core 58.68 um.

Devices sit in rows of strips, each strip one diffusion, with a well tap at both ends of every
row. Sources and drains are strapped in met1, and the met2 tracks that join them run over the
devices rather than in bands between the rows. The gate pads of a row face a band of met2 tracks,
and two rows whose pads face each other share one band, with the upper row's nets on the upper
levels so that no two stubs pass each other. Met3 lanes join a net's tracks from row to row.
Every track and lane has its mirror image about the centre line, with DL and DLB, each pair's two
sides, and the columns 0 and 3 (1 and 2) exchanged. Shorted dummies have their gates tied to
their own diffusion on li1, so they need no tracks.

| Rows, top down | Devices |
|---|---|
| bitline precharge | three pfets a column, gates on PCHB |
| column switch, p and n | one strip for each two columns of BL or BLB, DL or DLB in the middle |
| data-line precharge and write pull-ups | the write driver's pfets either side of the precharge |
| write sinks | each 6 um sink folded into two 3 um fingers, the enable inverter split over both ends |
| amplifier pfets, two rows | latch pfets A A B B over B B A A with vdd dummies, the inner nodes' precharges with a finger of each equaliser at both ends, the tail's precharge at both ends |
| amplifier core, two rows | input pair and latch nfets stacked on 4.2 um, A A B B over B B A A, the tail's switches at both ends |
| output path, p and n | set and reset inverters, SR latch, Q driver |

The amplifier is one group of four rows inside a tap ring: n-tap around the two pfet rows and
p-tap around the two core rows, changing over where the well ends in the band between them. On
each side of a core row the input pair's two fingers hold the latch nfets' two fingers between
them (tail, x, sense, x, tail), so the input pair and the latch nfets are both common-centroid in
the same two rows, with a tail dummy at each end. The dummies are 0.15 um long against the
input pair's 0.4 um, which keeps the block within 10.12 um. The tail's four switches sit at the
ends of the core rows, below the two halves of its precharge at the ends of the lower pfet row.
The tail precharge stays in. Removed from copies of the macro decks at 1e6a78f it saved about
12 uW and cost 23 mV of split at tt, and it keeps the tail at a known level at the start of every
strobe.

A net whose track runs from its lane on one side to its devices on the other crosses its
partner's mirror image. Such a pair lies on two adjacent levels between two supply tracks, so
each net sees its partner and one shield whichever of the two is on top, and each runs its
stubs on to the farther of the two tracks, so both carry the same met1. Without the shields the
net nearer to SAE's track took 0.36 fF more of SAE than its partner, and the amplifier had a
systematic offset of about -15 mV. The equalisers made the x nodes such a pair over the upper
pfet row, where the upper x track lay across the ends of the vdd straps and the lower one did
not. x_dl then took 0.078 fF more of vdd than x_dlb and the systematic offset was +0.86 mV at tt.
A strap that ends across one track of a crossing pair now runs on past the other, which left
0.02 fF between them and +0.39 mV.

The offset is sensitive to the data lines' own capacitance. On a copy of the extracted netlist
0.3 fF more on DL moved the systematic offset from -0.39 to -2.11 mV and 0.3 fF more on DLB to
+1.48 mV, so DL and DLB are held to within 0.05 fF of each other. That is why the write driver's
enable inverter is split into two halves at the two ends of its rows, and why the two lanes of a
pair always run equally far.

In the switch rows each source and drain is contacted only within 0.6 um of its own track, so
the li1 of a bitline and of a data line hardly face each other. DL's lane runs between BL0's and
BLB0's lanes and DLB's between BL3's and BLB3's, all bitline lanes reach equally far down, and in
the switch rows DL's tracks cross the lanes of BLB2 and DLB's the lanes of BL1 as well. SAE, the
tail and the amplifier's inner nodes never take a lane next to a data line's, and SAE takes the
centre lane.

| Check | Run | Result |
|---|---|---|
| signoff drc, lvs, pex of hacsa_periph, and its layout fault caught | signoff run signoff/hacsa_periph.toml at 5092470 | passed |
| kit's full KLayout deck, front-end rules on | `make layout-drc` at 5092470 | 0 errors |
| offset sigma, 20 samples, tt and sf | signoff run signoff/hacsa_periph.toml at 5092470 | 4.54 to 4.59 mV |
| systematic offset, mismatch off | signoff run signoff/hacsa_periph.toml at 5092470 | +0.23 mV at tt, -0.08 mV at sf |
| signoff drc, lvs, pex of hacsa_periph, and its layout fault caught | signoff run signoff/hacsa_periph.toml at 66d7387 | passed |
| kit's full KLayout deck, front-end rules on | `make layout-drc` at 66d7387 | 0 errors |
| offset sigma, 20 samples, tt and sf | signoff run signoff/hacsa_periph.toml at 66d7387 | 3.50 to 3.51 mV |
| systematic offset, mismatch off | signoff run signoff/hacsa_periph.toml at 66d7387 | +0.39 mV at tt, +0.08 mV at sf |

Wire capacitance of the extracted block (Magic, wiring only), summed per net, first at a251973
with the 24 um core, then at 40da7b9 with the 16 um core, half straps and packed bands, and at
5092470 with the compact drawing, and at 66d7387 with the equalisers and the 4.2 um core:

| Net | a251973 (fF) | 40da7b9 (fF) | 5092470 (fF) | 66d7387 (fF) |
|---|---|---|---|---|
| tail | 28.2 | 20.1 | 21.9 | 22.2 |
| sense_dl, sense_dlb | 27.2, 27.2 | 22.0, 22.1 | 20.3, 20.3 | 22.9, 23.0 |
| x_dl, x_dlb | 27.2, 27.3 | 18.7, 18.7 | 11.7, 11.7 | 14.9, 14.9 |
| dl, dlb | 26.3, 26.4 | 22.3, 22.4 | 24.6, 24.6 | 25.4, 25.4 |
| sae | 22.0 | 18.4 | 14.5 | 16.5 |
| stored, stored_b | 12.9, 14.9 | 11.7, 13.4 | 7.8, 9.6 | 7.8, 9.5 |
| set_b, reset_b | 11.3, 11.3 | 10.1, 10.1 | 6.4, 6.5 | 6.4, 6.5 |
| set, reset | 9.1, 9.2 | 8.5, 8.7 | 8.2, 8.3 | 8.2, 8.3 |
| q | 7.7 | 7.3 | 7.2 | 7.2 |

The equalisers' tracks over the upper pfet row added about 3 fF to each x node and 2.6 fF to each
sense node. The data lines' coupling to the bitlines did not move (within 0.07 fF a column), and
SAE now couples 0.43 fF and the tail 0.82 fF to each data line.

The amplifier's moving nets (tail, SAE and the four inner nodes) carry 100 fF of wire against
120 fF before. That is less than the cut in height suggests, because the lanes that join the
pfet rows, the core rows and the output rows still run the height of the amplifier, and a
crossing pair's shields add to the data lines and the sense nodes. Of three lane orders tried,
SAE on the centre lane with the tail's two lanes between the supplies and the x lanes gave the
least wire on these nets (100 fF against 107 and 108 fF).

Coupling of the data lines to the bitlines (fF), summed over the extracted coupling capacitors:

| | bl0 | blb0 | bl1 | blb1 | bl2 | blb2 | bl3 | blb3 |
|---|---|---|---|---|---|---|---|---|
| dl, 1e6a78f | 1.706 | 1.194 | 1.223 | 0.094 | 0.981 | 0.018 | 0.968 | 0.000 |
| dlb, 1e6a78f | 0.000 | 0.968 | 0.018 | 0.984 | 0.097 | 1.223 | 1.151 | 1.659 |
| dl, 5092470 | 0.889 | 0.905 | 0.144 | 0.101 | 0.143 | 0.077 | 0.073 | 0.009 |
| dlb, 5092470 | 0.010 | 0.045 | 0.075 | 0.144 | 0.102 | 0.117 | 0.896 | 0.889 |

Each data line now couples to BL and BLB of every column within 0.07 fF of each other (0.016,
0.043, 0.066 and 0.064 fF for DL in columns 0 to 3), against 0.5 to 1.1 fF before, so the data of
the half-selected columns no longer moves the split. DL takes 0.9 fF of column 0 and DLB of
column 3 from their lanes. One line of every column falls by about the same amount in a read,
whether the column is read or half-selected, so that term is the same for DL and DLB in every
read. SAE couples 0.37 fF to each data line (1.95 fF before) and the tail 0.62 fF (1.35 fF).

## Power

Supply power at tt, 50 MHz, alternating reads and writes, split by block with `make power-split`
(sim power at 27c7ee4, schematic periphery):

| Block | uW | Block | uW |
|---|---|---|---|
| sense amplifiers, SR latches, Q | 135.4 | WLEN | 21.9 |
| bitline precharges | 100.7 | CS replica | 19.5 |
| read cut and WLON | 39.5 | input latches | 19.2 |
| data-line precharges | 33.3 | clock buffers | 18.4 |
| column decoder | 31.5 | WL replica | 16.4 |
| row decoder | 27.9 | CSEN, SAE | 14.8 each |
| PCHB | 25.7 | DPCHB | 13.4 |
| LCLK | 24.3 | WEN | 13.3 |
| write drivers | 11.7 | strobe chain | 10.5 |
| CE and WE latches | 2.1 | array | 1.1 |
| sum | 595.4 | | |

The limit is 0.6 mW, which is met by 1%, and the plan's 0.45 mW target is not reached. The sense
amplifiers are a third of it, as the plan's offset budget implies.

With the drawn periphery in the macro the supply power is 0.769 mW (CI of 5a608ab), over the
limit, and it stands on signoff/pending. The extracted wiring is charged on every read: 27 to
28 fF on each of the amplifier's four inner nodes and its tail, 26 fF on each data line and
about 10 fF on each node of the output path, in eight bits. At 25 million reads a second,
136 fF of amplifier nodes swinging full rail would alone come to about 90 uW. `make power-split`
at 2f5ac3b, which keeps the drawn block as one group, gives 416.2 uW for the eight peripheries
against 281 uW for their blocks on the schematic, and SAE 33.1 uW against 14.8 uW, since SAE now
drives the drawn amplifiers' wire; the other blocks moved by 0 to 6 uW.

Three attempts were made on it. The core went to 16 um a side with its straps halved (0.717 mW,
sim power at 669a63e), then the bands were packed and every wide strip half-strapped (0.705 mW,
sim power at 40da7b9), and the tail devices were moved beside the latch pfets in a trial
extraction that was not kept (below).
To see how far layout can go, we reran the power deck with wire capacitances removed from the
extracted periphery:

| Extracted periphery in the power deck | mW |
|---|---|
| 24 um core, as drawn at 2f9a05a | 0.769 |
| 24 um core, no wire on the amplifier's inner nodes and tail | 0.713 |
| 24 um core, no wire on the output path | 0.741 |
| 24 um core, no wire on the data lines, SAE and the write driver's nets | 0.697 |
| 24 um core, no wire at all | 0.613 |
| 16 um core, as drawn at 40da7b9 | 0.705 |
| 16 um core, no wire on the amplifier's inner nodes and tail | 0.660 |
| 16 um core, no wire at all | 0.574 |

`make power-split` at 0a085dd, with the 16 um core and the packed layout, gives the macro's
0.705 mW as follows:

| Block | uW | Block | uW |
|---|---|---|---|
| eight drawn peripheries | 357.3 | input latches | 21.6 |
| read cut and WLON | 39.5 | column-select replica | 19.5 |
| column decoder | 34.5 | WEN | 19.3 |
| PCHB | 30.5 | clock buffers | 18.4 |
| SAE | 29.8 | word-line replica | 16.4 |
| row decoder | 27.9 | DPCHB | 15.6 |
| LCLK | 24.3 | CSEN | 14.8 |
| WLEN | 21.9 | strobe chain | 10.4 |
| CE and WE latches | 2.1 | array | 1.1 |

The peripheries came down from 416.2 uW and SAE from 33.1 uW with the 24 um core.

With the 16 um core the wire of the eight peripheries costs 132 uW, and the limit leaves room for
27 uW of it, so no drawing of this circuit meets 0.6 mW. What is left for the layout is a few uW
a change (moving the tail devices beside the latch pfets took 11 fF off SAE and added 2 to 3 fF
to each x and sense node in a trial extraction, an estimated 5 uW in all). Closing the row needs less charge per cycle in the circuit, for
example on the tail, which is pulled to VDD and discharged on every read.

The compact drawing brought the macro to 0.689 mW (sim power at 5092470), 16 uW less than with
the 94.64 um drawing, and the row stays on signoff/pending. scripts/power_split.py on that run
gives 348.5 uW for the eight peripheries (357.3 uW before), 26.3 uW for SAE (29.8 uW) and 16.8 uW
for WEN (19.3 uW), the rest within 1.5 uW of the split above. The amplifier's moving nets lost
20 fF of wire a bit, worth about 13 uW in eight bits, and the wider output path gave back a few
uW of it.

The control block was then sized for its measured loads (sim power at f667aab on the 94.64 um
drawing, split with scripts/power_split.py): the two replicas run in writes only, the
column-select replica at quarter scale (19.5 to 6.0 uW) and the word-line replica at half scale in
writes (16.4 to 8.1 uW), a sharper precharge clock, and lighter DPCHB and LCLKB drivers, for
0.705 to 0.676 mW. Most of the remaining loads of the control block are set by the periphery
(PCHB about 150 fF, WEN 210 fF, CS and CSB 70 and 65 fF), and the decoders already draw close to
C V^2. The replica column costs about 20 uW of its own (its bitline swings fully on every read,
and its trip driver, word line and the switch's copy of the WLON driver switch with it) and saves
about 6 uW of bitline swing at tt: 0.720 against 0.705 mW on its own (sim power at 0e01f73).
Together with the compact drawing the macro drew 0.675 mW (sim power at b3c4d37).

The amplifier's equalisers and its larger core cost 17 uW (`signoff sim signoff/hacsa.toml power
--corner tt`, after the later control changes):

| Drawing | Power | Read | Write |
|---|---|---|---|
| b3c4d37 | 0.675 mW | 15.90 pJ | 11.16 pJ |
| 55e6657, equalisers | 0.685 mW | 16.29 pJ | 11.16 pJ |
| 66d7387, equalisers and 4.2/0.4 core | 0.693 mW | 16.51 pJ | 11.24 pJ |

The equalisers' 10 uW is their gates on SAE (four 1 um pfets a bit) and the 3 fF of wire and
diffusion they add to each inner node. The core's 7 uW is the input pair's longer gates, which the
kickback charges from the data lines on every read, and 5% more diffusion on the x and sense nodes.

`make power-split` on the circuit of ed153a7 (the faster address path, the wider replica cut path
and the write data gates; sim power at ed153a7, 0.716 mW, split with scripts/power_split.py):

| Block | uW | Block | uW |
|---|---|---|---|
| eight drawn peripheries (amplifiers, output paths, bitline and data-line precharges, switches, write drivers) | 353.7 | clock buffers | 18.0 |
| read cut and WLON | 41.7 | replica column and its trip | 17.8 |
| column decoder | 34.9 | input latches | 17.4 |
| SAE | 31.3 | CSEN | 17.1 |
| PCHB | 30.6 | DPCHB | 15.7 |
| row decoder | 27.7 | write data gates | 13.8 |
| LCLK | 27.3 | strobe chain | 10.7 |
| WLEN | 20.8 | word-line replica | 8.1 |
| WEN | 18.8 | column-select replica | 6.1 |
| CE and WE latches | 3.7 | array | 1.1 |

In the review's groups: the peripheries 353.7 uW (the drawn block is extracted flat, so its
amplifiers, bitline precharges and data lines cannot be split apart by supply), SAE 31.3 uW, the
write data gates 13.8 uW, and the control with its decoders, clocks, replicas and latches 316.4
uW (317 uW on 1e6a78f). Against 0.693 mW at 66d7387 the faster address latches and 3-8
predecoder added about 12 uW and the data gates about 11 uW (sim power at 3961dea and ed153a7).

## Read-path model

model/read_path.py predicts the split at the strobe and the read failure per bit at one corner, from
block runs that its own bench makes there (model/blocks.py, model/sense_amp.py):

| Block run | Gives |
|---|---|
| cell, DC | read current against the word line and against the bitline, leakage of an unselected cell, and the butterfly's two lobes, each again with 10 mV in series with one device's gate |
| column, AC at 10 MHz | bitline capacitance (switch open) and data-line capacitance (switch closed, less the bitline) |
| switch, DC | column-switch conductance against each gate voltage and the level of its source side |
| timing, transient | the far bit's far-row word line, the column select pair and SAE of one read, from the control block, the latches, both decoders and the far row's real cells |
| sense amplifier | offset sensitivities from trim searches with a series gate source, and noise from .noise |
| access deck | the transistor split that the model is compared with |

The cell's current follows the word line and the drooping bitline, and the switch shares the
bitline's charge with the data line as its gates open and close. That is two capacitors and a
time-varying conductance, integrated step by step. With the switch held on it reduces to the
plan's split = I (t - tau) / (C_BL + C_DL) and tau = R_sw C_BL C_DL / (C_BL + C_DL). The split's
sigma follows the read current's, from the cell devices' sensitivities and the kit's mismatch law.
The sense term is Q((split - |offset|) / sqrt(sigma_os^2 + sigma_split^2 + sigma_n^2)) and the
cell term Q(SNM_lobe / sigma_lobe) for each lobe, because a mismatch sample moves the two lobes
apart and the smaller lobe's sensitivities alone understate the weaker one.

At tt, 125 C the blocks give 136.5 uA of read current, 31 pA of leakage a cell, 32.5 fF of bitline
and 53.4 fF of data line, and a word-line pulse of 0.161 ns at the far bit, of which 36 ps are lost
to its edges. Most of the read happens with the switch's pfet still off, so the bitline alone swings
about 0.4 V before the switch shares it. Against the access deck (signoff sim at 6624369) the
model's split is within 1.9% at every corner (table in the datasheet).

The sense-amplifier sum gives 3.30 to 3.85 mV of offset sigma against 3.67 to 3.96 mV from 40
samples. It leaves out the mismatch outside the sense amplifier (switch, precharge, write driver),
and a 40-sample sigma has about 11% of standard error. The input pair's sensitivity comes out 0.94
to 0.96, not 1, because the data lines keep moving apart for a few picoseconds after the search
reads its input at SAE. The noise is taken at a frozen bias (the nodes of the balanced trial when
the outputs have fallen to 0.9 VDD, held by sources), integrated from 1 kHz to 1 / (2 t_decision):
0.14 to 0.24 mV. A DC point with SAE high collapses the internal nodes and gave 19 mV, which is
why it is not used. The figure moves from 0.15 to 0.25 mV with the bandwidth halved or doubled.

The planted cell-ratio slip leaves the model's weaker lobe at 117.9 mV with a sigma of 14.5 mV at
sf, 125 C, 1.62 V: the cell term moves from 1.4e-87 to 2.2e-16 per bit. That is still under 1e-9, so
the model's own check (`make model-check`, the fault cell_ratio_model) holds the weaker lobe to the
specification's 120 mV as well as the term to 1e-9.

## Self-test controller

rtl/hacsa_bist.sv runs March C- over the 128 words for each background 00, 55, 33 and 0F, 5,121
cycles at 50 MHz. Every macro input leaves a falling-edge register, and a read is compared at the
rising edge after the macro's own read edge. tb/ holds the bench with 25 planted memory faults
(tests/cases/bist_memory_faults.txt, each with its expected first failing address and word) and
the reset test, which runs on the RTL and on a Yosys netlist with the simulator's cell library.
With the down elements run upward (the planted logic fault) the bench misses exactly the five
cases that only a descending order finds. The macro's Verilog view (rtl/hacsa_macro.v) checks its
own setup, hold and phase limits and spoils any access that breaks them.

flow/ runs the stock OpenROAD flow on sky130hd with CORNERS = slow fast and a 5% derate. Every cell
is padded by one site on each side. Without the padding, detailed routing took 135 s and the
whole flow 241 s of CPU; with it, 146 s. The slacks are read after routing with the flow's own
extraction at nominal RC at each corner, not with max and min RC.

## Corner crossings

`make crossings` runs each block's shortest bench once at the crossings that the specification's
ranges allow, and the function pattern at 50 MHz at ff and ss, 125 C. It is not part of CI.

The run below is `make crossings CROSSINGS_FLAGS="-j 4"` on the circuit of ed153a7 (the compact
periphery, the replica column, the faster address path and the write data gates; run at c819093,
whose circuits are those of ed153a7), without mismatch samples. Its full table is written to
build/crossings.md.

| Crossing | Corner, temperature, supply | Split | Access | Write | Half-selected swing | SA decision, 5 mV | Control rows |
|---|---|---|---|---|---|---|---|
| slow, cold, low supply | ss, -40 C, 1.62 V | 156.7 mV | 1.957 ns | 0.992 ns | 551.4 mV | 0.766 ns | all met |
| fast, hot, low supply | ff, 125 C, 1.62 V | 110.4 mV | 1.353 ns | 0.737 ns | 336.8 mV | 0.529 ns | all met |
| fast, hot, high supply | ff, 125 C, 1.98 V | 153.3 mV | 1.001 ns | 0.543 ns | 492.9 mV | 0.355 ns | all met |
| fast with res and cap high | ff, -40 C, 1.98 V | 209.0 mV | 0.896 ns | 0.471 ns | 664.2 mV | 0.286 ns | all met |
| slow with res and cap low | ss, -40 C, 1.62 V | 156.7 mV | 1.957 ns | 0.992 ns | 551.4 mV | 0.766 ns | all met |

Every row of the run was met. The read SNM was 336 mV or more at every crossing, the write margin
599 mV or more, and no state check counted an error. The function pattern at 50 MHz (10 ns high
and low) read every bit right and broke no word-line or select rule at ff, 125 C, 1.98 V and at
ss, 125 C, 1.62 V, so the long phases with floating bitlines and data lines after the strobe hold
at both. The two passives crossings gave the figures of their plain corners exactly, as explained
in the notes on the plan. The 50 MHz runs took 11 to 12 minutes of CPU each, the access runs 1.8
to 2.5 minutes. The lowest split, 110.4 mV at ff, 125 C, 1.62 V, is one of the split row's
points, above the 100 mV that the read window is held to.

## Stability and start-up

The macro has no linear feedback amplifier and no self-biased block, so there is no loop to
compensate and no start-up circuit. The sense amplifier is a clocked regenerative latch, reset
to VDD on every node while SAE is low. Bistable elements (cells, latches, the SR latch) start from
.ic values in every bench, and a check 100 ps into each run counts any that lost its state.

## Run time

The README gives the CPU time and transient time points of every bench in the latest `.ci/run`.
A whole-macro run costs its time points times the cost of a point, plus about 14 s to read and
expand the netlist. On the access deck at tt (the run folder of the CI of 5a608ab, one run alone,
`rusage all`), the 1,252 time points took 6,983 Newton iterations, and Sparse 1.3 spent 124 s of
the 222 s analysis loading the devices, 51 s factoring and 33 s solving. Three changes cut the
cost of a point without dropping a row, corner, sample or check. Each row below is that deck with the one change, run up to three at a time on this machine:

| Change | Access run at tt, CPU | Figures |
|---|---|---|
| none (Sparse 1.3, ngspice's default) | 252 s | access 1.43338 ns, split 165.367 mV |
| KLU (`options = "klu"` in both configurations) | 128 s | the same to the last printed digit |
| KLU and device bypass (`.option bypass=1` in the macro decks) | 96 s | access 1.43148 ns, split 165.383 mV |

With bypass the access figures at ss, -40 C, 1.62 V and fs, 125 C, 1.62 V stayed within 0.1% of
the CI of 5a608ab (access 2.18169 against 2.18364 ns at ss, split 116.469 against 116.366 mV at
fs, every other figure of the bench within 0.5 ps or 0.4 mV; sim access at 2bf42f5), and the
function bench at tt read 0 errors with 7,702 time points in 566 s of CPU. Bypass stays out of
the offset and sense benches, because it lets a device skip its evaluation while its terminals
move by less than the tolerances, about 1.8 mV at 1.8 V, which is the scale that those benches
resolve. A maximum step of 25 ps in the offset trials, where 10 ps was implied by the print
step, took one search from 7.0 to 4.1 s with the same trials and offset (sim offset, tt sample 1),
and the 40 samples at sf gave a sigma of 2.788 mV against 2.78 mV in the CI of 5a608ab. The access
run now ends 0.5 ns after its last falling edge, since nothing is measured in the last low phase.

We also tried a looser reltol (2e-3) and trtol (14). Each cut the access run's points by a
quarter, but moved access by 2% and the switch cut's lead by 20%, so neither was kept. Gear
integration took 1,730 points against 1,252.

Run on this machine's 8 cores, the earlier CI runs paid about 0.3 s a point against 0.1 s for one
run alone, because eight whole-macro runs share one 8 MB cache. The project's machines have 2
cores, so the CI figure in the README is taken with `.ci/run` held to two cores (`taskset -c 0,1`),
which also makes signoff start two runs at a time.

## Design failures

1. Word line too slow (internal clock to word line 336 ps against 300 ps). The predecoder stack,
   the WLEN inverter and the driver pfet were undersized for the 32-way fan-out. They were resized
   by logical effort, which gave 261 ps.
2. Strobe far too slow (word line to SAE 1.19 ns). Chain stages at L = 0.5 took 320 ps each. They
   were changed to L = 0.22, at about 92 ps a stage.
3. Latches closed late (114 ps). One first inverter drove the internal clock, precharge and latch
   branches. It was split into three first inverters and the LCLK pfet was widened (88 ps).
4. Precharge released only 70 ps before the word line. PCHB was a NOR and an inverter after CLK1.
   It became a NAND2 from its own first inverter, which gives a 204 ps lead.
5. Column-select replica opened 25 ps before the real switch. Its pfet gate load lost capacitance
   as the node rose. It was replaced by nfet gate loads. The replica still fell 75 to 210 ps before
   the real CS, because the real lines carried four times the load that the control bench gave
   them, and in writes DPCHB turned on before the switch was off. Failure 20 has the fix.
6. Word line fell 0.91 ns after the clock fell, pushing PCHB 1.1 ns into the 3 ns low phase. Every
   turn-off device was weak. They were upsized (0.62 ns).
7. SAE ended about 0.5 ns after CLK fell. The strobe NAND had a 1.5 um pfet. It was widened to 4 um.
8. Only 18.6 of 20 mV reached the sense amplifier in the offset bench. A 2 kohm source fed a data
   line larger than estimated, and the input was sampled at SAE 50%, which includes kickback. The
   bench now uses 1 kohm sources and samples at SAE 10%.
9. Latch nfets dominated the offset (4.5 mV predicted, weight 0.64). The input pair had too little
   gain before the latch. A larger input pair and short, wide low-Vt latch nfets fixed it.
10. Offset depended on the stored Q (1.04 mV either way). The NAND latch loaded the two outputs
    differently in its two states. Two inverters between the outputs and the latch brought this to
    0.02 mV.
11. The first decision criterion fired early. Both outputs dip to about 0.85 V together, so the
    first output through VDD/2 is not the decision. The bench now waits until they are VDD/2 apart.
12. The write driver limited the write (0.33 ns with 4 um sinks). The sinks were made 6 um.
13. Whole-macro runs were killed for memory. The kit's device subcircuit carries all of its bin
    models, so each of the 3,500 separate array-load devices took its own copy, 4.7 GB a run, and
    15 parallel runs exhausted 23 GB. The loads became one many-finger device a line (2.1 GB a run).
14. Every macro read failed and the first write appeared to take 2.8 ns. With `.options interp`
    and a maximum step larger than the print step, ngspice wrote interpolated points of hundreds
    of volts. The macro benches now keep the simulator's own time points, and the 100 ps rule-5
    check looks for the first point at or after 100 ps.
15. The split was printed as 1000 mV at typical. The smallest split started from a 1,000 mV
    sentinel, and the real split was larger. The sentinel is now 10^6 mV.
16. CI ran over the budget of the time: 195, 230 and 205 CPU minutes in the `.ci/run` of commits
    62c8b86, 500d1a1 and eea74cb, on the same sources. The KLU solver (188 s against Sparse's
    184 s on one access run) gave nothing. The budget is now 180 CPU minutes, and failure 30 and
    the run-time section above take it further.
17. The word line stayed up 0.59 ns after SAE at tt, because the cut ran through WLEN, the
    predecoders and the drivers. The cut got its own path (WLON into every driver's middle NAND).
18. With the cut taken from the read NAND's inverted output, the cut path beat the WLEN path and
    the word line never rose. The cut now starts from the read NAND's true output, one inverter
    later.
19. With CSEN cut from the cut buffer instead of WLON, the switch opened before the split had
    reached the data lines, and every read failed with a split near 0. CSEN now takes WLON.
20. In the first control bench each select line carried 8 x 2 fF against about 60 fF in the
    macro, so the select and replica timing was wrong. The decoder was resized for the real lines,
    the replica became a half-scale copy with 12 switch gates a line, and the control bench now
    loads every line with its real next stage.
21. Trims that lightened the read NAND's output, to cut the word line earlier, left 3.9 mV of
    split at ss and 55 mV at sf (sim access at ss and sf). They were taken out.
22. With a 10 um WLEN driver the far word line reached only 0.73 V at ss before the cut. The
    driver became 14 um, which sets the start of the window.
23. Power rose to 0.785 mW when the replicas came in. The replica's address pfets had their gates
    on VSS, so they fought the pull-downs. Their gates went to VDD (0.596 mW).
24. Starting the access bench's transient with `uic` from its .ic values lost the address latches'
    state at fs, 125 C (15 init errors), so the macro benches keep the operating point.
25. The first drawn amplifier had a systematic offset of -9.14 mV at tt and -8.83 mV at sf with
    mismatch off. Its two halves were drawn alike, not mirrored, so DL and DLB saw different
    wiring. The amplifier is now a mirror image of itself about the centre line (+0.39 and
    -0.08 mV).
26. One ABBA row of eight fingers broke the kit's licon.12 rule within the 10.12 um width, so the
    input pair became the 2 x 4 cross-coupled quad.
27. The control bench took 92 s at tt with a fixed 10 ps step. Variable steps with a 100 ps
    maximum and windows found by measures took it to 36 s with the same figures.
28. With the drawn periphery in the macro, ngspice warned "IC on non-existent node" for every
    sense-amplifier .ic, because the extracted block is flat (xsense.tail is xsense_tail there).
    The benches now name those nodes the flat way.
29. The drawn block's SAE to Q was 0.770 ns at tt against the schematic's 0.420, and at ss the
    zero read's Q fell 0.927 ns after SAE, after the sense bench had stopped. The output path was
    widened for its wire (0.655 ns at tt), and the bench now runs 1.9 ns past each strobe, inside
    the macro's strobe window. Three layout moves of the tail (devices beside the quad, its
    precharge above the pair, its precharge split in two) took the tail's wire from 28.2 fF to
    26 fF at best and slowed the decision, and were taken back.
30. With the drawn periphery in the macro, the access run at ff, -40 C, 1.98 V had not found its
    operating point after 30 minutes of CPU (ngspice's dynamic gmin stepping), and signoff
    stopped it. The same run with the schematic periphery was still stepping after 14 minutes.
    On a copy of the deck, source stepping alone (gminsteps=0), a gmin of 1e-10, a gshunt of
    1e-12 and of 1e-9 S were all still stepping after 5 to 8 minutes, and ngspice's transient
    operating point (optran, 20 ps steps for 3 ns) diverged. The cold nodes that make it hard are
    the inner nodes of series stacks, held only by leakage of a few fA. The macro benches now
    start their transient with `uic` from their .ic values. That first lost the input latches'
    state at fs, 125 C (15 init errors): from 0 V the latch clock came up through its pfets and held
    the latches half open, so every high stored_b sank to about 0.8 V. The control lines, the
    latch-clock nodes, the latch outputs and the input pins now start at their low-phase levels
    as well. Setting the column-select lines too stopped the run at its first step (time step too
    small in the column decoder), so they start from 0 V. At tt the figures agree with the
    operating-point start (access 1.4334 against 1.4307 ns, split 165.367 against 165.360 mV,
    write 0.6054 against 0.6044 ns, half-selected swing 575.6 against 575.7 mV, sim access at
    35a6a90 and afdfda7 with and without `uic`), and the cold run at ff takes 6 minutes.
    ngspice's hs mode (`set ngbehavior=hs`) reads the kit's binned models faster, which took the
    access run at tt from 323 to 301 s of CPU with the same figures in every bench tried.
31. A 12 um WLEN driver in place of 14 um, to start the window later, took the half-selected
    swing at ff, -40 C, 1.98 V from 882.7 to 846.0 mV and the split at fs, 125 C, 1.62 V from 116.4
    to 111.9 mV (sim access at those two points, at 6fdcded with the one change). Reaching 700 mV
    this way would take the split at the slow points well under 100 mV, so it was not kept.

32. The first CI with the drawn periphery in the macro (CI of 59625df) ended in SIGNOFF FAIL on
    power: 0.769 mW at tt against 0.596 mW with the schematic periphery. The cause is the drawn
    block's wiring, charged on every read (see Power above). The 16 um core and a packed layout
    brought it to 0.705 mW. The rest cannot be met by layout alone, and the row stays on
    signoff/pending.

33. Failure 16 judged KLU useless (188 s against 184 s on one access run). Run again on the access
    deck of the CI of 5a608ab, with the log's "Using KLU as Direct Linear Solver" as proof that the option took,
    KLU took 128 s against 252 s with the same figures. The earlier comparison's logs are not in the
    repository, so why it showed no gain is not known. Both
    configurations now set the option.

34. The first crossings run after the 16 um core came in gave the old figures to the last digit
    (0.762 ns decision at ss). It had simulated the previous drawing, because build/gds had not
    been rebuilt since the layout changed. `make crossings` and `make power-split` now build the
    layout first. CI was not affected, since `make test` draws the layout before signoff runs.

35. The model's first split assumed the switch shared the bitline's charge completely:
    194 mV against 175.3 mV from the access deck at tt, 125 C (+10.7%). The access run's waveforms
    showed 60 mV still between bitline and data line when the switch opened, because its pfet only
    turns on late in the word-line pulse. The model now integrates the sharing through the
    switch's conductance as its gates move.

36. The first conductance table was looked up at the bitline's level, which had fallen 0.4 V, and
    gave 125 mV (-28%). The pfet's source is the higher side, the data line still near VDD, and
    the nfet's the lower. Looking each half up at its own source's level gave 177.3 mV (+1.1%).

37. The model's cell check first held only the cell term to 1e-9. The planted cell-ratio slip
    moved it from 1.4e-87 to 2.2e-16 and passed. The check now also holds the weaker lobe to the
    specification's 120 mV, which the slip misses at 117.9 mV.

38. A `signoff run --only faults` on a trimmed copy of the configuration, meant to try the two new
    faults alone, started the whole specification on a clean copy as its reference (function
    runs of 25 minutes) and was stopped. The two faults' own logs had already shown the catch:
    the bench row failing with the down elements run upward, and the model check printing "cell
    read stability below its bound" with the slip. The whole `.ci/run` judges both.

39. A reading of the change before it closed found the model's block runs checking ngspice's log
    with their own copy of the offset bench's error pattern, and the copy had lost "transient op",
    the sign of a failed operating point that ngspice turns into a transient one. The block runs
    now use the offset bench's pattern itself, and the model its crossing function. The same
    reading found the cell term computed three times, once with a floor of 1e-308 that would have
    printed a false probability had a term underflowed. The failure terms are now kept as log10
    throughout. The model at tt gave the same figures to the last digit (signoff sim, model, tt).

40. With the access bench reading columns 0 and 3 against the half-selected data, the model's split
    came out 16.3% above the transistors' at tt, 125 C and 14.8% at ss, 125 C (sim model at
    50b5478, limit 15%). On the 94.64 um drawing each data line coupled 1.0 to 1.7 fF to one
    bitline of every column, so the read with all three neighbours against it split 30 to 40 mV
    less than the model's read from a clean precharge. The compact drawing couples each data line
    alike to BL and BLB, and the same comparison gave 5.5% at tt, 125 C (sim model at 442ffef).

41. The word-line replica at quarter scale left PCHB at 0.840 V 100 ps into the access run at ss,
    -40 C, 1.62 V, against a state-check threshold of 0.81 V, so init_state_access counted 1 (sim
    access at 7a4fb4b). The replica word line starts slowly from the bench's initial state; at half
    scale PCHB reads 0.770 V there, with no error.

42. A 2 um cut nfet in the word-line drivers' NAND took 25% off WLON's load (-6.7 uW) and made the
    cut 14 ps faster, but the word line rose 14 to 16 ps later, and the split at fs, 125 C, 1.62 V
    fell to 79.6 mV (sim access at 7a4fb4b). A 3 um cut pfet made the cut 26 ps slower, and a
    2.5 um cut nfet with a 6 um stack partner delayed the word line by 13 ps. The driver keeps its
    4 um devices.

43. The first compact drawing had a systematic offset of about -15 mV, and the sense bench's 5 mV
    read of a 0 never decided at tt or ss (signoff run of hacsa_periph at 48d2ef1). Tracks that
    cross the centre line lie in pairs on adjacent levels, and the member nearer SAE's track took
    0.36 fF more of SAE than its partner. Reversing the pair order flipped the sign, and two empty
    levels around each pair made the block 64.3 um tall and still left 0.25 fF. Supply tracks on
    both sides of every crossing pair, with both members' stubs running to the farther one, took
    it to +1.02 mV at tt and +0.86 mV at sf.

44. That +1.02 mV came from the data lines' own wire, which differed because the write driver's
    enable inverter sat on one side, and a later lane order left DL 0.29 fF heavier than DLB
    (-0.39 and -0.55 mV). On a copy, 0.3 fF on one data line moved the offset by about 1.7 mV. The
    enable inverter is split into halves at both ends and a pair's two lanes run equally far
    (+0.23 mV at tt, -0.08 mV at sf).

45. Merging the gate bands of two rows that face each other broke the met1 spacing where stubs
    from the two rows passed, and the ordering of track levels could loop without end. A pass
    that separates the stubs, the latch pfet rows in the other order and a new order of the
    output nfet strips fixed both. The dummy gates' li1 ties first left a gap under li.3.

46. The replica column went through seven forms before the one in the macro (trial runs of the
    access bench at ff, -40 C, 1.98 V and fs, 125 C, 1.62 V). With the replica bitline as an input
    of the cut NAND the nfet stack held the cut until the bitline was near 0.6 V (swing 740 mV). A
    plain inverter on three cells tripped late, because the pfet threshold is about 1 V when cold
    (swing 762 mV, split at sf, -40 C 84.4 mV). A weak long nfet in the trip inverter gave 854 mV,
    and a three-inverter detector on four or five cells with its word line from WLEN gave 802 to
    719 mV against 130 to 115 mV of split at fs. A replica word line from clkib reached 550 mV but
    left 101 mV at fs, and its load made every enable 10 ps later, so the replica word line has
    its own branch of CLK. The first copy of the WLON driver for CSEN was loaded too fully and cut
    the switch 23 ps late at fs, and two cells with a stronger driver gave 623 mV with 115 mV at
    fs and 137 mV at ss.

47. Three replica cells in place of two took the half-selected swing at ff, -40 C to 411 mV but
    the split at ss, -40 C to 26.5 mV (sim access at b3c4d37 with the one change). The replica's
    word line leads the real one most at the slow cold corner, so a stronger replica trips there
    as the real word line comes up.

48. An 8 um pfet in the replica's trip inverter (4 um in the macro) took the swing at ff, -40 C to
    674 mV but the split at sf, -40 C from 134.1 to 74.8 mV, and 12 um gave 693 mV at ff (sim
    access at b3c4d37 with the one change). At sf, -40 C the word line was up 0.144 ns instead of
    0.172 ns, and there most of the split reaches the data lines after the word line is down.
    The 4 um inverter stays.

49. The static write-margin bench first held the high bitline through the extracted periphery,
    which took 0.5 minutes a run folder against 0.1 minutes (signoff sim write_margin at 50b5478),
    for 90 runs in CI. The bench now includes the write driver's and the column switch's
    schematics alone, with the same margin (545 mV at fs, -40 C).

50. With DPCHB waiting for SAE, the amplifier's held-high sense node still reached VDD + 232 to
    246 mV at ff, -40 C, 1.98 V, and its x nodes VDD + 99 to 102 mV (sim access at b3c4d37). The
    review had put it down to the data-line precharge, but a copy with DPCHB held 0.9 ns after SAE
    still gave +235 mV. It is the amplifier's own reset: as SAE falls, the discharged side is
    pulled up through 1 um pfets while the latch is still on, and the cross-coupled gates lift the
    held-high node. Equalisers on the sense and x node pairs, gates on SAE, took the sense nodes to
    +84 mV and the x nodes to +63 mV (sim access at 66d7387).

51. The equalisers made x_dl and x_dlb a crossing track pair, and the upper x track lay across the
    ends of the vdd straps while the lower one did not: x_dl took 0.078 fF more of vdd, and the
    systematic offset was +0.86 mV at tt (signoff run of hacsa_periph at cac872e, limit 0.5 mV).
    Such straps now run past both tracks (+0.39 mV at tt, +0.08 mV at sf).

52. With the input pair at 0.4 um, two sense_dlb gate stubs from the two rows that share a band
    came 0.085 um apart (met1 spacing, m1.2). Metal now fills the gap between stubs of one net.

53. A regular-Vt latch, tried for matching, decided in 0.765 ns at ss, -40 C, 1.62 V with 5 mV
    against the row's 0.8 ns, and its offset sensitivity sum was higher (3.82 against 3.67 mV),
    so the latch nfets stay low-Vt.

54. Every access run at sf, 125 C, 1.62 V, the nominal point and its ten mismatch samples, stopped
    at its first step from the .ic values (time step too small at 0.1 ps in a latch pfet of bit 7's
    amplifier; sim access at 34121d1), on the compact periphery with and without the equalisers.
    The other corners and sf at the other points started. On copies of the failing deck the data
    lines, the bitlines or CSB started at their precharged levels, the SR latches in the other
    state, a larger gmin, an rshunt of 1e12 or 1e15 ohm, no device bypass, Sparse 1.3 in place
    of KLU, a 1 ps print step and the bitlines' RC ladders started at VDD all stopped the same
    way, and so did Gear integration in the HSPICE-compatible mode (hs or hsa) that the benches
    ran in. With ngspice in its own mode and Gear integration the run started and ran to the end
    (split 143.2 mV, 1,666 time points, against 1,275 at tt with the trapezoidal rule), so the
    configuration unsets ngbehavior, the model's block runs use ngspice's own mode too (its copy
    of the access deck stopped the same way at sf), and the access deck integrates with Gear. The data lines
    still start at VDD in every macro bench, since that is their low-phase level.

55. With every other cycle's inputs settling 0.50 ns before the CLK pin's edge, the function bench
    at ss, -40 C, 1.62 V read bit 7 wrong once and raised no word line twice, both times in a read
    of address 65 (row 16) right after address 63 (row 15), where all five row-address bits change
    (.ci/run of 152cf20; the other four corners read every bit). The word line stayed under 25 mV,
    so the read was cut before the row decode had settled. The read window's start has not yet
    been timed against the address path at the setup limit; the row stands on signoff/pending.
    The same run gave the latest input 0.5026 ns ahead of the clock at ss, -40 C in the function
    bench and 0.5012 ns in the access bench at ss, 125 C, so the source timing still gives the
    late inputs a few ps more than 0.5 ns there; both rows are on signoff/pending too.

56. Gear integration and ngspice's own mode did not cure failure 54, they moved it. In the
    `.ci/run` of 152cf20 the access run at tt, 125 C, 1.8 V and four of the ten sf mismatch samples
    stopped at their first step in the same way (time step too small at 0.1 ps in a latch pfet of
    bit 7's amplifier), and so did the model's copy of the access deck at tt, 125 C (signoff sim
    model at 7c1ac68), while sf, 125 C, 1.62 V now ran. The start from the .ic values is fragile
    at the amplifier of the bit whose columns are real cells, and which runs fail changes with
    anything in the deck or the simulator's settings. The cause is not found. Every row that has
    no figure at such a run stands on signoff/pending with the figures of the runs that did start.
    Candidates for the next attempt are a start that lets the amplifier's nodes settle through
    their precharge devices before the first edge (the supplies of the macro ramped under the
    cells' .ic values cannot be used, since the cells would lose their state) and an operating
    point with the amplifier's nodes held by sources for the first picoseconds.

57. The cause of failures 54 and 56 is the start of the kit's pfets under `uic`. The kit's models
    have rbodymod=1, so every transistor has internal body nodes, which .ic cannot reach; they
    start at 0 V with every other node that has no .ic value, and a pfet whose source and well sit
    at VDD then starts with its junctions forward-biased by VDD. They charge through the body
    resistors in well under a picosecond, and ngspice's first step of 0.1 ps jumped that charge:
    the second step then cut its time step down to 5e-22 s and stopped, in whichever amplifier
    pfet the Newton iteration happened to fail on first. Copies of the access deck that stop after
    50 ps showed it (signoff sim access with the one change, trapezoidal integration,
    HSPICE-compatible mode): without a change the run at tt, 125 C, 1.8 V and all eleven runs at
    sf, 125 C, 1.62 V (nominal and ten samples) stopped at 1.004e-13 s, and the other four tt
    points started; with a PWL source whose breakpoints at 1 fs and 2 fs hold ngspice's first
    steps to 0.1 fs, all sixteen runs started. More Newton iterations a step (itl4 = 100) did not help. Every
    macro bench now carries that source. Ngspice's own mode, which had moved the failure, also
    took about four minutes of CPU to read the macro against 12 s in the HSPICE-compatible mode
    (one access deck, rusage, this machine), about 3.4 CPU-hours over the macro runs of CI, so the
    configuration and the model's block runs are back in the HSPICE-compatible mode, and the
    access deck is back on the trapezoidal rule.

58. A read of row 16 right after row 15 with the address settled 0.5 ns ahead (failure 55) was
    timed on a six-cycle copy of the function bench at ss, -40 C, 1.62 V: the address pins settled
    26.77 ns, the latch outputs 27.17 to 27.21 ns (0.40 to 0.44 ns through the transparent latch),
    the 3-8 predecoder line 27.53 ns, the same instant as the 2-4 line that WLEN gates, so the word
    line came up 60 ps late and reached 0.60 V before WLON fell 27.78 ns; a read of row 15 with a
    settled address had its word line at 50% 47 ps before WLON fell. Two changes to the read
    window were tried first, on the access bench at ff, -40 C, 1.98 V, ss, -40 C, 1.62 V and fs,
    125 C, 1.62 V. A replica word line raised through a quarter-scale copy of the row path from
    WLEN (so it rises with the real one) tripped after the fixed cut at all three points, and the
    half-selected swing at ff, -40 C was 1095 mV with two replica cells and 1105 mV with three. The
    replica launched as before but its trip held until such a copy of the row path is up gave 995
    mV at ff, -40 C and 959 mV at sf, -40 C. At ff, -40 C the bitlines swing 1 V in the 0.15 ns
    of the fixed window, so the replica has to lead the word line to end it in time; the window
    stays as it was, and the address path was made faster instead: the 3-8 predecoder's stacks
    went from 1.5 to 3 um (pfets 1.26 to 2 um), and the latch's input stacks and output buffers
    doubled. On the same six-cycle copy the latch output then settled 0.34 ns after the pin, the
    3-8 line 0.13 ns before the 2-4 line, and the late read's word line reached 1.643 V against
    1.652 V for a read with a settled address. The latches close 0.225 ns after the CLK pin at ss,
    -40 C, 1.62 V (0.206 ns before; sim control, limit 0.3 ns).

59. Back in the HSPICE-compatible mode with the trapezoidal rule and the start of failure 57, the
    circuit of 152cf20 left 708.2 mV of half-selected swing at ff, -40 C, 1.98 V (669.2 mV had come
    from Gear integration in ngspice's own mode), and 728.4 mV with the faster address path of
    failure 58, against the row's 700 mV. At ff, -40 C the bitlines fall about 6.7 mV a picosecond,
    so the replica's cut path was widened: the trip inverter, its driver and the WLON nfet at 1.25
    times gave 689.5 mV, at 1.5 times 664.4 mV, with the split at sf, -40 C, 1.62 V at 119.3 and
    117.2 mV (131.4 mV at 1 times) and at ss, -40 C 151.2 and 154.3 mV (sim access at each point,
    one change each on the circuit of failure 58). The 1.5 times path is in the macro. In the same
    runs DPCHB came 12.9 ps after SAE was down at ff, 125 C, 1.98 V (1.7 ps before it in the CI of
    152cf20), because the NOR that waits for SAE now has a 1.5 um nfet on SAE instead of 0.5 um,
    so it rises only once SAE is well down.

60. At tt and ff the data lines are still 2 to 3.8 mV apart 50 ps before the clock's edge (sim
    access at 3961dea and c9d69c4: 3.79 mV at tt, -40 C, 3.55 mV at tt, 125 C, 3.39 mV at ff, 125 C,
    1.98 V, 2.10 mV at ff, -40 C; 6.90 mV at ff, -40 C with the slower latches of 152cf20 in the
    HSPICE-compatible mode; 0.5 mV or less at fs, sf and ss), against the 1 mV of precharge_equal. A copy of the run that writes DL and DLB out (with either integration method)
    shows a dip of 13 mV on DL about 0.1 ns before the measure, as WEN dips by 53 mV: the data
    input, which the benches now settle 0.45 ns before the CLK pin, switches the transparent data
    latch, whose outputs couple through the write driver's gates onto DL, and the data-line
    precharge restores the last millivolts slowly; with the data inputs held, DL and DLB were equal
    to 0.1 mV at the same instant. The driver's enable devices already sit next to DL, so the kick
    comes through its data-side stack nodes and their gates. Each bit's data now passes a gate,
    circuits/hacsa_data_gate.sp (d = di and WEN, db = dib and WEN), so the driver's inputs stay low
    outside a write and move only while WEN is high: DL and DLB were 0.026 mV apart at tt, -40 C and
    0.03 mV at ff, 125 C, 1.98 V, and the write took 0.543 ns at ff, 125 C against 0.474 ns (sim
    access at each point, on 6806108 with the gate).

61. In the `.ci/run` of d6992e5 all 40 offset searches at ss stopped with "Q ended at 0.001 V after
    the amplifier read one": since the bench loads SAE with the other seven amplifiers' 340 fF
    (6aeb461), Q of a decision at the search limit had not settled by the trials' 2.8 ns stop at
    ss (fire edge at 1.2 ns; in the sense bench at ss, -40 C, 1.62 V Q comes 1.075 ns after SAE with
    5 mV). The earlier partial CI had not reached ss, and the sim runs had been at tt and sf. The strict trials at the search limits, which check Q, now run to
    3.6 ns; the other trials keep 2.8 ns (sim offset at ss with three samples after the change: no
    stop, sigma 5 mV over the three).

62. The same `.ci/run` took 180.9 CPU-minutes on two cores, over the 180 of the budget: its
    access runs took 87.1 minutes for 65,836 time points against 71.5 minutes for 60,929 in the CI
    of f847619. That run read the kit in the hsa mode that signoff sets; f847619's configuration
    set the hs mode, which reads the binned models faster (failure 30), and the configuration and
    the model's block runs set it again. All 21 access points without samples, the five tt points
    and the eleven sf, 125 C, 1.62 V runs started in the hs mode with the start of failure 57
    (copies that stop after 50 ps). The offset bench keeps the hsa mode it sets for itself.

## Notes on the plan

- The kit's combined models give the pfet_01v8 mismatch no geometry factor, so a 0.42/0.15 pfet
  has a threshold sigma of about 23 mV rather than the 97 mV of the review's first finding. A
  near-minimum cell measured 19.7 mV of SNM sigma on a 285 mV mean instead of 37 mV on 150 mV.
  The cell is still sized above minimum.
- In the kit's sf parameter file the nfet threshold moves down (fast) and the pfet's moves up
  (slow). Our own write_margin_mismatch row runs at both skews, cold, to cover writing whichever
  way the files are named.
- signoff's res and cap corners select the kit's resistor and capacitor models, and the macro has
  none: its wires are fixed estimates and extracted capacitances. The crossings with res and cap
  high at ff and low at ss therefore gave exactly the figures of ff and ss (see Corner
  crossings). Wire that follows the passives corner would need the estimates and the extracted
  block scaled by a corner parameter.
- The planted cell-ratio fault is an access device typed 5 um wide for 0.5 um. A 1.5 um access
  device still gave a read SNM of 145.8 mV at sf, 125 C, and 2.0 um was the smallest that failed
  (74.96 mV), so the slip had to be a gross one for read_snm to see it.
