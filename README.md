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

The circuit of commit 152cf20 has the compact periphery (10.12 by 59.92 um), the replica column
that ends the read's word line, the amplifier's equalisers and its 16.8/0.4 um core, and the
leaner control block. Its `.ci/run` was started in a clean clone on 2026-12-26, held to four
cores with `taskset -c 0-3`, and was stopped at the end of the working session after 72 minutes
of wall time, with its function and offset benches done and 41 of the access bench's 51 runs
finished (five of them stopped at their first step, design failure 56). The figures below come from
that run where it got to, and otherwise from the `signoff sim` run named in the row ("sim BENCH
at COMMIT", one bench at the corner and point given). No complete CI of this circuit exists yet,
so no verdict is claimed for it. The last complete CI, of the earlier circuit (commit f847619),
ended in SIGNOFF OPEN for hacsa and SIGNOFF PASS for hacsa_periph. Every macro figure simulates
the extracted netlist of the drawn periphery.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_tt: bits read wrong, typical | at most 0 | 0 | tt | CI of 152cf20 | met |
| function: bits read wrong, every corner | at most 0 | 3 | ss, -40 C: row 16 read after row 15 with the address settled 0.50 ns ahead raised no word line | CI of 152cf20 | **not met**, pending |
| offset_sigma, offset_sigma_stretch: SA offset sigma, 40 samples | at most 6 mV (stretch 4 mV) | 2.93 mV | sf (tt 2.91, ff 2.86, fs 2.93; ss not reached) | CI of 152cf20 | met at the four corners run |
| split: split at the strobe, 125 C | at least 60 mV | 123.4 mV | ff, 1.62 V (fs 125.1, sf 143.2, ss 132.8, tt 137.2 mV at 1.62 V) | CI of 152cf20, 125 C points | met where run |
| access: read access, every corner | at most 4.5 ns | 1.936 ns | ss, -40 C | CI of 152cf20 | no figure at tt, 125 C (the run did not start), pending |
| access_tt: read access, typical | at most 2.5 ns | 1.253 ns | tt | sim access at 152cf20 | met |
| write: clock edge to the cell flipping | at most 3 ns | 0.855 ns | ss, 125 C (0.844 ns at ss, -40 C) | CI of 152cf20 | no figure at tt, 125 C (the run did not start), pending |
| read_mismatch: bits read wrong under mismatch | at most 0 | 0 | sf samples that started (4 of 10 did not); ss and fs, 10 samples each, before the equalisers (sim access at 4d65619) | CI of 152cf20 | no figure for 4 sf samples, pending |
| power: supply power at 50 MHz | at most 0.6 mW | 0.693 mW (16.51 pJ a read, 11.24 pJ a write) | tt | sim power at 6aeb461 | **not met**, pending |
| half_select_swing (own): half-selected swing in a read | at most 700 mV | 669.2 mV | ff, -40 C, 1.98 V (707.5 mV before the equalisers and in the HSPICE-compatible mode, sim access at b3c4d37) | CI of 152cf20 | no figure at tt, 125 C (the run did not start), pending |
| overshoot (own): highest level above VDD of bitlines, data lines and SA nodes | -100 to 100 mV | 93.9 mV | ff, 125 C, 1.98 V | CI of 152cf20 | no figure at tt, 125 C (the run did not start), pending |
| dl_precharge_after_strobe (own): DPCHB on after SAE is down | at least 0 ns | -0.0017 ns | ff, 125 C, 1.98 V | CI of 152cf20 | **not met**, pending |
| input_setup_tested, input_hold_tested (own): setup and hold the access bench gives at the pins | at most 0.5 ns | 0.5073 and 0.4814 ns | ss, -40 C; ff, -40 C | CI of 152cf20 | setup **not met**, pending |
| input_setup_tested_function, input_hold_tested_function (own) | at most 0.5 ns | 0.5026 and 0.4793 ns | ss; ff | CI of 152cf20 | setup **not met**, pending |
| sense_decision (own): SA decision with 5 mV | at most 0.8 ns | 0.766 ns | ss | sim sense at 6aeb461, SAE loaded by the other seven amplifiers as extracted | met |
| offset_systematic (own): drawn block's offset, mismatch off | -0.5 to 0.5 mV | -0.39 mV | sf (-0.23 mV at tt) | sim offset of hacsa_periph at 37dc18f | met |
| offset_sigma_drawn: offset sigma of the drawn block, 20 samples | at most 6 mV | 3.51 mV | tt and sf | signoff run of hacsa_periph at 66d7387 | met |

The control bench's rows were met at all five corners (sim control at 7c1ac68: latch closed 0.206 ns
after the pin at ss, precharge lead 0.108 ns and lag 0.179 ns at ff, DPCHB 0.131 ns after the switch
at ff, no word-line or select fault), the read SNM was 306.5 mV or more at every point (sim snm at
7c1ac68), the power bench started and gave 0.693 mW in ngspice's own mode (sim power at 7c1ac68), and
the planted cell-ratio slip still fails the model's cell check (a 117.9 mV lobe). The other rows
(write margin and SNM under mismatch, the self-test controller and its flow, the other planted
faults) were not reached and have no figure on this circuit here. Their figures on the
earlier circuit are in the CI of f847619. signoff/pending lists every row that is not met, and
`make pending` prints it.

## Commands

    make              # the function bench at typical; prints its figures
    make test         # what CI runs: generated files, unit tests, the drawn block in the kit's full
                      # KLayout deck, then signoff run on each configuration in signoff/
    make layout       # build/gds/hacsa_periph.gds from layout/hacsa_periph.py
    make layout-drc   # the kit's full KLayout deck, front-end rules on, on the drawn block
    make layout-png   # doc/hacsa_periph_layout.png
    make crossings    # each block's shortest bench at the corner crossings, outside CI
    make power-split  # supply power split by block at typical, outside CI
    make window-sensitivity  # mismatch weights of the read window's devices at ss, -40 C, outside CI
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
counts any that lost its level (rows init_state_*). The macro benches hold ngspice's first steps
to 0.1 fs with two breakpoints 1 fs apart, because the kit's pfets start with internal body nodes
at 0 V under `uic` (design notes, failure 57).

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

The run time of the current circuit has not been measured. Its `.ci/run` (commit 152cf20, four
cores) was stopped after 72 minutes of wall time with its function and offset benches done and 41
of the 51 access runs finished, and its CPU time was not recorded. The access deck now integrates
with Gear, which took the access run at tt from 1,275 to 1,792 time points (design notes, failure
54), so the figures below, from the earlier circuit, no longer stand for it, and the 180
CPU-minute budget is very likely exceeded. signoff/pending carries the budget as ci_run_time.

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

