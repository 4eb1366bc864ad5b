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
     - snm bench (rows read_snm, read_snm_mismatch). The model term comes with the model, not
       built yet.
   * - R2
     - With SAE gated by CE alone, a write fired the sense amplifier and Q changed, and the chain
       fired SAE in the low phase after a write or idle cycle.
     - high
     - The strobe chain starts from the internal clock qualified by latched CE and not WE, and
       SAE is ANDed with the chain input, so it is a pulse in the high phase of reads. SAE is in
       LCLK.
     - function bench (Q changes outside a read), access bench (write then read, idle then read)
       at every corner.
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
     - function, access and power benches (init errors).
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
     - function bench (four idle cycles), access bench (one idle cycle before a read).
   * - R14
     - Nothing held the cell's write margin under mismatch. A cell with 3 sigma of write margin
       at sf, -40 C would pass every row and about 1.4 cells in a macro would not flip.
     - high
     - Static write margin of the cell, held to sigma/mean of at most 1/6 over 40 fixed-seed
       samples at sf, -40 C, 1.62 V, and the cell sized for both margins.
     - write_margin bench, project row write_margin_mismatch.
