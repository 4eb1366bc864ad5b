# Hacsa datasheet

Hacsa is a synchronous 128-word by 8-bit single-port SRAM macro on SKY130 for 1.62 to 1.98 V and -40 to 125 C. Every access takes one clock cycle. The rising edge of CLK starts a read or a write, a read returns its word on Q within the high phase, and Q holds that word until the next read completes. The array is 32 rows by 32 columns of 6T cells, four columns to a bit. The read is strobed by a fixed inverter delay chain, and the margin this costs is won back by a StrongARM sense amplifier whose 16.8/0.4 um input pair is drawn common-centroid for an untrimmed offset sigma of about 3 mV. A replica column ends the read's word line early where the cells are strong.

A March C- self-test controller (rtl/hacsa_bist.sv) sits beside the macro and closes timing at 50 MHz on sky130_fd_sc_hd.

The timing, electrical, power and failure tables and the plots below are still those of the earlier circuit, from the whole `.ci/run` of commit f847619 in a clean clone ("CI of f847619"), held to two cores: a periphery 94.64 um tall, no replica column, no equalisers in the sense amplifier, and inputs settled 0.65 to 0.72 ns ahead of the clock. The circuit of commit 152cf20 has not had a complete CI yet. Its figures, from the part of its CI that ran and from named `signoff sim` runs, are in the README (Results): read access 1.936 ns at ss, -40 C and 1.253 ns at tt, half-selected bitlines 669.2 mV at ff, -40 C, offset sigma 2.86 to 2.93 mV over 40 samples, 0.693 mW at tt (16.51 pJ a read and 11.24 pJ a write), and three wrong bits at ss, -40 C when all five row-address bits settle only 0.50 ns before the clock.

## Pins

| Pin | Dir | Function |
|---|---|---|
| CLK | in | Rising edge starts an access. High phase at least 5 ns, low phase at least 3 ns. |
| CE | in | Access enable, sampled at the rising edge. Low: no word line, no strobe, no write, Q holds. |
| WE | in | 1 = write, 0 = read, sampled at the rising edge. |
| A[6:0] | in | Word address, sampled at the rising edge. A[1:0] pick the column, A[6:2] the row. |
| D[7:0] | in | Write data, sampled at the rising edge. |
| Q[7:0] | out | Read data, held through write and idle cycles. Undefined until the first read after power-up. |
| VDD, VSS | supply | 1.8 V nominal, one domain. |

## Timing

```
          setup  hold
          |<->|<->|
CLK  _____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____________/~~~~~~
CE,WE,A,D XXXX=====XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX======
              |<-------- access -------->|
Q    old word =========================XXX new word ==========
          |<--------- high >= 5 ns ------->|<- low >= 3 ns ->|
```

| Parameter | Min | Max | Unit | Worst figure and where | Run |
|---|---|---|---|---|---|
| Setup of CE, WE, A, D to CLK rising | 0.5 | | ns | every bench applies inputs settled 0.5 ns ahead of the edge | CI of f847619 |
| Hold of CE, WE, A, D after CLK rising | 0.5 | | ns | CLK pin to latches closed 0.194 ns, ss | CI of f847619 |
| Read access, CLK rising to Q at 50%, every corner | | 4.5 | ns | 2.074 ns, ss, -40 C, 1.62 V | CI of f847619 |
| Read access, typical | | 2.5 | ns | 1.355 ns, tt, 25 C, 1.8 V | CI of f847619 |
| Write, CLK rising to the cell flipping | | 3 | ns | 0.863 ns, ss, -40 C | CI of f847619 |
| CLK high phase | 5 | | ns | the function bench runs at 5 ns high, 3 ns low | CI of f847619 |
| CLK low phase | 3 | | ns | | |
| Cycle | 8 | | ns | | |

Q is loaded in every bench with a sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF of wire, and every input comes through a sky130_fd_sc_hd__buf_2 (CLK through a clkbuf_4) with 100 ps source edges.

