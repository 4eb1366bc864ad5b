Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it by
hand. Each fault they could show is listed below with the change it caused and the run that
covers it. Rows R1 to R11 come from the first review. Rows R12 to R14 come from a second
reading of the plan. A later part that is not built yet is named as such.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Near-minimum cell devices give a read SNM sigma of about 37 mV, so a 150 mV mean is only
       4 sigma at fs, 125 C, 1.62 V and a few percent of macros would hold a cell that flips.
     - high
     - Cell sized for a mean read SNM of at least 6 sigma there. The model adds the cell term to
       its failure probability.
     - snm bench (rows read_snm, read_snm_mismatch). The model's cell term Q(SNM_lobe /
       sigma_lobe), in model_fail_stretch and in the model's own cell check (fault cell_ratio_model).
   * - R2
     - With SAE gated by CE alone, a write fired the sense amplifier and Q changed, and the chain
       fired SAE in the low phase after a write or idle cycle.
     - high
     - The strobe chain starts from the internal clock qualified by latched CE and not WE, and
       SAE is ANDed with the chain input, so it is a pulse in the high phase of reads. SAE is in
       LCLK.
     - function bench (Q changes outside a read) at every corner; control bench (no SAE pulse in
       the write and idle cycles, row word_line_rules) at every corner. The access bench reads
       after a write, after a read and after an idle cycle, but judges only the reads.
   * - R3
     - Latches closed by an OR after the internal clock closed 0.4 to 0.9 ns after the pin at
       ss, -40 C, later than a flip-flop driving the address changes it.
     - high
     - The latches close from a short branch at the first clock buffer. Benches move every
       input 0.5 ns after the rising edge.
     - function and access benches at every corner, inputs moving at the hold limit.
   * - R4
     - The first run-time estimate left out activity, fault reruns and the typical access point.
     - high
     - Run time estimated from the calibration and measured on the first cut. The function bench
       has a 60 minute limit.
     - CPU and wall times of three CI runs recorded in the README; the 200 CPU-minute budget was
       not met in two of them (230 and 205 minutes) and stands on signoff/pending.
   * - R5
     - A predecoder line stuck active raises two word lines that hold equal data, so every read
       passes.
     - medium
     - Physical checkerboard, and the function bench checks word lines every cycle.
     - function bench. The planted decoder fault comes with the corners, not built yet.
   * - R6
     - At ss, -40 C, 1.62 V the nfet and pfet thresholds add up to about VDD and a long-device
       StrongARM takes nanoseconds to regenerate.
     - medium
     - Latch pairs chosen for decision time at ss, cold. Every offset sample must resolve.
     - offset bench (a sample that does not resolve fails), access bench at ss, -40 C.
   * - R7
     - A failed operating point turns silently into a transient one, and the opposite-data cells
       can settle to the read data.
     - medium
     - Every bench checks 100 ps into the run that each node set with .ic holds its level.
     - function bench (its errors) at every corner. Until the rows init_state_access,
       init_state_access_tt, init_state_split, init_state_power, init_state_control and
       init_state_sense came in (review row V6), the access and power benches' counts fed only
       read_mismatch and were judged nowhere else.
   * - R8
     - The first offset allocation used the whole stretch bar, and a 40-sample sigma has an 11%
       standard error.
     - medium
     - Target 3.4 mV at the worst corner, 2.5 mV for the pair and 2.3 mV for the rest; fingers
       of 2 um or more.
     - offset bench.
   * - R9
     - The access bench read one value back onto data lines that had just written it, so an
       incomplete precharge helped, and the slower Q edge could go unmeasured.
     - medium
     - Both values are read, each after the opposite value is written into another row of the
       same column and a 3 ns low phase. The slower access and smaller split are printed.
     - access bench.
   * - R10
     - The data-line precharge waited for the word line and kept about 6.6 mV after a write at
       ss.
     - low
     - DPCHB waits only for the column switch, and the data-line precharge is sized for 40 fF.
     - access bench (precharge_mv and droop_mv at the end of each 3 ns low phase).
   * - R11
     - The power budget assumed 0.3 V of read swing and left out the sense amplifiers.
     - low
     - Budget corrected to about 0.30 mW.
     - power bench.
   * - R12
     - A decoder that sends two addresses to one word (A5 wired to A4, or A1 lost in the column
       decoder) raises exactly one word line and reads back equal checkerboard data, so the
       function bench passes with half the words unreachable.
     - high
     - The function bench counts an error in every enabled cycle unless the only word line and
       the only column select raised are the ones the applied address selects.
     - function bench; known-answer tests of its checker (wrong word line, wrong column).
   * - R13
     - In an idle cycle only the first clock held the latches closed, so CE and WE changed in
       the high phase could open a write window before the internal clock fell. No bench ran an
       idle cycle.
     - high
     - The internal clock is added to the LCLK OR. The function bench has idle cycles with CE,
       WE, A and D changed in the high phase, and later reads catch a stray write.
     - function bench (eight idle cycles), access bench (two idle cycles, each before a read),
       control bench (one idle cycle).
   * - R14
     - Nothing held the cell's write margin under mismatch. A cell with 3 sigma of write margin
       at sf, -40 C would pass every row and about 1.4 cells in a macro would not flip.
     - high
     - Static write margin of the cell, held to sigma/mean of at most 1/6 over 40 fixed-seed
       samples at sf, -40 C, 1.62 V, and the cell sized for both margins.
     - write_margin bench, project row write_margin_mismatch.

