# Hacsa datasheet

Hacsa is a synchronous 128-word by 8-bit single-port SRAM macro on SKY130 for 1.62 to 1.98 V and -40 to 125 C. Every access takes one clock cycle. The rising edge of CLK starts a read or a write, a read returns its word on Q within the high phase, and Q holds that word until the next read completes. The array is 32 rows by 32 columns of 6T cells, four columns to a bit. The read is strobed by a fixed inverter delay chain, and the margin this costs is won back by a StrongARM sense amplifier whose 16.8/0.4 um input pair is drawn common-centroid for an untrimmed offset sigma of about 3 mV. A replica column ends the read's word line early where the cells are strong.

A March C- self-test controller (rtl/hacsa_bist.sv) sits beside the macro and closes timing at 50 MHz on sky130_fd_sc_hd.

The tables and plots below come from the whole `.ci/run` of commit d6992e5 in a clean clone, held to two cores ("CI of d6992e5"), whose circuit is the one of this release; the offset sigma at ss, which that run did not measure (its offset bench stopped too early there), comes from the CI of fc24153, which differs from it only in the offset bench's window and ngspice's compatibility mode. The read waveform and the failure plot come from fresh runs on the same circuit (signoff sim at fc24153), and the other plots from the CI of fc24153.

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
| Setup of CE, WE, A, D to CLK rising | 0.5 | | ns | every read of the access bench and every other cycle of the function bench settle their inputs at most 0.5 ns ahead at the pins (0.481 ns at ss, -40 C, the latest) | CI of d6992e5 |
| Hold of CE, WE, A, D after CLK rising | 0.5 | | ns | CLK pin to latches closed 0.245 ns, ss; the benches move inputs at most 0.491 ns after the edge | CI of d6992e5 |
| Read access, CLK rising to Q at 50%, every corner | | 4.5 | ns | 2.005 ns, ss, -40 C, 1.62 V | CI of d6992e5 |
| Read access, typical | | 2.5 | ns | 1.309 ns, tt, 25 C, 1.8 V | CI of d6992e5 |
| Write, CLK rising to the cell flipping | | 3 | ns | 0.991 ns, ss, -40 C | CI of d6992e5 |
| CLK high phase | 5 | | ns | the function bench runs at 5 ns high, 3 ns low | CI of d6992e5 |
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
| function_tt: bits read wrong, typical | at most 0 | 0 | tt | CI of d6992e5 | met |
| function: bits read wrong, every corner | at most 0 | 0 | all five corners | CI of d6992e5 | met |
| offset_sigma: sense-amplifier offset sigma, untrimmed | at most 6 mV | 3.13 mV | ss, 40 samples | CI of fc24153 | met |
| offset_sigma_stretch (stretch) | at most 4 mV | 3.13 mV | ss, 40 samples | CI of fc24153 | met |
| split: data-line split at the strobe, 125 C | at least 60 mV | 116.9 mV | ff, 1.62 V | CI of d6992e5 | met |
| access: read access, every corner | at most 4.5 ns | 2.005 ns | ss, -40 C | CI of d6992e5 | met |
| access_tt: read access, typical | at most 2.5 ns | 1.309 ns | tt | CI of d6992e5 | met |
| write: clock edge to the cell flipping | at most 3 ns | 0.991 ns | ss, -40 C | CI of d6992e5 | met |
| read_mismatch: bits read wrong under mismatch | at most 0 | 0 | sf, ss, fs, 10 samples each | CI of d6992e5 | met |
| read_snm: cell read SNM | at least 120 mV | 306.5 mV | sf, 125 C | CI of d6992e5 | met |
| read_snm_mismatch: sigma/mean of read SNM | at most 0.1667 | 0.0419 | sf, 40 samples | CI of d6992e5 | met |
| power: supply power, 50 MHz, reads and writes alternating | at most 0.6 mW | 0.718 mW | tt | CI of d6992e5 | **not met** |
| model_split: model split against the transistors, 125 C | at most 15 % | 13.4 % | sf | CI of d6992e5 | met |
| model_fail_stretch: model read failure per bit (stretch) | at most 1e-9 | 1.4e-87 | sf, 125 C | CI of d6992e5 | met |
| bist_bench: self-checking bench failures | at most 0 | 0 | | CI of d6992e5 | met |
| bist_reset: outputs unknown after reset | at most 0 | 0 | RTL and Yosys netlist | CI of d6992e5 | met |
| bist_setup_slow, bist_setup_fast: setup slack at 50 MHz, 5% derate | at least 0 ns | 2.084 ns | slow corner | CI of d6992e5 | met |
| bist_hold_slow, bist_hold_fast: hold slack, 5% derate | at least 0 ns | 0.182 ns | fast corner | CI of d6992e5 | met |
| bist_route: detailed-route violations | at most 0 | 0 | | CI of d6992e5 | met |
| offset_sigma_drawn: offset sigma of the drawn block | at most 6 mV | 3.32 mV | sf, 20 samples | CI of d6992e5 | met |
| write_margin_mismatch (own): sigma/mean of write margin | at most 0.1667 | 0.0581 | fs, -40 C, 40 samples | CI of d6992e5 | met |
| sense_decision (own): decision with 5 mV of input | at most 0.8 ns | 0.766 ns | ss | CI of d6992e5 | met |
| precharge_equal (own): pairs apart after a 3 ns low phase | at most 1 mV | 0.048 mV | tt, -40 C | CI of d6992e5 | met |
| precharge_level (own): lines below VDD after a 3 ns low phase | at most 50 mV | 0.85 mV | ss, -40 C | CI of d6992e5 | met |
| latch_close (own): CLK pin to the input latches closed | at most 0.3 ns | 0.245 ns | ss | CI of d6992e5 | met |
| word_line_rules, column_select_rules (own): pulse faults per cycle | at most 0 | 0 | all five corners | CI of d6992e5 | met |
| precharge_lead, precharge_lag (own): precharge around the word line | at least 0 ns | 0.108 ns | ff | CI of d6992e5 | met |
| dl_precharge_after_switch (own): DPCHB on after the switch is off | at least 0 ns | 0.128 ns | ff | CI of d6992e5 | met |
| word_line_cut (own): far word line down before the tail falls | at least 0 ns | 0.197 ns | ff, 125 C | CI of d6992e5 | met |
| switch_cut (own): column switch off before the tail falls | at least 0 ns | 0.023 ns | ff, 125 C | CI of d6992e5 | met |
| half_select_swing (own): half-selected bitline swing in a read | at most 700 mV | 666.6 mV | ff, -40 C | CI of d6992e5 | met |
| split_mismatch (own): sigma/mean of the split, 10 samples | at most 0.1667 | 0.0795 | ss | CI of d6992e5 | met |
| overshoot (own): lines and SA nodes above VDD | -100 to 100 mV | 96.7 mV | ff, 125 C, 1.98 V | CI of d6992e5 | met |
| dl_precharge_after_strobe (own): DPCHB on after SAE is down | at least 0 ns | 0.012 ns | ff, 125 C, 1.98 V | CI of d6992e5 | met |
| input_setup_tested, input_hold_tested (own): setup and hold given at the pins | at most 0.5 ns | 0.481, 0.491 ns | ss, -40 C; sf, -40 C | CI of d6992e5 | met |
| init_state_* (own): .ic nodes that lost their level | at most 0 | 0 | every point of every bench | CI of d6992e5 | met |
| offset_systematic (own): drawn block's offset, mismatch off | -0.5 to 0.5 mV | -0.39 mV | sf (-0.23 mV at tt) | CI of d6992e5 | met |

