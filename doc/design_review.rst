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
     - Logic bench: window counts at div/ref of 0.9, 1.0 and 1.1 within one of 28.8, 32 and 35.2, and four
       windows of exactly 32 in lock with div edges on the reference edges.
   * - R2
     - high
     - At power-up the filter holds vctrl at vdd, where the V-to-I is off, and a 2 uA preset moved it only
       0.17 V over the whole search.
     - The pump's replica amplifier drives vctrl to vpre with 170 uA while pre is high, from the release of reset
       and at every ratio write.
     - Pump bench prints the preset time from vctrl = vdd (``preset_ns``). The model bench runs the preset
       transient from vdd at every corner, prints C1's settling within 20 mV of vpre against the first count, and
       starts every cold start from it.
   * - R3
     - high
     - The duty detector hung on the gated pin, which is low through the trim, so both searches ended on an end
       code and the gate opened on 60 to 65 % duty.
     - out_buffer has an ungated replica output (rep), loaded like the pin, which feeds the detector.
     - The cell has rep and the outpath bench measures the detector gain on it. The gate bench opens the gate
       from the sequencer's own gate_en near 6 GHz and holds its first phases to 67 ps (row min_phase). The duty
       bench (``make duty``, outside CI) runs duty_trim's own searches with the gate closed and measures out after
       the trim, and ``make duty-closed`` runs the whole corrector with duty_trim through d_cosim at tt
       (``doc/corrector.rst``).
   * - R4
     - high
     - 64 steps of 0.8 ps cut the reach at ff to 16 to 20 ps a side, so a 40 % input trimmed to 46.4 %, and a
       search that clips stops the swap from cancelling the offset.
     - A 7-bit code (128 steps of about 0.9 ps), sized for the reach at ff, and trim_end on an end code.
     - Rows dcc_reach_short and dcc_reach_long hold each side of dcc_delay at 47 ps or more at every corner
       (outpath bench). The duty bench prints the span at the worst seed and counts end codes (row
       duty_end_codes): 7 end codes at tt and ff and 3 at ss, where the comparator offset exceeds the plan's 3 sigma.
       **Open**, row duty in ``signoff/pending``.
   * - R5
     - high
     - A beta-multiplier unit current makes Icp x R follow mobility and temperature, and a 5 MHz crossover gave
       7.6 MHz of closed-loop bandwidth at tt, so bandwidth spanned 4.5 to 11.9 MHz over corners.
     - The unit current is vdd/4 across a resistor of the filter's kind. R = 2.7 kOhm, C1 = 70 pF, C2 = 1.6 pF.
     - The cells carry the fix. The model bench prints the closed-loop bandwidth for every N at each corner, and
       a unit test on a textbook type II loop (zeta = 0.707 gives 2.06 omega_n) keeps the crossover apart from it.
   * - R6
     - high
     - The reference-loss toggle aliased for div between 111 and 143 MHz, and gate_en could not drop while the
       ref_clk logic was stopped.
     - A flag set by ref_clk and cleared from div_clk, watched on div's falling edge, which drives en and gate_en
       low itself.
     - Logic bench: div at 115, 125 and 142 MHz and from 10 to 750 MHz with the reference present, and the
       reference stopped and returned in every sequencer state.
   * - R7
     - high
     - The duty bench as planned cost about five whole-loop runs a corner, so CI would take about an hour.
     - Short runs per visited code and one closed trim a corner. No fault aims at a loop or duty row. Each bench
       prints its CPU time.
     - Every bench prints ``cpu_s``. The duty bench costs about 18 minutes of CPU a corner against 7, because a
       new code takes about 200 ps to settle in dcc_delay, so it runs outside CI (``make duty``). **Open.**
   * - R8
     - medium
     - Counting div at 1/32 can leave the band one step plus a count fast, which needs vctrl outside the pump's
       matched range at N = 24.
     - The search counts pclk with a target of 32 x M, and a fifth window keeps the nearer of two bands.
     - The osc bench prints each band's reach on both sides of its vpre frequency. The model bench runs the
       search at N = 16 and 24 with the band grid moved inwards by 0 to 7 % (slower at N = 16, faster at N = 24)
       and prints the range of lock points. The logic bench shifts the band grid across one step in 1 % increments and checks that the nearer band is kept.
   * - R9
     - medium
     - The lock-time budget left out the preset, counted one lock window instead of four and gave a trim decision
       67 ns against a detector RC of 29 ns at ss.
     - Preset during the bias start, lock windows from the start of acquire, 120 ns a trim decision.
     - The model bench prints the lock time from reset at every corner and N, and the time to the gate opening
       at N = 20. The logic bench keeps the cold starts at N = 16, 20 and 24 on the plan's values.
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
     - Logic bench sweep of ref-to-div skew through zero in both directions. The planted logic fault clears the
       flag from div's rising edge.
   * - S2
     - high
     - A steady frequency error below 1/32 (for example 2.5 % low at the top of the range) never gives a window
       count off by 2, so lock stays set while the clock slips a cycle every 40 reference cycles.
     - The difference of div and reference counts is accumulated from lock, and loss is declared when it reaches 2
       in either direction.
     - Logic bench: a 1 % error after lock with the pump dead, and 1 % either way with slip held low, where only
       the count can declare the loss.
   * - S3
     - high
     - When the reference returns, the detector's div_clk synchroniser releases gate_en about 4 ns before the
       sequencer leaves its locked state, so about 20 unlocked cycles reach the output.
     - The detector latches its forced-low en and gate_en and releases them only after the sequencer acknowledges
       that it has left lock and lowered its own gate_en.
     - Logic bench: returns 5 to 600 ps before a div falling edge, where the detector must let go only after the
       sequencer's own gate_en and lock are low.
   * - S4
     - high
     - The detector gives vdd/100 (7 mV) per 1 % of duty, not 14 mV, so the planned reach at ff covered only a
       third of the 3-sigma comparator offset.
     - The detector is specified at 7 mV per 1 % and dcc_delay is sized for about 47 ps a side at ff.
     - Row detector_gain holds the detector at 6 to 8 mV per 1 % and the reach rows hold 47 ps a side (outpath
       bench). The duty bench forces that offset in each sign on the plain cells at 4 GHz with 40 and 60 % inputs:
       0.28 % at tt, 0.53 % at ss and 0.85 % at ff after the trim, but with a 60 % input at tt and ff the
       searches end on code 0. The seeds' own comparators reach 77.5 to 80.5 mV, beyond the 64 mV assumed. **Open** (case duty_offset).
   * - S5
     - high
     - out_buffer had no reset, so flip-flops that power up holding 1 passed the ring's first cycles before band
       search and lock.
     - out_buffer has rst, which clears its synchroniser and latch without a clock. The ring is stopped only after
       the gate has closed.
     - The outpath bench checks that out stays low under rst with the clock running. The logic bench checks that
       run falls at least two reference cycles after gate_en and that gate_rst is high in reset and while the ring
       is stopped. The gate bench starts out_buffer from stored ones with the logic in reset and counts every
       output pulse outside the gate (row gate_early_pulses), and checks in its opening window that the ring stops
       after the gate has closed.
   * - S6
     - high
     - A band chosen cold at N = 24 has about 4.5 % of reach left, so a die that warms to 125 C with the band held
       can run out of range.
     - The ring's drift from -40 to 125 C is budgeted within each band's reach in both directions.
     - The drift bench at every corner picks each band at one end of -40 to 125 C and runs it at the other with
       the band held (rows drift and drift_reach).

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R11
     - high
     - The oscillator gain spans 1.9 to 6.8 GHz/V over the corners, so at a fixed pump gain the bandwidth is 2.3
       to 2.8 MHz at ss and 7.4 to 8.8 MHz at ff.
     - Loop-gain calibration. After the search the logic counts the band at vpre and at vcal and sets the 3-bit g
       so that g x Kvco holds its target.
     - Model bench at every corner, bandwidth and phase margin over every N with the g that the RTL chose (rows
       bandwidth_low, bandwidth_high and phase_margin). Unit tests of the Kvco estimate from two counts. Logic
       bench cases of a ring that does not tune and of both ends of the gain table.
   * - R12
     - high
     - The lock rows could not tell a locked loop from a free-running ring tuned by probes with the pump off.
     - The transistor run takes a 100 ps reference phase step and must follow the model's per-cycle phase error,
       and its free-running frequency is measured, not tuned away.
     - Loop bench (``make loop``), figures agreement_pct, correction_right_sign and deck_against_fit_ppm. Unit
       test that the agreement measurement fails on an open loop's edges. The bench is outside CI (see R23).
   * - R13
     - medium
     - The ring in the whole deck ran 0.47 % faster than in the preset deck at the same vctrl.
     - The whole deck's ring is measured with the pump off at the fitted lock point and at the settled start, and
       the model and the settling run take the measured frequency.
     - Loop bench prints deck_against_fit_ppm and the deck's and fitted free-running frequencies. See the design
       notes for the cause.
   * - R14
     - medium
     - The preset was judged at vctrl, which settles long before C1's inner node.
     - Presets are judged at C1's inner node, and the filter's switch across R lets the pump drive C1 directly.
     - Model bench row preset_first_count (C1's node within 20 mV of vpre against the search's first count) and
       pump bench figures at C1's node.
   * - R15
     - medium
     - The pump bench loaded vctrl with an ideal capacitor, not the ring's leaking V-to-I gates.
     - vctrl is loaded with ring_vco, the leakage is printed and enters the model, and the static phase offset
       stays within 10 ps at N = 16.
     - Pump bench with a running ring_vco on vctrl (leakage and static phase offset), osc bench row
       vctrl_leakage, model bench leakage table. Spur bench at ss with ring_vco running on vctrl in lock at
       N = 16 and 24 (row ref_spur).
   * - R16
     - medium
     - With a maximum step over 3 ps the PFD's reset edge stopped the run.
     - Storage capacitance on the PFD's dynamic nodes, which were kicked past the rails with wire capacitance
       alone. The PFD and the decks that hold it run at a 5 ps maximum step.
     - Pump bench at 5 ps at every corner, and every run of the spur bench at 5 ps at ss and tt. Steps of 6 ps
       and more still stop the PFD, and a 5 ps settling run stopped after 528 ns at tt, so the loop bench's
       settling run uses 3 ps (design notes). The spur bench's lock run at N = 24 at ff stops at 5 ps and runs
       at 4 ps: **open** (design notes). ``make loop-whole``: **not built yet.**
   * - R18
     - low
     - The PFD's reset pulse was 34.5 ps at ff against a planned 40 to 60 ps.
     - The budget is 30 to 60 ps, and the pulse is set by a resistor into a gate so that it moves only with R.
     - Pump bench row on the reset pulse at every corner; model bench figure pfd_reset_ps. Spur bench row
       spur_reset_pulse, the pulse in lock at ss.
   * - R19
     - high
     - Two short windows after a 100 mV step left Kvco known only within 22 to 26 %.
     - The search's last 64-cycle window serves as the first count and one more at vcal = vpre + 150 mV gives
       about 21 counts at the lowest Kvco. g runs from 0.59 to 2.0.
     - Model bench prints the count difference, the Kvco estimate against the ring's slope and g x Kvco at every
       corner and N. Logic bench cases at both ends of the gain table.
   * - R20
     - high
     - Holding vctrl at vcal moved C1's node through R, which then needed up to 0.66 us more at vpre.
     - A switch across R, closed while pre is high.
     - Model bench preset deck and pump bench, calibration step judged at C1's inner node.
   * - R21
     - high
     - Four count windows of 32 passed any steady error below 0.78 %, so a dead pump left 0.2 % off was declared
       locked.
     - The PFD gives slip for each cycle whose error exceeds about 50 ps. Lock needs 64 clean cycles and a
       matching count, loss is slip in 4 of 8 cycles or a count difference of 2.
     - Logic bench case of a dead pump 0.2 % off (no lock, cal_fail after three tries). Pump bench slip check at
       +-30 and +-70 ps and the model bench's slip threshold.
   * - R22
     - high
     - A band's drift from -40 to 125 C exceeded its reach.
     - The ring's fixed current tracks temperature so that a band moves at most 2 % at vpre.
     - Drift bench at every corner, rows drift_reach and drift. See ``signoff/pending`` for its state.
   * - R23
     - high
     - A whole-deck run long enough to settle costs over 80 CPU minutes a microsecond.
     - Two runs: a settling run with the transistor bias, PFD, pump and filter around an oscillator and divider
       fitted at the corner, then the whole deck started in lock with a 100 ps phase step.
     - Loop bench, at 51 to 71 minutes of CPU a corner, outside CI's budget: ``make loop`` runs it and the rows
       lock_typical, lock, model_agreement, power, loop_count and loop_correction_sign stand in
       ``signoff/pending`` with its figures (grid error at most 2.3 ps, agreement within 7.6 %, every one met in
       those runs).
   * - R17
     - low
     - The divider ran up to 16 GHz at ff but never at its slow end (2.09 GHz at ss and 125 C), where the TSPC
       nodes hold longest, and its clock came from a small inverter.
     - The divider bench clocks the divider through a copy of the ring's output buffer from a source shaped like
       the ring node, and checks every ratio at 1.8, 5 and 15 GHz.
     - Divider bench at every corner, rows divider_ratios and prescaler_fmax.
   * - R24
     - medium
     - signoff runs no bench that no row uses, so the pump, divider and outpath benches never ran in CI.
     - The key figures of each bench are rows of the project's own configuration.
     - Rows divider_ratios, prescaler_fmax, detector_gain, dcc_reach_short, dcc_reach_long, dcc_monotonic,
       comparator_decisions and output_low_in_reset, and the pump bench's rows, in every CI run.
   * - R25
     - low
     - The osc bench's operating point converged only through ngspice's transient fallback.
     - The osc bench starts from a supply ramp with its initial conditions stated.
     - The note is gone from the osc bench's runs.

