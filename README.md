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

The circuit of commit fc24153 has the compact periphery (10.12 by 59.92 um), the replica column
that ends the read's word line, the amplifier's equalisers and its 16.8/0.4 um core, the faster
address latches and 3-8 predecoder, the write data gated by WEN and the 4/0.3 um read NAND pfet.
The table comes from its `.ci/run` in a clean clone with an empty HOME, held to two cores with
`taskset -c 0,1` ("CI of fc24153"). Every macro figure simulates the extracted netlist of the
drawn periphery.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, function: bits read wrong and rule breaks, checkerboard and inverse | at most 0 | 0 | all five corners | met |
| offset_sigma, offset_sigma_stretch: SA offset sigma, 40 samples | at most 6 mV (stretch 4 mV) | 3.13 mV | ss (tt 2.91, ff 2.86, sf 2.93, fs 2.93 mV) | met |
| split: split at the strobe, 125 C | at least 60 mV | 116.9 mV | ff, 1.62 V (fs 154.3, sf 142.3, ss 173.1, tt 156.5 mV at 1.62 V) | met |
| access: read access, every corner | at most 4.5 ns | 2.005 ns | ss, -40 C | met |
| access_tt: read access, typical | at most 2.5 ns | 1.309 ns | tt | met |
| write: clock edge to the cell flipping | at most 3 ns | 0.991 ns | ss, -40 C | met |
| read_mismatch: bits read wrong under mismatch | at most 0 | 0 | sf, ss and fs, 10 samples each | met |
| read_snm: cell read SNM | at least 120 mV | 306.5 mV | sf, 125 C | met |
| read_snm_mismatch: sigma/mean of read SNM, 40 samples | at most 0.1667 | 0.0419 | sf | met |
| power: supply power at 50 MHz | at most 0.6 mW | 0.718 mW (16.77 pJ a read, 12.00 pJ a write) | tt | **not met**, pending |
| model_split: model split against the transistors, 125 C | at most 15 % | 13.4 % | sf (ff 12.6, tt 8.1, fs 5.1, ss 1.7 %) | met |
| model_fail_stretch: model read failure per bit | at most 1e-9 | 1.4e-87 | sf | met |
| bist_bench, bist_reset, bist_setup_*, bist_hold_*, bist_route: self-test controller | | 0 failures, setup slack 2.084 ns, hold slack 0.182 ns, 0 violations | | met |
| offset_sigma_drawn: offset sigma of the drawn block, 20 samples (hacsa_periph) | at most 6 mV | 3.32 mV | sf | met |
| offset_systematic (own): drawn block's offset, mismatch off (hacsa_periph) | -0.5 to 0.5 mV | -0.39 mV | sf (-0.23 mV at tt) | met |
| write_margin_mismatch (own): sigma/mean of the write margin, 40 samples | at most 0.1667 | 0.0581 | fs, -40 C | met |
| sense_decision (own): SA decision with 5 mV | at most 0.8 ns | 0.766 ns | ss | met |
| precharge_equal, precharge_level (own): lines after a 3 ns low phase | at most 1 mV, 50 mV | 0.048 mV, 0.85 mV | tt, -40 C; ss, -40 C | met |
| latch_close (own): CLK pin to the input latches closed | at most 0.3 ns | 0.245 ns | ss | met |
| word_line_rules, column_select_rules (own): pulse faults a cycle | at most 0 | 0 | all five corners | met |
| precharge_lead, precharge_lag, dl_precharge_after_switch (own) | at least 0 ns | 0.108, 0.175, 0.128 ns | ff | met |
| word_line_cut, switch_cut (own): word line and switch off before the tail falls | at least 0 ns | 0.197, 0.023 ns | ff, 125 C | met |
| half_select_swing (own): half-selected swing in a read | at most 700 mV | 666.6 mV | ff, -40 C, 1.98 V | met |
| split_mismatch (own): sigma/mean of the split, 10 samples | at most 0.1667 | 0.0795 | ss (sf 0.068, fs 0.062) | met |
| overshoot (own): bitlines, data lines and SA nodes above VDD | -100 to 100 mV | 96.7 mV | ff, 125 C, 1.98 V | met |
| dl_precharge_after_strobe (own): DPCHB on after SAE is down | at least 0 ns | 0.012 ns | ff, 125 C, 1.98 V | met |
| input_setup_tested, input_hold_tested (own): setup and hold given at the pins | at most 0.5 ns | 0.481, 0.491 ns | ss, -40 C; sf, -40 C | met |
| input_setup_tested_function, input_hold_tested_function (own) | at most 0.5 ns | 0.483, 0.487 ns | ss | met |
| init_state_* (own): .ic nodes that lost their level | at most 0 | 0 | every point of every bench | met |

