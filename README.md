# Hacsa: 128 x 8 SRAM macro on SKY130

Hacsa is a synchronous single-port SRAM of 128 words by 8 bits, built from 6T cells on the
SKY130 kit's 1.8 V devices, for an automotive sensor-interface chip. It runs from 1.62 to 1.98 V
and from -40 to 125 C, with one access a clock cycle. A read is strobed by a fixed inverter
delay chain, and the margin that a fixed strobe costs is won back by a low-offset StrongARM
sense amplifier whose input pair is sized from the offset and split budget. The read's word line
ends at the earlier of a fixed cut and the trip of a replica column, so that strong cells do not
discharge the half-selected bitlines further than the read needs.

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
and D; Q holds through write and idle cycles. doc/datasheet.md has the pins, timing, electrical
table, power, the read-path model's failure probability by corner and the layout.

## Self-test controller

rtl/hacsa_bist.sv runs March C- ({w0} up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) {r0}) over all
128 words for each data background 00, 55, 33 and 0F, at 50 MHz. It launches every macro input on
the falling edge of clk and compares Q at the rising edge after the macro's read edge. Outside a
run the user port reaches the macro through the same registers. rtl/hacsa_macro.v is the macro's
behavioural Verilog view.

| Port | Dir | Function |
|---|---|---|
| clk | in | 50 MHz clock. State and compare registers use the rising edge, the macro inputs leave falling-edge registers. |
| rst_n | in | Asynchronous reset, active low, released in step with clk. Every register is cleared. |
| bist_start | in | A run starts at the first rising edge with bist_start high after it was low. Ignored during a run. |
| bist_busy | out | High from the start edge until the last read has been compared, 5,121 cycles. |
| bist_done | out | High from the end of a run until the next start or reset. |
| bist_fail | out | High once any read of the run has differed; final when bist_done is high. |
| bist_fail_addr[6:0] | out | Address of the first miscompare, 0 if none. |
| bist_fail_data[7:0] | out | Word read there, 0 if none. |
| user_ce, user_we | in | User access enable and write enable, sampled at the falling edge, passed on only outside a run. |
| user_addr[6:0], user_d[7:0] | in | User address and write data, handled like user_ce. |
| sram_ce, sram_we | out | Macro CE and WE, from falling-edge registers. |
| sram_addr[6:0], sram_d[7:0] | out | Macro A and D, from falling-edge registers. |
| sram_q[7:0] | in | Macro Q. The user reads Q from the same wires. |

## Results

