# Hacsa: 128 x 8 SRAM macro on SKY130

Hacsa is a synchronous single-port SRAM of 128 words by 8 bits, built from 6T cells on the
SKY130 kit's 1.8 V devices, for an automotive sensor-interface chip. It runs from 1.62 to 1.98 V
and from -40 to 125 C, with one access a clock cycle. A read is strobed by a fixed inverter
delay chain, and the margin that a fixed strobe costs is won back by a low-offset StrongARM
sense amplifier whose input pair is sized from the offset and split budget.

```
             A[6:2]        A[1:0]      CLK CE WE        D[7:0]
               |             |           |               |
        +------v-----+ +-----v------+ +--v-----------+   |
        | row latches| | col latches| | control      |   |
        | predecode  | | col decoder| | clock, WLEN, |   |
        | 2-4 + 3-8  | | 2-4, gated | | PCHB, WEN,   |   |
        +-----+------+ +-----+------+ | strobe chain |   |
              | WL[31:0]     | CS[3:0]+--+-----------+   |
        +-----v--------------|-----------|---------------|---+
        | NOR   | 32 x 32 array of 6T cells, 4 columns/bit   |
        | WL    | bit 0  | bit 1 | ...            | bit 7    |
        | drv   |--------+-------+----------------+----------|
        |       | periphery x 8: 4 bitline precharges,       |
        |       | data-line precharge, 4:1 column switch,    |
        |       | write driver, StrongARM SA, SR latch, Q    |
        +------------------------------|---------------------+
                                       v Q[7:0]
```

Pins: CLK, CE, WE, A[6:0], D[7:0], Q[7:0], VDD, VSS. The rising edge of CLK samples CE, WE, A
and D; Q holds through write and idle cycles.

## Results

All figures below come from `.ci/run` in a clean clone of commit 62c8b86 on 2026-12-25, on this
8-core machine (`signoff run signoff/hacsa.toml`, schematic netlists, no layout extracted yet), and
the runs of commits 500d1a1 and eea74cb the same day gave the same least and worst figure in every
row. Each is the worst
over the corners and samples that the row runs. The first run ended in SIGNOFF FAIL for one reason
only: signoff/pending still held a row for the stretch goal model_fail_stretch, which signoff does
not count as a failure; the row was taken off the list, and the two later runs ended in SIGNOFF OPEN,
with every row that failed on the pending list.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt: bits read wrong, typical | at most 0 | 0 | tt | met |
| function: bits read wrong, every corner | at most 0 | 0 | all five corners | met |
| offset_sigma: SA input offset sigma, untrimmed | at most 6 mV | 3.31 mV | sf, 40 samples | met |
| offset_sigma_stretch (stretch goal) | at most 4 mV | 3.31 mV | sf, 40 samples | met |
| split: bitline split at the strobe, 125 C | at least 60 mV | 455.5 mV | fs, 1.62 V | met |
| access: read access, every corner | at most 4.5 ns | 1.669 ns | ss, -40 C | met |
| access_tt: read access, typical | at most 2.5 ns | 1.122 ns | tt | met |
| write: clock edge to cell flip | at most 3 ns | 1.037 ns | ss, 125 C | met |
| read_mismatch: bits read wrong under mismatch | at most 0 | 0 | sf and ss, 10 samples each | met |
| read_snm: cell read SNM | at least 120 mV | 306.5 mV | sf, 125 C | met |
| read_snm_mismatch: sigma/mean of read SNM | at most 0.1667 | 0.0337 | fs, 40 samples | met |
| power: supply power at 50 MHz | at most 0.6 mW | 0.585 mW | tt | met |
| model_split: model against transistors | at most 15 % | not measured | | pending: model not built yet |
| model_fail_stretch (stretch goal) | at most 1e-9 | not measured | | model not built yet |
| bist_bench, bist_reset | at most 0 | not measured | | pending: self-test controller not built yet |
| bist_setup/hold slow and fast, bist_route | at least 0 ns, at most 0 | not measured | | pending: flow not written yet |
| write_margin_mismatch (own row): sigma/mean of write margin | at most 0.1667 | 0.0573 | fs, -40 C, 40 samples | met |
| sense_decision (own row): SA decision with 5 mV | at most 0.8 ns | 0.428 ns | ss | met |
| precharge_equal (own row): pairs apart after 3 ns low phase | at most 1 mV | 0.066 mV | ff, 125 C | met |
| precharge_level (own row): lines below VDD after 3 ns low phase | at most 50 mV | 0.084 mV | ff, 125 C | met |
| latch_close (own row): CLK pin to input latches closed | at most 0.3 ns | 0.192 ns | ss | met |
| word_line_rules (own row): word-line and pulse faults per cycle | at most 0 | 0 | all five corners | met |
| column_select_rules (own row): column-select faults per cycle | at most 0 | 0 | all five corners | met |
| precharge_lead (own row): precharge off before word line | at least 0 ns | 0.136 ns | ff | met |
| precharge_lag (own row): precharge on after word line down | at least 0 ns | 0.149 ns | ff | met |