Review of the first cut
-----------------------

The first cut was then read at the waveform level, with its supply power split by block. Rows
V1 to V11 are that review's findings, and W1 to W5 come from a reading of the revised plan.
Figures quoted here are from ``signoff sim`` runs named in doc/design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1, W1
     - The read word line fell 0.59 ns after SAE at tt, because the cut ran through WLEN, the
       predecoders and the drivers. Every half-selected bitline reached 0 V, and the SA's
       kickback reached a connected cell.
     - high
     - The cut has its own path. The read NAND drives a cut buffer and WLON, a line into every
       word-line driver, whose middle stage is now a NAND of the row select and WLON. The column
       switch takes its cut from WLON through CSEN. SAE follows two chain stages later.
     - project rows word_line_cut and switch_cut (access bench, every read, both ends of the
       temperature range) and dl_precharge_after_switch; half_select_swing, which is not met at
       the cold points (891 mV at ff, -40 C, 1.98 V in the CI of 0107bbc) and stands on
       signoff/pending with three recorded attempts.
   * - V2
     - The strobe fired 0.40 to 0.61 ns after the word line, for a split of 455 to 660 mV.
     - high
     - The read window is now set by the cut. It is about 0.15 ns at tt. With the drawn
       periphery the smallest split over the points of the five corners is 134 mV (fs, 125 C,
       1.62 V, CI of 0107bbc), and read access at tt is 1.35 ns, not the 0.9 ns hoped for,
       because the drawn sense amplifier's Q path is slower than its schematic.
     - split and read_mismatch rows; access bench over every read kind.
   * - V3
     - CS lines carry 16 switch gates but the control bench loaded 33 fF; CS lagged CSB by 0.2
       to 0.31 ns, and DPCHB turned on before the switch nfet was off in writes.
     - high
     - The decoder drives CS from one inverter and CSB from two, each sized for its line. The
       replica carries 40 switch gates on each line with output devices half the decoder's, and
       DPCHB waits for both replica lines. The control bench now loads every line with its next
       stage: eight hacsa_periph blocks on their bitline loads, word-line loads as in the macro.
     - project row dl_precharge_after_switch (control bench, every corner).
   * - V4
     - The SA tail floated between strobes, so a read after a read split less than one after a
       write, and the access bench only read after writes.
     - medium
     - A pfet pulls the tail to VDD while SAE is low. The access bench reads each value after a
       write, after a read and after an idle cycle, and takes split and access over all six.
     - access bench (split, access, access_tt, read_mismatch); offset bench rerun.
   * - V5
     - The sf files make the nfet fast, so the mismatch rows sat on the milder skews.
     - medium
     - The locked rows run read_mismatch also at fs and read_snm_mismatch also at sf.
     - read_mismatch, read_snm_mismatch.
   * - V6
     - The rule-5 state check gated only the mismatch reads.
     - medium
     - Rows hold init_errors to 0 at every point of the split, access, write and power rows and
       in the control and sense benches.
     - init_state_access, init_state_access_tt, init_state_split, init_state_power,
       init_state_control, init_state_sense.
   * - V7
     - CI took 242 CPU-minutes.
     - medium
     - Function bench at 5 ns high and 3 ns low, a 400 ps maximum step in every macro bench, the
       control bench without its fixed 10 ps step, read kinds folded into one access deck. The
       macro benches start their transient from their .ic values (uic), because the cold
       operating points with the drawn periphery ran past signoff's 30 minutes, and ngspice reads
       the kit's models in its hs mode. ngspice factors with KLU instead of Sparse 1.3, the macro
       decks let it bypass devices whose terminals did not move, and the offset trials take a
       25 ps largest step. The CI of 0107bbc, held to two cores, took 153 CPU-minutes.
     - the README's run times.
   * - V8
     - No bench tested setup.
     - medium
     - Every other cycle of the function bench has its inputs settle at the pins 0.5 ns before
       the clock pin's edge.
     - function, function_tt.
   * - V9
     - Wire loads were missing on LCLK, LCLKB, the latch outputs and WLEN.
     - low
     - Added from the plan's wire estimate, with WLON.
     - every macro bench.
   * - V10
     - Unit tests of the measurements passed mutants, and the SA benches included the periphery
       themselves.
     - low
     - Known-answer, both-orders and garbled-input tests; the offset and sense benches take the
       periphery from the netlist that signoff supplies.
     - unit tests; offset and sense benches.
   * - V11
     - A transient that stopped early left the rule-5 loop unbounded.
     - medium
     - The loop is bounded by the time vector's length, and a macro deck whose transient ends
       early quits with an error.
     - every macro bench and the control bench.
   * - W2
     - At a 3.4 mV offset the sense amplifiers need about 3.5 pJ a read, so 0.35 mW could not be
       met.
     - medium
     - Target 0.45 mW. With the drawn periphery the core was cut to 16 um a side (offset sigma
       3.67 to 3.96 mV over the five corners) and its layout packed, for 0.705 mW against the
       0.6 mW limit. With no wire in the eight peripheries the macro would draw 0.574 mW, so the
       row stands on signoff/pending with three recorded attempts.
     - power bench.
   * - W3
     - The run list priced at the first cut's costs came to about 217 CPU-minutes.
     - high
     - Same levers as V7.
     - the README's run times.
   * - W4
     - The model's split ignored the data line's lag behind the bitline through the switch.
     - medium
     - The model shares the bitline's charge onto the data line through the switch's conductance,
       taken from a block run at each corner as the select lines move (design notes, Read-path
       model). The lag turned out larger than the plan's 19 ps, because the switch's pfet opens
       late in the word-line pulse.
     - model_split: within 1.9% at every corner (CI of f847619).
   * - W5
     - A bound on the mean of 20 mismatch samples passes or fails by chance.
     - medium
     - One trim search with mismatch off on the extracted block, at tt and sf.
     - project row offset_systematic of signoff/hacsa_periph.toml.