All figures below come from `.ci/run` in a clean clone of commit f847619 on 2026-12-26, held to
two cores of this machine with `taskset -c 0,1` as on the project's 2-core machines (`signoff run`
of signoff/hacsa.toml and signoff/hacsa_periph.toml). Every macro row simulates the extracted
netlist of the drawn periphery. Each figure is the worst over the corners, points and samples
that the row runs. The run ended in SIGNOFF OPEN for hacsa, with the two rows that failed (power
and half_select_swing) on the pending list, and in SIGNOFF PASS for hacsa_periph. Every figure
of the circuit rows equals that of the CI of 0107bbc.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt: bits read wrong, typical | at most 0 | 0 | tt | met |
| function: bits read wrong, every corner | at most 0 | 0 | all five corners | met |
| offset_sigma: SA input offset sigma, untrimmed | at most 6 mV | 3.96 mV | tt, 40 samples | met |
| offset_sigma_stretch (stretch goal) | at most 4 mV | 3.96 mV | tt, 40 samples | met |
| split: data-line split at the strobe, 125 C | at least 60 mV | 134.2 mV | fs, 1.62 V | met |
| access: read access, every corner | at most 4.5 ns | 2.074 ns | ss, -40 C | met |
| access_tt: read access, typical | at most 2.5 ns | 1.355 ns | tt | met |
| write: clock edge to cell flip | at most 3 ns | 0.863 ns | ss, -40 C | met |
| read_mismatch: bits read wrong under mismatch | at most 0 | 0 | sf, ss and fs, 10 samples each | met |
| read_snm: cell read SNM | at least 120 mV | 306.5 mV | sf, 125 C | met |
| read_snm_mismatch: sigma/mean of read SNM | at most 0.1667 | 0.0419 | sf, 40 samples | met |
| power: supply power at 50 MHz | at most 0.6 mW | 0.705 mW | tt | **not met**, pending with three attempts |
| model_split: model split against the transistors, 125 C | at most 15 % | 1.84 % | ff | met |
| model_fail_stretch (stretch goal): model read failure per bit | at most 1e-9 | 1.4e-87 | sf, 125 C | met |
| bist_bench: self-checking bench failures | at most 0 | 0 | 25 planted memory faults and a clean memory | met |
| bist_reset: outputs unknown after reset | at most 0 | 0 | RTL and Yosys netlist | met |
| bist_setup_slow, bist_setup_fast: setup slack at 50 MHz, 5% derate | at least 0 ns | 2.084 and 3.282 ns | slow, fast | met |
| bist_hold_slow, bist_hold_fast: hold slack, 5% derate | at least 0 ns | 0.559 and 0.182 ns | slow, fast | met |
| bist_route: detailed-route violations | at most 0 | 0 | | met |
| offset_sigma_drawn: offset sigma of the drawn block | at most 6 mV | 3.68 mV | sf, 20 samples | met |
| write_margin_mismatch (own row): sigma/mean of write margin | at most 0.1667 | 0.0573 | fs, -40 C, 40 samples | met |
| sense_decision (own row): SA decision with 5 mV | at most 0.8 ns | 0.537 ns | ss | met |
| precharge_equal (own row): pairs apart after a 3 ns low phase | at most 1 mV | 0.188 mV | ff, -40 C | met |
| precharge_level (own row): lines below VDD after a 3 ns low phase | at most 50 mV | 0.179 mV | ss, 125 C | met |
| latch_close (own row): CLK pin to input latches closed | at most 0.3 ns | 0.194 ns | ss | met |
| word_line_rules (own row): word-line and pulse faults per cycle | at most 0 | 0 | all five corners | met |
| column_select_rules (own row): column-select faults per cycle | at most 0 | 0 | all five corners | met |
| precharge_lead (own row): precharge off before the word line | at least 0 ns | 0.112 ns | ff | met |
| precharge_lag (own row): precharge on after the word line is down | at least 0 ns | 0.153 ns | ff | met |
| dl_precharge_after_switch (own row): DPCHB on after the switch is off | at least 0 ns | 0.083 ns | ff | met |
| word_line_cut (own row): far word line down before the SA tail falls | at least 0 ns | 0.127 ns | ff, 125 C | met |
| switch_cut (own row): column switch off before the SA tail falls | at least 0 ns | 0.036 ns | ff, 125 C | met |
| half_select_swing (own row): half-selected bitline swing in a read | at most 700 mV | 891.2 mV | ff, -40 C | **not met**, pending with three attempts |
| init_state_* (own rows): .ic nodes that lost their level 100 ps in | at most 0 | 0 | every point of access, split, write, power, control, sense | met |
| offset_systematic (own row): drawn block's offset, mismatch off | -0.5 to 0.5 mV | +0.23 mV | tt (-0.23 mV at sf) | met |

The planted faults were each caught in the same run: a predecoder output tied active by
word_line_rules, an access device typed 5 um wide by read_snm and by the model's cell check
(`make model-check`: its weaker lobe falls to 117.9 mV against the specification's 120 mV and its
failure term rises from 1.4e-87 to 2.2e-16 per bit), the input pair's gate wiring swapped in the
layout by lvs of hacsa_periph, and the self-test's down-address elements run upward by bist_bench.
Each is a patch under tests/faults/ that signoff applies to a copy.

Rows marked "own row" are the project's own, in signoff/hacsa.toml and signoff/hacsa_periph.toml;
the rest are the specification's. Every macro row simulates the extracted netlist of the drawn
periphery. signoff/pending lists what is not met or not built yet, and `make pending` prints it.

## Commands

    make              # the function bench at typical; prints its figures
    make test         # what CI runs: generated files, unit tests, the drawn block in the kit's full
                      # KLayout deck, then signoff run on each configuration in signoff/
    make layout       # build/gds/hacsa_periph.gds from layout/hacsa_periph.py
    make layout-drc   # the kit's full KLayout deck, front-end rules on, on the drawn block
    make layout-png   # doc/hacsa_periph_layout.png
    make crossings    # each block's shortest bench at the corner crossings, outside CI
    make power-split  # supply power split by block at typical, outside CI
    make model-check  # the read-path model's cell figures at sf, 125 C, 1.62 V against their bounds
    make bist         # the self-test controller's Icarus bench and reset test
    make flow         # the self-test controller through the stock OpenROAD flow, with its slacks
    make datasheet    # doc/datasheet_*.png from a whole signoff run (DATASHEET_RUN) and fresh runs