The rows marked "own row" are the project's own rows in signoff/hacsa.toml; the rest are the
specification's.

## Commands

    make          # the function bench at typical; prints its figures
    make test     # what CI runs: generated files, unit tests, signoff run on each configuration

`make test` fails on a verdict of SIGNOFF FAIL or SIGNOFF ERROR and prints signoff/pending, the
list of what is not met or not built yet. The lock check that `signoff run` makes compares
signoff/hacsa.limits.toml with the locked copy of the specification's rows beside the project.
`.ci/run` installs what the checks use and calls `make test`.

The project needs these tools on PATH: `signoff`, the sign-off command that judges every row of
signoff/hacsa.toml (its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with
libngspice, Python 3 with NumPy, GNU make, git, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the project

| Folder | What is in it |
|---|---|
| circuits/ | one SPICE subcircuit a block; hacsa_macro, hacsa_column, hacsa_row_decoder and hacsa_array_load are typed out by scripts/ and say so |
| benches/ | ngspice decks, the offset trim search (offset.py) and the function checker (check_function.py) |
| scripts/ | generators of the regular netlists and of the macro benches |
| signoff/ | hacsa.toml (the project's rows and benches), hacsa.limits.toml (the specification's rows), pending |
| tests/ | unit tests of the Python that measures; tests/cases holds their inputs |
| doc/ | design_notes.md (sizing and every design failure), design_review.rst (review findings and what covers them) |

## Run time

Measured on this machine (8 cores seen by `nproc`; the machine card gives 2 cores as the kind's
setting) in three runs of `.ci/run`, each in a clean clone: run 1 of commit 62c8b86, run 2 of commit
500d1a1 and run 3 of commit eea74cb (the same circuits and benches; the later two changed only the
documents and pending), all on 2026-12-25. Each ngspice run uses one thread for the solver and
keeps its core busy, so its wall time from the run folder's deck to its log stands for its CPU
time.

| Item | Run 1 | Run 2 | Run 3 |
|---|---|---|---|
| one function run, tt | 1151 s (19 min 11 s) | 1372 s (22 min 52 s) | 1282 s (21 min 22 s) |
| function runs at ss, ff, sf, fs | 1148, 1604, 1050, 1075 s | 1346, 1885, 1299, 1274 s | 1183, 1673, 1164, 1165 s |
| one access run, tt | 90 s | 121 s | 106 s |
| whole `.ci/run`, wall | 26 min 51 s | 31 min 31 s | 28 min 0 s |
| whole `.ci/run`, user + system CPU | 192 min 7 s + 2 min 49 s | 227 min 33 s + 2 min 57 s | 202 min 38 s + 2 min 45 s |

The plan's budget for CI is 200 CPU minutes, about 30 minutes on 8 cores or 100 minutes on 2. Run 1
used 195 CPU minutes, run 2 230 and run 3 205, on the same sources: the machine's speed changes from
run to run, and the budget is **not met** in runs 2 and 3. The model, the self-test controller and
the planted faults are still to come and will add to it, so the figure stands on signoff/pending
(ci_run_time). The wall time is set by the slowest function run (ff). The function bench was
estimated at 14 CPU minutes a corner and takes 17.5 to 31.4: its five runs are about half of the
CPU time. On 2 cores run 2 would take about 115 minutes of wall time, just under the 120-minute
CI limit; this was worked out from the CPU time and not run on 2 cores.

Two ways to make the transistor runs cheaper were tried on one access run at tt (two runs at a
time, on 2026-12-25): the KLU solver in place of Sparse (188 s against 184 s, no gain) and a
maximum time step of 400 ps in place of 100 ps (175 s against 199 s, 12%). Neither is
taken up; both are recorded in doc/design_notes.md.