![Read of the far bit's far-row cell](datasheet_read.png)

The plot shows one read at tt, 25 C. The far word line is cut one strobe stage ahead of SAE, so the bitline (BLB) stops falling, and the column switch shares its charge onto the data line (DLB) before it opens and the sense amplifier fires.

![Read access against temperature and split against supply](datasheet_access_split.png)

## Electrical characteristics

Rows of the specification (the locked rows) come first, then the project's own rows. Cells are simulated from their schematic, the periphery from its extracted layout, everything at transistor level in ngspice.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_tt: bits read wrong, typical | at most 0 | 0 | tt | CI of f847619 | met |
| function: bits read wrong, every corner | at most 0 | 0 | all five corners | CI of f847619 | met |
| offset_sigma: sense-amplifier offset sigma, untrimmed | at most 6 mV | 3.96 mV | tt, 40 samples | CI of f847619 | met |
| offset_sigma_stretch (stretch) | at most 4 mV | 3.96 mV | tt, 40 samples | CI of f847619 | met |
| split: data-line split at the strobe, 125 C | at least 60 mV | 134.2 mV | fs, 1.62 V | CI of f847619 | met |
| access: read access, every corner | at most 4.5 ns | 2.074 ns | ss, -40 C | CI of f847619 | met |
| access_tt: read access, typical | at most 2.5 ns | 1.355 ns | tt | CI of f847619 | met |
| write: clock edge to the cell flipping | at most 3 ns | 0.863 ns | ss, -40 C | CI of f847619 | met |
| read_mismatch: bits read wrong under mismatch | at most 0 | 0 | sf, ss, fs, 10 samples each | CI of f847619 | met |
| read_snm: cell read SNM | at least 120 mV | 306.5 mV | sf, 125 C | CI of f847619 | met |
| read_snm_mismatch: sigma/mean of read SNM | at most 0.1667 | 0.0419 | sf, 40 samples | CI of f847619 | met |
| power: supply power, 50 MHz, reads and writes alternating | at most 0.6 mW | 0.705 mW | tt | CI of f847619 | **not met** |
| model_split: model split against the transistors, 125 C | at most 15 % | 1.84 % | ff | CI of f847619 | met |
| model_fail_stretch: model read failure per bit (stretch) | at most 1e-9 | 1.4e-87 | sf, 125 C | CI of f847619 | met |
| bist_bench: self-checking bench failures | at most 0 | 0 | | CI of f847619 | met |
| bist_reset: outputs unknown after reset | at most 0 | 0 | RTL and Yosys netlist | CI of f847619 | met |
| bist_setup_slow, bist_setup_fast: setup slack at 50 MHz, 5% derate | at least 0 ns | 2.084 ns | slow corner | CI of f847619 | met |
| bist_hold_slow, bist_hold_fast: hold slack, 5% derate | at least 0 ns | 0.182 ns | fast corner | CI of f847619 | met |
| bist_route: detailed-route violations | at most 0 | 0 | | CI of f847619 | met |
| offset_sigma_drawn: offset sigma of the drawn block | at most 6 mV | 3.68 mV | sf, 20 samples | CI of f847619 | met |
| write_margin_mismatch (own): sigma/mean of write margin | at most 0.1667 | 0.0573 | fs, -40 C, 40 samples | CI of f847619 | met |
| sense_decision (own): decision with 5 mV of input | at most 0.8 ns | 0.537 ns | ss | CI of f847619 | met |
| precharge_equal (own): pairs apart after a 3 ns low phase | at most 1 mV | 0.188 mV | ff, -40 C | CI of f847619 | met |
| precharge_level (own): lines below VDD after a 3 ns low phase | at most 50 mV | 0.179 mV | ss, 125 C | CI of f847619 | met |
| latch_close (own): CLK pin to the input latches closed | at most 0.3 ns | 0.194 ns | ss | CI of f847619 | met |
| word_line_rules, column_select_rules (own): pulse faults per cycle | at most 0 | 0 | all five corners | CI of f847619 | met |
| precharge_lead, precharge_lag (own): precharge around the word line | at least 0 ns | 0.112 ns | ff | CI of f847619 | met |
| dl_precharge_after_switch (own): DPCHB on after the switch is off | at least 0 ns | 0.083 ns | ff | CI of f847619 | met |
| word_line_cut (own): far word line down before the tail falls | at least 0 ns | 0.127 ns | ff, 125 C | CI of f847619 | met |
| switch_cut (own): column switch off before the tail falls | at least 0 ns | 0.036 ns | ff, 125 C | CI of f847619 | met |
| half_select_swing (own): half-selected bitline swing in a read | at most 700 mV | 891.2 mV | ff, -40 C | CI of f847619 | **not met** |
| init_state_* (own): .ic nodes that lost their level | at most 0 | 0 | every point of every bench | CI of f847619 | met |
| offset_systematic (own): drawn block's offset, mismatch off | -0.5 to 0.5 mV | +0.23 mV | tt (-0.23 mV at sf) | CI of f847619 | met |

![Offset of the drawn sense amplifier](datasheet_offset.png)

## Power

At tt, 25 C, 1.8 V and 50 MHz with reads and writes alternating, the macro draws 0.705 mW (CI of f847619), against the specification's 0.6 mW. The eight peripheries take 357 uW of it and the sense-amplifier enable line 30 uW (power split at 488df8f, the same circuits). With no wire at all in the peripheries the macro would still draw 0.574 mW, so the row stands as not met, with its three attempts in the design notes (Power).

## Read failure probability

The read-path model (model/read_path.py) predicts the split at the strobe from block runs of the cell, the column, the switch and the control path, and sets it against the sense amplifier's offset and noise and the cell's read stability. Its split agrees with the transistor-level access run at every corner within 1.9%. The noise is an estimate from .noise at the decision bias, because ngspice has no periodic noise analysis.

| Corner, 125 C | Supply | Model split | Transistor split | Error | Offset sigma (model) | Noise (estimate) | Read failure per bit |
|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 177.3 mV | 175.3 mV | +1.10 % | 3.72 mV | 0.23 mV | 2.6e-126 |
| ss | 1.62 V | 138.5 mV | 140.5 mV | -1.42 % | 3.60 mV | 0.21 mV | 4.9e-94 |
| ff | 1.98 V | 220.9 mV | 216.9 mV | +1.84 % | 3.85 mV | 0.24 mV | 3.0e-119 |
| sf | 1.62 V | 164.1 mV | 162.1 mV | +1.23 % | 3.65 mV | 0.21 mV | 1.4e-87 |
| fs | 1.62 V | 135.0 mV | 134.2 mV | +0.59 % | 3.57 mV | 0.21 mV | 4.1e-89 |

All from the CI of f847619. At tt, ff and sf the failure is set by the cell's read stability (19.8 sigma on the weaker lobe at sf), at ss and fs by the sense amplifier (20.0 sigma at fs). The plot below sweeps the model's strobe delay at fs, the corner with the least split. With the strobe 0.12 ns earlier than built, the model still gives about 1e-23 per bit.

![Read failure against strobe delay](datasheet_failure.png)

## Layout

One bit's periphery (four bitline precharges, the data-line precharge, the 4:1 column switch, the write driver and the sense amplifier with its SR latch and Q driver) is drawn by layout/hacsa_periph.py at four cell pitches wide. It is 10.12 by 59.92 um (94.64 um in the earlier drawing), clean in the kit's DRC and in LVS (signoff run of hacsa_periph at 66d7387), and simulated from its extraction in every bench. The picture below is the current drawing. The array, decoders and control are simulated from their schematics with estimated wire loads. They are not drawn yet.

![Drawn periphery of one bit](hacsa_periph_layout.png)

## Not yet done

- Supply power is 0.693 mW against the specification's 0.6 mW (sim power at 6aeb461).
- The function bench reads three bits wrong at ss, -40 C when all five row-address bits settle 0.50 ns before the clock, so the 0.5 ns setup is not met there.
- The tables and plots of this datasheet have not been brought to the current circuit.
- The array, decoders and control are not drawn. A 16 by 16 extracted array and a replica-bitline strobe are later work.
- The self-test controller's flow is judged on its own extraction at nominal RC, and its GDS has not been through DRC or LVS.