Review of the drawn macro
-------------------------

The landed macro with its drawn periphery was read again at the waveform level: reads and writes
at tt, fs 125 C and ff -40 C, the supply power split net by net, the extracted periphery measured
net by net, and reads that the benches did not run. Rows X1 to X7, X10 and X11 are the findings
on the circuit and its benches. X8, X9 and X12 concern the read-path model and the self-test
flow, and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Supply power 0.705 mW at tt against the 0.6 mW limit: the 94.6 um periphery's wire, control
       drivers drawing 20 to 80% over C V^2 of their loads, and the 24 half-selected bitlines of
       every write going to 0 V.
     - high
     - Compact periphery with its output path resized, replicas in writes only and at reduced
       scale, control drivers resized for their measured loads, a read window that tracks the
       cells. Not enough yet: the row stays on signoff/pending, with the write word-line cut not
       built.
     - power bench (row power), which also prints the energy of a read and of a write cycle.
   * - X2
     - Half-selected bitlines fell 891 mV at ff, -40 C, 1.98 V, because the read window was the
       difference of two gate paths.
     - high
     - A replica column (circuits/hacsa_replica_column.sp) raised in reads only ends the word
       line at the earlier of its trip and the fixed cut. The column switch keeps the fixed cut.
     - access bench at every corner and both temperatures (row half_select_swing); control bench
       (a replica word line in a write or idle cycle counts as a fault).
   * - X3
     - Under a mismatch draw that CI does not use the split at ss, -40 C spread with a sigma of
       39 mV on a mean of 157 mV, down to 64.8 mV, from the read window's timing path.
     - high
     - The replica's trip and a longer cut_b nfet set the window at the cold corners. The strobe
       stages were not resized.
     - own row split_mismatch (sigma/mean of the split over the read_mismatch samples at sf, ss
       and fs, at most 1/6), which shares the read_mismatch runs.
   * - X4
     - DPCHB turned the data-line precharge on before SAE fell, and the amplifier's held-high node
       reached VDD + 217 mV on every read.
     - high
     - DPCHB waits for SAE to fall. The overshoot turned out to come from the amplifier's own
       reset, not from DPCHB, so the sense and x node pairs are equalised while SAE is low.
     - own rows overshoot (bitlines, data lines and the amplifier's nodes, at most 100 mV above
       VDD) and dl_precharge_after_strobe on the access bench at every point.
   * - X5
     - DL coupled 1.0 to 1.7 fF to every BL and under 0.1 fF to BLB (DLB mirror-wise), so the
       half-selected columns' data moved the split by 13 to 31 mV, and no bench set that data.
     - medium
     - Data lines routed to couple to BL and BLB of every column within 0.07 fF. The access bench
       reads columns 0 and 3 with the other three columns of the row holding the data whose
       bitlines fall on the side of the data line that must stay high.
     - coupling table in doc/design_notes.md (Drawn periphery); access bench (rows split,
       access, read_mismatch).
   * - X6
     - Latch nfets drawn ABAB and latch pfets without dummies; periphery 94.6 um tall with the
       amplifier spread over 42 um.
     - medium
     - Compact drawing, 58.68 um tall: input pair and latch nfets stacked common-centroid in two
       abutted rows, latch pfets A A B B over B B A A with dummies, a tap ring around the
       amplifier.
     - lvs and drc of hacsa_periph, the kit's full deck, offset rows of both configurations.
   * - X7
     - The static write-margin bench held the written column's high bitline at VDD, while a write
       pulls it to 1.12 to 1.23 V.
     - medium
     - The bench holds the high bitline through the write driver and the column switch, so it
       sags against the cell as in a write (to about 0.65 V at fs, -40 C, below the dynamic low).
     - write_margin bench (row write_margin_mismatch), which prints high_bitline_mv.
   * - X10
     - Inputs settled 0.65 to 0.72 ns before the CLK pin's edge, so the datasheet's 0.5 ns setup
       was never tested.
     - medium
     - Source timing set from the pins: the benches measure each input's 50% crossing against
       the CLK pin's and print the longest setup and hold they give. The access bench's reads
       settle at the setup limit. At that limit a read of row 16 right after row 15 at ss, -40 C
       raised its word line late, because the 3-8 predecoder line settled with the 2-4 line, and
       a data input kicked the data lines just before a read. The address latches and the 3-8
       predecoder were made faster and each bit's write data is gated by WEN (design notes,
       failures 58 and 60).
     - own rows input_setup_tested and input_hold_tested on the access and function benches, at
       most 0.5 ns at every corner; tests/test_pin_timing.py.
   * - X11
     - Comments stated edges up to five times faster than the waveforms (SAE, the tail's reset,
       WEN), and the split that the latch resolves was not known.
     - low
     - Comments that state a load and an edge time restated from the tt waveforms. The access
       bench prints the split 100 and 200 ps after SAE.
     - doc/design_notes.md (Read timing) for the resolved split.