Review of the logic, the model and the drawn cells
--------------------------------------------------

This review read the netlists, the RTL, the benches and a clean-clone sign-off, and timed the loop bench's decks
at tt. Rows R27, R28 and R35 to R37 concern the duty corrector and were taken up with its redesign.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Row
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R26
     - high
     - The loop bench cost 51 to 71 CPU minutes a corner, so its rows had left CI.
     - The loop bench runs only the decks that its runs use: the pump, preset and filter decks, ring decks of
       the bands that the search visits, a short PFD pulse deck and a ring start deck. The whole deck starts at
       its operating point with the ring running, at a 4 ps step (2.5 ps where 4 ps stops it), and its first
       div period with the pump idle gives the free-running frequency, so the two free runs are gone. The model
       bench's ring decks start from a running ring and its pump currents are operating points.
     - Loop bench at tt, ss and ff in every CI run. At tt the grid error read 1.19 ps at 4 ps and 0.72 ps with
       the ring start deck and the whole deck at 2 ps (design notes, Loop bench in CI).
   * - R27
     - high
     - The comparator's offset is about 26 mV sigma (3 sigma 78 to 80 mV measured), because the input pair's gain
       before the latch's PMOS pair turns on is 1.3 to 2. dcc_delay reached 46.5 to 53.5 ps against about 59 ps
       needed, so 3 to 7 searches a corner ended on an end code and the duty missed at 2.25 to 2.57 %.
     - A differential detector (rep against repb, 14 mV per 1 %) halves the offset in duty, and dcc_delay reaches
       at least 51 ps a side at every corner (25 ps for the input, 6 ps of own skew and 4 sigma of the measured
       offset).
     - Outpath rows detector_gain, dcc_reach_short and dcc_reach_long; duty bench at every corner in CI with eight
       seeds and the forced 3-sigma case, rows duty and duty_end_codes.
   * - R28
     - high
     - A residue of 7.5 to 9 mV at vp and vn survived every swap and chop state, and a decision read 0.5 ns after
       another moved a threshold by 30 mV, because each decision kicks charge into the detector's 20 ns nodes.
     - The logic clocks the comparator once a decision, 148 ns (five detector time constants at ss) after the
       code, and 20 fF at each node between the comparator's crosses takes the latch's kickback.
     - Duty bench thresholds read as the logic clocks the comparator, each after a decision 152 ns earlier; row
       duty_kick holds the previous decision each way (at most 1 mV).
   * - R29
     - high
     - A second ratio write on the edge where RATIO_LOAD saw its acknowledgement was lost, and the loop locked at
       the old N with lock and gate_en high. The same held at REF_WAIT's exit.
     - RATIO_LOAD and REF_WAIT's exit test the write of their own edge, and a load starts only while the
       handshake with div_clk is idle, so a write during a load is loaded after it. At REF_WAIT's exit a pending
       write goes ahead of FAIL.
     - Logic bench: a second legal write on each of the 16 edges after a first, and a write on each edge from 6
       before to 6 after REF_WAIT's exit, with m, s and n checked against RATIO once the load has finished. Both
       cases failed on the earlier RTL.
   * - R30
     - medium
     - The reference-loss skew sweep moved the reference against div's rising edge, so the detector's own pair
       never came closer than 500 ps.
     - div's falling edge is moved in 5 ps steps from 800 ps after the reference edge to 300 ps before it, then
       to 300 ps after it, then onto it.
     - Logic bench skew sweep, which checks that both crossings and the coincidence were reached with lock held.
   * - R31
     - low
     - Count B started 74 ns after cal rose, against the 80 ns to which the calibration step is held.
     - The count window opens two cycles later, so the first sample counted is taken 82 ns after cal rises.
     - Logic bench calibration-wait case (82.6 ns at tt); row pump_cal_step stays at 80 ns.
   * - R32
     - low
     - model.Loop carried the switches dead_pump and flat_tuning.
     - The switches are gone. The logic bench builds a zero pump current and a flat tuning table as parameter
       sets.
     - Logic bench: both dead-pump cases still end in cal_fail, and the ring without tuning in FAIL.
   * - R33
     - high
     - The pump deck read the first down current at N = 16 as 1.0 uA against 24.5 uA up at slow, cold and low
       supply with passives 20 % high, and the model took half the pump current at N = 16 unjudged.
     - The circuit starts in time. The deck had held n and k at 0 until 2 ns before its first slot, a state
       that the logic never sets, so the down path's replica amplifier only began to slew when the codes were
       set. With the codes set from power-up the down current is within 0.3 % of its value 125 ns after run.
       The pump currents are now operating points at every n and g, and a deck of its own reads the first up
       and down pulses after the 64-cycle preset at N = 16.
     - Model bench at every corner: rows pump_ratio_error (at most 2 %) and pump_first_pulse (at most 2 %),
       also run at the four crossings (ratio error 0.27 to 1.12 %, first pulse within 0.024 %). A pump made
       wrong at N = 24 alone in a copy read 4.38 % and failed the row.
   * - R34
     - medium
     - The PFD stopped any maximum step over 3 ps, so the settling run sat at 3 ps between reference edges.
     - The PFD's circuit is unchanged, because 2 to 5 fF on its stack nodes did not lift the limit. The
       settling run's ring and divider are XSPICE d_osc and d_fdiv, and time points are forced only in short
       windows after each PFD edge, so the step grows to 80 ps between them.
     - Loop bench's settling run at every corner (settle_points). The circuit cause of R16 stays open: the spur
       bench's lock runs at ff still need a 4 ps step.
   * - R35
     - high
     - Each search returns the code below its crossing, so the mean of two can be a full step off; at ff a seed
       near 4 sigma needs about 49 ps of reach; at ss a decision 120 ns after a 32-code step still sees 3.6 mV.
     - dcc_delay has a half-step load and the applied value in half steps is the sum of the two results plus
       one. The reach is at least 51 ps a side, and decisions are 148 ns apart.
     - Outpath rows half_step, dcc_reach_short and dcc_reach_long; the logic bench's trim_half_step case; the
       duty bench prints each trim's step error and the worst at 4 and 6 GHz.
   * - R36
     - high
     - A complement taken from an inverter on rep's 50 fF node lengthens repb's high phase by 3 ps at 4 sigma,
       and the pin and the replica differ after the split by about 0.5 % per sigma at tt.
     - repb is the last node of the common clock chain, and the pin and the replica split only at their last
       stage, a slvt NOR2 at twice the first redesign's size behind a sharper repb. Every term is in the written
       budget of the corrector document.
     - Duty bench at every corner, eight seeds, duty at out; rows duty_repb_skew and duty_out_rep.
   * - R37
     - high
     - An isolating stage ahead of the swap would add offset that the swap can't cancel, and a chop that
       alternates with each spaced decision gives both searches the same offset sequence.
     - No isolating stage: swap crosses vp and vn first, and the chop state toggles only on the fall of swap, so
       it is held for a whole trim.
     - Duty bench thresholds in both swap and chop states, read through the detector and the whole comparator,
       with its chop rule read from the cell.
   * - R38
     - medium
     - The search's first window after a ratio write could overlap the preset's slew from either end of vctrl.
     - Every load is followed by the whole 64-cycle preset with pre high, longer than the 32 cycles needed, so
       the RTL needed no change.
     - Model bench at every corner: a ratio write at N = 16, 20 and 24 from vctrl at 0.15 and 0.45 V must pick
       the cold start's band (row ratio_write_band).
