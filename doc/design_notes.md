# Hacsa design notes

These notes explain why the first cut is sized the way it is, and keep every design failure that we
met on the way with its cause and fix. Figures name the run that made them. A run written as
`sim BENCH` is `signoff sim signoff/hacsa.toml BENCH --corner tt` on the commit that carries these
notes; every other corner is judged in CI and is not quoted here.

## Cell

The cell is a plain 6T cell (nfet_01v8 pull-downs and access devices, pfet_01v8 pull-ups).

| Device | W/L (um) | Why |
|---|---|---|
| access | 0.5/0.2 | read current and write strength; the extra length improves matching and cuts the hot leakage of the 31 unselected cells on a bitline |
| pull-down | 1.0/0.15 | W/L 2.7 times the access device's (beta ratio 2.7) for read SNM |
| pull-up | 0.42/0.3 | narrow and long, so the access device wins a write at slow nfet and fast pfet |

Every device is above minimum area. With the kit's mismatch law the threshold sigmas are 31.6 mV
(access), 20.4 mV (pull-down) and 16.5 mV (pull-up). The read SNM is then about 30 sigma above
zero at typical, far more than the 6 sigma that the cell is held to.

| Figure | Run | Value |
|---|---|---|
| read SNM, -40 C and 125 C | sim snm | 430.7 mV and 379.5 mV |
| read SNM sigma/mean, 40 samples at 25 C | sim snm | 0.031 |
| write margin sigma/mean, 40 samples at -40 C | sim write_margin | 0.042 |
| write time, far bit, far-row cell, 25 C / 125 C / 125 C at 1.62 V | sim access | 0.70 / 0.74 / 0.89 ns |

Before the corners run in CI we sized the cell at the skewed corners from the typical models with
series gate sources equal to the kit's corner threshold shifts (an estimate, not the kit's corner
files). That gave a worst read SNM of 291 mV with a sigma of 12.3 mV (fast nfet, slow pfet, 125 C,
1.62 V) and a worst write margin of 557 mV with a sigma of 31.6 mV (slow nfet, fast pfet, -40 C,
1.62 V). The CI rows read_snm, read_snm_mismatch and write_margin_mismatch replace these estimates.

The SNM bench measures both transfer curves on one cell instance, so a mismatch sample is the
cell's own draw. A source and a switching resistor are placed on each storage node (ngspice
accepts a top-level element on the flattened node `xcell.q`), and `alter` closes one at a time for
the two DC sweeps. The largest square is found on the curves rotated by 45 degrees, and the smaller
lobe is printed. A brute-force square search on dumped curves agreed within 1 mV.

## Sense amplifier

The StrongARM latch has its input pair on the data lines, a low-Vt nfet latch, a pfet latch and
precharge devices on all four internal nodes. The outputs drive a NAND SR latch through two
inverters each, and Q is driven from the latch.

| Device | W/L (um) | Why |
|---|---|---|
| tail | 4 x 2/0.15 | 0.19 ns decision at 100 mV, typical |
| input pair | 4 x 6/0.3 a side | 2.0 mV input-referred pair offset, even finger count for the common-centroid layout |
| latch nfets (nfet_01v8_lvt) | 4 x 6/0.15 a side | holds the latch share to 1.9 mV and keeps regeneration alive at ss, cold |
| latch pfets | 2 x 2/0.15 a side | restore the high side, almost no offset weight |
| precharge | 1/0.15 | settles each node to VDD in the low phase |

The offset budget is 2.5 mV for the input pair and 2.3 mV for the rest. Each pair's weight was
found by shifting one side's threshold by 5 mV and repeating the trim search at tt.

| Pair | Sigma a side | Weight | Input referred |
|---|---|---|---|
| input pair, nfet_01v8 4 x 6/0.3 | 1.56 mV | 0.92 | 2.04 mV |
| latch, nfet_01v8_lvt 4 x 6/0.15 | 2.88 mV | 0.48 | 1.94 mV |
| latch, pfet_01v8 2 x 2/0.15 | 7.56 mV | 0.008 | 0.08 mV |
| total | | | 2.81 mV |

The latch nfets carry a large weight because the input pair runs at a high overdrive with its
gates near VDD, so there is little gain before the latch turns on. A longer latch made the weight
larger and the decision slower, so we went to short, wide low-Vt devices.

| Figure | Run | Value |
|---|---|---|
| offset sigma, 40 samples | sim offset | 3.16 mV (mean 0.23 mV) |
| SAE to decision, 5 mV | sim sense | 0.27 ns |
| SAE to decision, 100 mV | sim sense | 0.19 ns |
| SAE to Q, 100 mV | sim sense | 0.39 ns |

