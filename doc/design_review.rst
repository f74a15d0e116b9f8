Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each row below is a failing case that they worked through with numbers, the fix that
the plan took, and the test or run that covers it. A row whose test is not built yet says so in its last column;
such parts stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Band-search and lock counts sampled div on ref_clk, so a 250 MHz sampler read only the beat of the two
       clocks. Every search step read slow and no ratio could lock.
     - Gray-coded counters of div on div_clk and of pclk on pclk, read on the falling edge of ref_clk and retimed.
     - Logic bench window counts at div/ref of 0.9, 1.0 and 1.1. **Not built yet.**
   * - R2
     - high
     - At power-up the filter holds vctrl at vdd, where the V-to-I is off, and a 2 uA preset moved it only
       0.17 V over the whole search.
     - The pump's replica amplifier drives vctrl to vpre with 170 uA while pre is high, from the release of reset
       and at every ratio write.
     - Pump bench prints the preset time from vctrl = vdd (``preset_ns``). Model bench preset transient at every
       corner and cold start: **not built yet.**
   * - R3
     - high
     - The duty detector hung on the gated pin, which is low through the trim, so both searches ended on an end
       code and the gate opened on 60 to 65 % duty.
     - out_buffer has an ungated replica output (rep), loaded like the pin, which feeds the detector.
     - The cell has rep and the outpath bench measures the detector gain on it. Duty and gate benches with the
       sequencer's own gate_en: **not built yet.**
   * - R4
     - high
     - 64 steps of 0.8 ps cut the reach at ff to 16 to 20 ps a side, so a 40 % input trimmed to 46.4 %, and a
       search that clips stops the swap from cancelling the offset.
     - A 7-bit code (128 steps of about 0.9 ps), sized for the reach at ff, and trim_end on an end code.
     - The outpath bench prints the step and the reach on each side at each corner. Duty bench at ff with the
       worst seed: **not built yet.**
   * - R5
     - high
     - A beta-multiplier unit current makes Icp x R follow mobility and temperature, and a 5 MHz crossover gave
       7.6 MHz of closed-loop bandwidth at tt, so bandwidth spanned 4.5 to 11.9 MHz over corners.
     - The unit current is vdd/4 across a resistor of the filter's kind. R = 2.7 kOhm, C1 = 70 pF, C2 = 1.6 pF.
     - The cells carry the fix. Model bench bandwidth over every N with a unit test on a textbook type II loop:
       **not built yet.**
   * - R6
     - high
     - The reference-loss toggle aliased for div between 111 and 143 MHz, and gate_en could not drop while the
       ref_clk logic was stopped.
     - A flag set by ref_clk and cleared from div_clk, watched on div's falling edge, which drives en and gate_en
       low itself.
     - Logic bench sweeps of div frequency and stop and return in every state. **Not built yet.**
   * - R7
     - high
     - The duty bench as planned cost about five whole-loop runs a corner, so CI would take about an hour.
     - Short runs per visited code and one closed trim a corner. No fault aims at a loop or duty row. Each bench
       prints its CPU time.
     - The loop and osc benches print ``cpu_s``. Duty bench: **not built yet.**
   * - R8
     - medium
     - Counting div at 1/32 can leave the band one step plus a count fast, which needs vctrl outside the pump's
       matched range at N = 24.
     - The search counts pclk with a target of 32 x M, and a fifth window keeps the nearer of two bands.
     - The osc bench prints each band's reach on both sides of its vpre frequency. Model bench search sweep:
       **not built yet.**
   * - R9
     - medium
     - The lock-time budget left out the preset, counted one lock window instead of four and gave a trim decision
       67 ns against a detector RC of 29 ns at ss.
     - Preset during the bias start, lock windows from the start of acquire, 120 ns a trim decision.
     - Model bench cold start at ss. **Not built yet.**
   * - R10
     - medium
     - A 1.5 ps ring share needs a ring within 6 dB of the thermal bound.
     - Ring share 2.5 ps, 2.8 ps in all.
     - Jitter bench by source. **Not built yet.**

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - In lock, ref_clk sets the reference-loss flag and div's rising edge clears it within picoseconds. When
       ref_clk leads, div's falling edge always samples the flag clear, so a healthy reference is declared lost
       after four cycles.
     - The flag is cleared only from div's falling edge, after that edge has sampled it.
     - Logic bench sweep of ref-to-div skew through zero in both directions. **Not built yet.**
   * - S2
     - high
     - A steady frequency error below 1/32 (for example 2.5 % low at the top of the range) never gives a window
       count off by 2, so lock stays set while the clock slips a cycle every 40 reference cycles.
     - The difference of div and reference counts is accumulated from lock, and loss is declared when it reaches 2
       in either direction.
     - Logic bench case with a steady 1 % error. **Not built yet.**
   * - S3
     - high
     - When the reference returns, the detector's div_clk synchroniser releases gate_en about 4 ns before the
       sequencer leaves its locked state, so about 20 unlocked cycles reach the output.
     - The detector latches its forced-low en and gate_en and releases them only after the sequencer acknowledges
       that it has left lock and lowered its own gate_en.
     - Logic bench stop and return before a div falling edge. **Not built yet.**
   * - S4
     - high
     - The detector gives vdd/100 (7 mV) per 1 % of duty, not 14 mV, so the planned reach at ff covered only a
       third of the 3-sigma comparator offset.
     - The detector is specified at 7 mV per 1 % and dcc_delay is sized for about 47 ps a side at ff.
     - The outpath bench prints the detector gain and the reach a side. Duty case with that offset forced:
       **not built yet.**
   * - S5
     - high
     - out_buffer had no reset, so flip-flops that power up holding 1 passed the ring's first cycles before band
       search and lock.
     - out_buffer has rst, which clears its synchroniser and latch without a clock. The ring is stopped only after
       the gate has closed.
     - The outpath bench checks that out stays low under rst with the clock running. Gate bench from stored ones
       and the sequencer's order: **not built yet.**
   * - S6
     - high
     - A band chosen cold at N = 24 has about 4.5 % of reach left, so a die that warms to 125 C with the band held
       can run out of range.
     - The ring's drift from -40 to 125 C is budgeted within each band's reach in both directions.
     - The drift bench at every corner picks each band at one end of -40 to 125 C and runs it at the other with
       the band held (rows drift and drift_reach).