![Offset of the drawn sense amplifier](datasheet_offset.png)

## Power

At tt, 25 C, 1.8 V and 50 MHz with reads and writes alternating, the macro draws 0.718 mW (CI of d6992e5), 16.77 pJ a read and 12.00 pJ a write, against the specification's 0.6 mW. The eight peripheries take 354 uW of it, SAE 31 uW, the write data gates 14 uW and the control with its decoders, clocks, replicas and latches 316 uW (`make power-split` on the circuit of ed153a7, 0.716 mW). The row stands as not met, with its attempts and the share of the drawn wire in the design notes (Power).

## Read failure probability

The read-path model (model/read_path.py) predicts the split at the strobe from block runs of the cell, the column, the switch and the control path, and sets it against the sense amplifier's offset and noise and the cell's read stability. Its split is compared with the transistor-level access run at each corner in the table below. The noise is an estimate from .noise at the decision bias, because ngspice has no periodic noise analysis.

| Corner, 125 C | Supply | Model split | Transistor split | Error | Offset sigma (model) | Noise (estimate) | Read failure per bit |
|---|---|---|---|---|---|---|---|
| tt | 1.80 V | 185.0 mV | 171.1 mV | +8.11 % | 3.22 mV | 0.21 mV | 2.6e-126 |
| ss | 1.62 V | 176.2 mV | 173.1 mV | +1.74 % | 3.08 mV | 0.20 mV | 8.6e-112 |
| ff | 1.98 V | 173.4 mV | 154.0 mV | +12.62 % | 3.46 mV | 0.23 mV | 3.0e-119 |
| sf | 1.62 V | 161.4 mV | 142.3 mV | +13.40 % | 3.14 mV | 0.20 mV | 1.4e-87 |
| fs | 1.62 V | 162.3 mV | 154.3 mV | +5.14 % | 3.07 mV | 0.20 mV | 5.2e-103 |

All from the CI of d6992e5. The model's split is 1.7 to 13.4% above the transistors' (within the row's 15%), most at sf and ff. At tt, ff and sf the failure is set by the cell's read stability (19.8 sigma on the weaker lobe at sf), at ss and fs by the sense amplifier (21.5 sigma at fs). The plot below sweeps the model's strobe delay at fs.

![Read failure against strobe delay](datasheet_failure.png)

## Layout

One bit's periphery (four bitline precharges, the data-line precharge, the 4:1 column switch, the write driver and the sense amplifier with its SR latch and Q driver) is drawn by layout/hacsa_periph.py at four cell pitches wide. It is 10.12 by 59.92 um (94.64 um in the earlier drawing), clean in the kit's DRC and in LVS (CI of d6992e5), and simulated from its extraction in every bench. The picture below is the current drawing. The array, decoders and control are simulated from their schematics with estimated wire loads. They are not drawn yet.

![Drawn periphery of one bit](hacsa_periph_layout.png)

## Not yet done

- Supply power is 0.718 mW against the specification's 0.6 mW (CI of d6992e5).
- The access at tt is 1.309 ns against the design's target of 1.0 ns.
- The array, decoders and control are not drawn. A 16 by 16 extracted array and a replica-bitline strobe are later work.
- The self-test controller's flow is judged on its own extraction at nominal RC, and its GDS has not been through DRC or LVS.