`make test` fails on a verdict of SIGNOFF FAIL or SIGNOFF ERROR and prints signoff/pending. The
lock check that `signoff run` makes compares the limits files with the locked copies of the
specification's rows beside the project. `.ci/run` installs what the checks use and calls
`make test`. `python3 scripts/run_times.py build/signoff/hacsa/spec` gives the minutes and
transient time points of each bench after a run.

The project needs these tools on PATH: `signoff`, the sign-off command that judges every row of
the configurations in signoff/ (its last line is the verdict, and only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with
libngspice, KLayout with its Python module, Magic and Netgen (used by signoff for the drawn block),
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy,
GNU make, git, patch, and the SKY130 kit under `$PDK_ROOT`. `make datasheet` also installs
matplotlib into build/venv.

## Stability and start-up

Hacsa has no linear feedback amplifier and no self-biased block, so there is no loop whose
stability has to be shown and no start-up circuit. The sense amplifier is a clocked regenerative
latch whose nodes and tail are reset to VDD while SAE is low. The cells, the input latches and the
SR latches are bistable: every bench starts them from .ic values, and a check 100 ps into each run
counts any that lost its level (rows init_state_*).

## Layout of the project

| Folder | What is in it |
|---|---|
| circuits/ | one SPICE subcircuit a block; hacsa_macro, hacsa_column, hacsa_row_decoder and hacsa_array_load are typed out by scripts/ and say so |
| layout/ | hacsa_periph.py, the klayout.db script that draws one bit's periphery |
| benches/ | ngspice decks, the offset trim search (offset.py) and the function checker (check_function.py) |
| model/ | the read-path model (read_path.py), its block runs (blocks.py), the sense amplifier's sensitivities and noise (sense_amp.py) and the kit's mismatch law (kit.py) |
| rtl/ | the self-test controller (hacsa_bist.sv) and the macro's Verilog view (hacsa_macro.v) |
| tb/ | the controller's Icarus bench, the faulty-memory wrapper, the reset test and their runner (run.py) |
| flow/ | the stock OpenROAD flow's configuration and constraints for the controller, and run.py |
| scripts/ | generators of the regular netlists and the macro benches, the full-deck DRC, the layout picture, the crossing runs, the power split, the run-time table and the datasheet plots |
| signoff/ | hacsa.toml and hacsa_periph.toml (the project's rows and benches), the two limits files (the specification's rows), pending |
| tests/ | unit tests of the Python that measures; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet.md with its plots, design_notes.md (sizing, figures and every design failure), design_review.rst (review findings and what covers them), the layout picture |

## Run time

Measured in the `.ci/run` of commit f847619 in a clean clone on 2026-12-26, with an empty HOME,
held to two cores with `taskset -c 0,1` (this machine has 8; the project's machines have 2, and
signoff starts as many runs at once as it is given cores), with `/usr/bin/time -v` around the
whole run and `scripts/run_times.py` over signoff's output folders. Nothing else ran on those two
cores.

| Bench | Runs | Minutes, run folders | Transient time points | Most in one run |
|---|---|---|---|---|
| access | 51 | 71.5 | 60,929 | 1,375 |
| function | 5 | 45.6 | 38,376 | 8,582 |
| offset (200 in hacsa.toml, 42 in hacsa_periph.toml) | 242 | 17.1 | | |
| model (one a corner, each with its block runs, sense searches and access deck) | 5 | 13.7 | | |
| control | 5 | 3.4 | 2,848 | 642 |
| bist_flow (the stock OpenROAD flow) | 1 | 2.3 | | |
| power | 1 | 1.9 | 1,647 | 1,647 |
| snm | 90 | 1.7 | | |
| write_margin | 80 | 0.9 | | |
| sense, bist, bist_reset | 3 | 0.2 | | |
| planted faults (control 5, snm 10, bist 1, builds and the model's cell check) | 20 | 10.6 | 2,852 | 644 |

| Whole `.ci/run` | |
|---|---|
| wall time | 83 min 30 s |
| user + system CPU | 160 min 35 s + 2 min 30 s = 163 CPU-minutes (budget 180) |
| largest process | 2,345,868 kB resident (one whole-macro ngspice run) |

A run folder's minutes run from its command file to the last write of its log, so they count a
run's waits as well. The access and function benches are three quarters of the budget, and the
model, the self-test controller and its flow added 16 minutes to the 153 CPU-minutes of the CI of
0107bbc. The earlier CI of 5a608ab took 556 CPU-minutes, on all 8 cores. Three changes brought it
down without dropping a row, corner, sample or check: ngspice's KLU solver in place of its
default Sparse 1.3, device bypass in the macro decks, and a 25 ps largest step in the offset
trials. The design notes (Run time) compare each change's figures and CPU.

