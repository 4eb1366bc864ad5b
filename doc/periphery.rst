Periphery of one bit
====================

Each bit has four bitline precharges, a 4:1 transmission-gate column switch onto the data lines
``dl`` and ``dlb``, a data-line precharge, a tristate write driver and a StrongARM sense amplifier
with its SR latch and Q driver (``hacsa_periph``). The data lines carry an estimated 20 um of wire
each (4 fF, 18 ohm) until the block is drawn.

Read path
---------

During a read the selected bitline pair reaches the data lines through the pfets of the column
switch, because the nfets are off that close to VDD. The data line seen from the bitline is 49 fF,
most of it the input pair of the sense amplifier, and it trails the bitline by about 56 ps
(1.1 kohm of switch and wire). The strobe and the read-path model should use these figures, not
the earlier 40 fF estimate.

The sense amplifier is a StrongARM latch. While ``sae`` is low its outputs ``sense_dl`` and
``sense_dlb`` and the drains of the input pair are precharged to VDD. When ``sae`` rises the
output on the higher data line's side falls (``sense_dl`` falls when dl is above dlb). Both outputs
first fall together to about 0.85 V before they part, so a decision is taken when they are VDD/2
apart, not when one of them crosses VDD/2. The outputs drive the SR latch through two inverters
each. The first inverter has a low threshold (near 0.6 V), so the dip of the losing output never
reaches the latch, and it presents the same load on both sides whatever the latch holds. With the
NAND gates on the outputs directly, the latch state gave a hysteresis of 1 mV. The latch nodes
``stored`` (equal to Q) and ``stored_b`` hold Q through writes and idle cycles, and Q is driven by
an inverter from ``stored_b``.

Offset
------

The kit draws one threshold shift for every device, so each finger is its own instance. The
threshold sigma of nfet_01v8 is 3.36 mV um / sqrt(WL) times the kit's factor for short and narrow
devices, that of nfet_01v8_lvt is 5.46 mV um / sqrt(WL) with no factor, and that of pfet_01v8 is
5.86 mV um / sqrt(WL). The input-referred weight of each pair was found by shifting the threshold
of one side by 5 mV at tt and repeating the trim search.

.. list-table::
   :header-rows: 1

   * - Pair
     - Devices a side
     - Sigma a side (mV)
     - Weight
     - Input referred (mV)
   * - input, nfet_01v8
     - 4 x 6/0.3
     - 1.56
     - 0.92
     - 2.04
   * - latch, nfet_01v8_lvt
     - 4 x 6/0.15
     - 2.88
     - 0.48
     - 1.94
   * - latch, pfet_01v8
     - 2 x 2/0.15
     - 7.56
     - 0.01
     - 0.08
   * - total
     -
     -
     -
     - 2.81

The latch nfets matter because the input pair runs at a large overdrive with its gates near VDD,
so the gain before the latch turns on is small. A longer latch nfet gave a larger weight and a
slower decision (with an earlier 16/0.4 input pair, latch nfets of 16/0.3 in nfet_01v8 had a
weight of 0.64 and decided 5 mV in 0.36 ns), so we used the shortest length and low-Vt devices,
which match about as well as nfet_01v8 at that length. The low threshold is meant for ss, -40 C,
1.62 V, where the regular nfet and pfet thresholds add up to about VDD. That corner has not been
simulated yet. The pfet latch has almost no weight and is kept short and fast.

Results at tt
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Value
   * - offset, mean and sigma of 40 samples
     - offset
     - 0.23 mV, 3.16 mV
   * - sae to decision, 5 mV (worse of the two signs)
     - sense
     - 0.27 ns
   * - sae to decision, 100 mV
     - sense
     - 0.19 ns
   * - sae to Q at 50%, 100 mV
     - sense
     - 0.39 ns
   * - wen to far bitline at 10% of VDD
     - precharge
     - 0.27 ns
   * - bitline back within 50 mV of VDD after a write
     - precharge
     - 0.62 ns
   * - data line back within 50 mV of VDD after a write
     - precharge
     - 0.47 ns
   * - bitline and data-line pairs at the next clock edge, 3 ns low phase
     - precharge
     - below 0.01 mV apart and from VDD
   * - data line through the switch
     - data_line
     - 48.6 fF

The other corners were not run here. The row offset_sigma takes them from the offset bench.

Offset bench
------------

``benches/offset.py`` is a command bench. It reads the deck once into libngspice, so the sample's
mismatch is drawn once and the models are read once, and then every trial alters only the two
bitline sources (1 kohm each, 50 mV below VDD on average, the trim between them) and reruns a
2.8 ns transient. A trial releases both precharges and selects column 0 through kit buffers, and
fires ``sae`` from a buf_8 loaded as eight sense amplifiers. The search first requires a correct
decision within 1 ns of ``sae`` at +20 mV and at -20 mV, with the input arrived at the data lines
and Q following. It then bisects eight times, to 0.16 mV. One sample takes 3 to 4 s of CPU.