The planted faults were all caught: the swapped amplifier gates by LVS, the upward March element
by the self-test bench, the cell-ratio slip by read_snm and by the model's cell check, and the
predecoder line held active by word_line_rules. The verdicts were SIGNOFF OPEN for hacsa
(power is the one row open) and SIGNOFF PASS for hacsa_periph. signoff/pending lists
what is open, and `make pending` prints it.

The access at tt splits into stages as below (the slowest read of the access run, bit 7, in the
CI of fc24153; from the decision to Q the six reads of the run alternate between about 0.26 and
0.30 ns at tt, 0.39 and 0.45 ns at ss):

| Stage | tt, 25 C, 1.8 V | ss, -40 C, 1.62 V |
|---|---|---|
| CLK pin to the far word line at 50% | 0.353 ns | 0.521 ns |
| word line to SAE at 50% | 0.465 ns | 0.764 ns |
| SAE to the amplifier's decision | 0.187 ns | 0.270 ns |
| decision to Q at 50% | 0.305 ns | 0.451 ns |
| read access | 1.309 ns | 2.005 ns |

The targets of 1.0 ns for the access at tt and of 0.25 ns from the decision to Q at tt are not
reached; the window ahead of the strobe (0.47 ns at tt) is set by the split that the slow corners
need.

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
| scripts/ | generators of the regular netlists and the macro benches, the full-deck DRC, the layout picture, the crossing runs, the power split, the read window's mismatch weights, the run-time table and the datasheet plots |
| signoff/ | hacsa.toml and hacsa_periph.toml (the project's rows and benches), the two limits files (the specification's rows), pending |
| tests/ | unit tests of the Python that measures; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet.md with its plots, design_notes.md (sizing, figures and every design failure), design_review.rst (review findings and what covers them), the layout picture |

## Run time

Measured in the `.ci/run` of commit fc24153 in a clean clone on 2026-12-26, with an empty HOME,
held to two cores with `taskset -c 0,1` (this machine has 8; the project's machines have 2, and
signoff starts as many runs at once as it is given cores), with `/usr/bin/time -v` around the
whole run and `scripts/run_times.py` over signoff's output folders. Nothing else ran on those two
cores.

| Bench | Runs | Minutes, run folders | Transient time points | Most in one run |
|---|---|---|---|---|
| access | 51 | 83.3 | 65,836 | 1,450 |
| function | 5 | 50.1 | 39,737 | 8,760 |
| model | 5 | 12.6 |  |  |
| offset | 200 | 9.6 |  |  |
| write_margin | 80 | 4.7 |  |  |
| control | 5 | 4.1 | 2,920 | 647 |
| power | 1 | 1.9 | 1,724 | 1,724 |
| snm | 90 | 1.5 |  |  |
| bist_flow | 1 | 1.4 |  |  |
| sense | 1 | 0.1 |  |  |
| bist | 1 | 0.0 |  |  |
| bist_reset | 1 | 0.0 |  |  |
| planted faults | 20 | 11.6 | | |
| hacsa_periph configuration (offset, faults) | 43 | 2.3 | | |

| Whole `.ci/run` | |
|---|---|
| wall time | 1:30:23 (h:mm:ss) |
| user + system CPU | 172.5 + 3.9 = 176.4 CPU-minutes (budget 180) |
| largest process | 2,568,168 kB resident (one whole-macro ngspice run) |
| verdicts | SIGNOFF OPEN for hacsa, SIGNOFF PASS for hacsa_periph |

The `.ci/run` of the same circuit at d6992e5, in ngspice's hsa mode (the mode that signoff sets)
and with the offset bench's 40 samples at ss stopping early, took 180.9 CPU-minutes (10,621 s user
and 230 s system, 91 minutes of wall time), over the budget: its access runs took 87.1 minutes for
65,836 time points and its function runs 53.4 minutes for 39,737, against 71.5 and 45.6 minutes for
60,929 and 38,376 points in the CI of f847619, which ran in the hs mode. The configuration and the
model's block runs are back in the hs mode, which reads the kit's binned models faster (design
notes, failure 30). Ngspice's own mode, which the configuration used for a while, took about four
minutes of CPU to read the macro against 12 s (design notes, failure 57).

A run folder's minutes run from its command file to the last write of its log, so they count a
run's waits as well. The access and function benches are three quarters of the budget. The earlier
CI of 5a608ab took 556 CPU-minutes, on all 8 cores. Three changes brought it down without dropping
a row, corner, sample or check: ngspice's KLU solver in place of its default Sparse 1.3, device
bypass in the macro decks, and a 25 ps largest step in the offset trials. The design notes (Run
time) compare each change's figures and CPU.