The offset bench (benches/offset.py) loads the periphery deck once into libngspice, so the sample's
mismatch is drawn once, and each trial alters only the two bitline sources (1 kohm each, the trim
between them) and reruns a 2.8 ns transient. A sample must first decide correctly at +20 mV and
at -20 mV within 1 ns of SAE, or the bench exits non-zero. It then bisects eight times.

## Periphery, decoders and control

The column switch nfet (2/0.15) carries the write and the pfet (3/0.15) passes the read near VDD.
The write driver's sink stack is 6 um. The data line seen through the switch is 49 fF rather
than the 40 fF of the budget. That figure, the offset weights above and failures 8 to 12 below come
from design decks run on the periphery alone, which are not kept in the project.

The word-line path (2-4 NAND3 with WLEN, 3-8 NAND3, NOR2 and two inverters to the word line) was
sized by logical effort against the 32-way fan-out. The control block has three first inverters
from the CLK pin, one each for the latch clock, the precharge timing and the internal clock, so no
branch's load slows another. The bitline and data-line precharges are timed from replicas of the
word-line and column-select paths.

| Figure | Run | Value |
|---|---|---|
| CLK pin to the latches closed (LCLKB) | sim control | 0.122 ns |
| CLK pin to the far end of the word line | sim control | 0.344 ns |
| precharge off before the word line rises, back on after it falls | sim control | 0.204 ns, 0.201 ns |
| read access, 25 C / 125 C at 1.62 V | sim access | 1.12 / 1.38 ns |
| split at the strobe, worst of the two reads, 125 C at 1.62 V | sim access | 497 mV |
| power, alternating reads and writes at 50 MHz | sim power | 0.585 mW |

The strobe chain is three stages of two long-channel inverters (0.42/0.22 and 0.84/0.22, about
92 ps a stage). With five stages the split at 125 C, 1.62 V was 807 mV and read access at 25 C was
1.33 ns, so two stages were taken out. The split is still five times the 100 mV aim, which leaves
room for the slow corners that CI runs.

Power meets its limit by only 2.5%. Taking the two strobe stages out moved it from 0.589 to
0.585 mW, so the read bitline swing is not where the energy goes. The clock, decoder and
latch-clock drivers, sized for speed, and the 24 half-selected columns that discharge through a
whole write cycle are the next suspects.

## Array loads and run time

An unselected cell is represented by its access devices only: one 31-finger device a bitline for
the other cells of a column (junction and off-state leakage, storage side on a rail that holds the
opposite of the far-row data), and two 28-finger devices a word line for the gates of bits 0 to 6.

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
   as the node rose. It was replaced by nfet gate loads 50% over the real line (37 ps after it).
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
16. CI ran over the plan's budget of 200 CPU minutes: 195, 230 and 205 minutes in the `.ci/run`
    of commits 62c8b86, 500d1a1 and eea74cb, on the same sources. The function bench, estimated
    at 14 CPU minutes a corner, takes 17.5 to 31.4 (the fast corner is the slowest), and the
    machine's speed changes from run to run. Two cheaper solver settings were tried on one access
    run at tt: the KLU solver (188 s against Sparse's 184 s, no gain) and a 400 ps maximum step in
    place of 100 ps (175 s against 199 s, 12%, not enough to be worth a coarser step). Not fixed
    yet: the figure stands on signoff/pending as ci_run_time, and the cut has to come from the
    function bench itself, with the same cycles and checks (fewer saved nodes, for one).

## Notes on the plan

- The kit's combined models give the pfet_01v8 mismatch no geometry factor, so a 0.42/0.15 pfet
  has a threshold sigma of about 23 mV rather than the 97 mV of the review's first finding. A
  near-minimum cell measured 19.7 mV of SNM sigma on a 285 mV mean instead of 37 mV on 150 mV.
  The cell is still sized above minimum.
- In the kit's sf parameter file the nfet threshold moves down (fast) and the pfet's moves up
  (slow). The locked read_snm_mismatch row runs at fs, which is then the milder skew for read
  stability (about 381 mV against 291 mV in the estimate above). Our own write_margin_mismatch row
  runs at both skews, cold, to cover writing whichever way the files are named.
- The planted cell-ratio fault (access devices sized up to the pull-down's width) will not fail
  read_snm with this cell: access devices of 1.0/0.2 and 1.0/0.15 still gave about 217 and 167 mV
  in the skew estimate. That fault comes with the corners and will need a slip that the SNM row
  sees (about 1.5/0.15 gave 88 mV).
