Duty-cycle corrector
====================

The corrector sets the duty cycle of the output clock to 50 %. dcc_delay moves one edge of the ring's clock
against the other by a 7-bit code, out_buffer drives the gated pin and an ungated replica of its gate and driver
(rep), duty_detector filters rep against half the supply, and chop_comparator compares the two. The logic's
duty_trim searches the code once with the comparator's inputs straight and once with them swapped, and applies the
mean of the two results, so that the comparator's offset cancels. The gate opens when the trim ends.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Cell
     - Ports
     - Function
   * - dcc_delay
     - in, code[6:0], out
     - Switched-load delay. Codes below 64 delay the rising edge and codes above 64 the falling edge, about
       0.86 ps a step at tt. Code 64 leaves every varactor off.
   * - out_buffer
     - clk, gate_en, rst, out, rep, repb, vdd, vss
     - Synchroniser, enable latch open while clk is low, and a chain of three inverters from clk to repb. The pin
       and the replica split only at their last stage, a NOR2 of repb and the buffered inverted enable (enb) into
       50 fF for out, and the same NOR2 with its enable tied active for rep. repb is the chain's last node. The
       replica's pull-down has 85 fins against the pin's 96, so that the detector's null leaves out at 50 %.
   * - duty_detector
     - rep, repb, vp, vn, vdd, vss
     - vp is rep and vn is repb, each through 40 kOhm and 500 fF. 1 % of duty at rep is 2 x vdd/100 at vp - vn.
   * - chop_comparator
     - vp, vn, swap, clk, dec, vdd, vss
     - Strongarm latch behind an input cross for swap and a second cross for the chop state. The chop state
       toggles on the falling edge of swap, at the end of each trim, so both searches of a trim see one state.
       20 fF at each node between the two crosses supplies the latch's kickback. dec is held in an SR latch
       between decisions.

Trim
----

trim_en starts the trim after lock. Each search begins at code 64 and decides one bit per step, from bit 6 to
bit 0. A step applies the trial code, waits 30 reference cycles (120 ns, four detector time constants at ss), clocks
the comparator twice and reads dec one cycle after the second clock. With swap low a high dec clears the trial
bit, and with swap high a low dec clears it. The second search repeats the first with swap high, and the applied
code is the mean of the two results, rounded up. trim_end is set when either search ends on code 0 or 127.

The comparator's chop phase toggles on every clock, so the first of the two clocks of a step only moves the chop
phase on. Every decision that the logic reads is then made in the same chop phase, and the swapped search sees the
latch offset with the opposite sign. The phase itself is not reset, so a trim may run in either phase.

Duty bench
----------

The duty bench (``benches/duty.py``) computes the trim from short transistor runs at eight mismatch seeds. Each
seed draws delvtrand at sigma_vth for every transistor of dcc_delay, out_buffer and chop_comparator, from a fixed
seed number (1 to 8), in per-seed copies of the cells written from the netlist that signoff supplies. The clock
comes from a source through rsource with tedge edges and two inverters that stand in for the ring's output buffer.

Comparator thresholds
   For every seed, swap state and chop phase a comparator behind its own detector decides once from a set chop
   phase, with rep held at a level. Eight such runs bisect the level between -128 and +128 mV, so each threshold is
   known to 1 mV of vp - vn.

Code runs
   One run for each seed and frequency steps through the codes of all three inputs. A code moves 200 ps after the
   source's falling edge of the last pulse measured, and the pulse measured for it is the first whose source edge
   comes 220 ps or more after the move. Each measured pulse gives the duty at out and the mean of rep over the
   period around it.

Searches
   duty_trim itself runs in Icarus under cocotb. At every rising cmp_clk the testbench reads the code and swap,
   counts the chop phase on from a starting phase, and drives dec from the measured mean of rep at that code, the
   threshold of that swap state and phase, and an optional forced offset. The search algorithm is therefore never
   written again in Python. Every case runs from both starting chop phases.

Rounds
   The first run of a case holds two or three codes near 64. Each later round runs the RTL on the measured figures,
   interpolated between the measured codes, and then runs every code that a search visited or applied and that was
   not measured yet. A round that needs no new code has used measured figures alone, and its applied codes are the
   result.

Forced offset
   The plain cells, without mismatch, are trimmed at 4 GHz with 40 and 60 % inputs while an offset of
   3 x sqrt(2) x sigma_vth (64 mV, 9 % of duty) is added at the comparator's input in each sign. The swap reverses
   its sign as seen from rep, so each search must reach 25 ps plus that offset.

.. list-table:: Figures of the duty bench
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - error_pct
     - Worst abs(duty at out - 50 %) after the trim, over seeds, frequencies, inputs, starting chop phases and the
       forced offset (locked row duty, at most 2 %)
   * - seed_error_pct, forced_error_pct
     - The same over the seeds alone and over the forced offset alone
   * - end_codes, forced_end_codes
     - Searches that ended on code 0 or 127 (row duty_end_codes, at most 0)
   * - offset_mv
     - Largest abs(threshold) of the eight seeds' comparators
   * - span_down_ps, span_up_ps, span_ps
     - Change of the high phase at out from code 64 to 0 with a 60 % input and from 64 to 127 with a 40 % input,
       at 4 GHz on the worst case's seed, and the smaller of the two
   * - cpu_s
     - CPU time of the bench and its simulators

Results
-------

Every figure comes from the transistor-level schematic at the named corner (``make duty CORNER=...``, bench duty of
``study/duty.toml``, which CI does not run for its CPU time). The duty row allows 2 % and the end-code row none.

.. list-table:: Duty bench, schematic transistors
   :header-rows: 1
   :widths: 8 10 24 12 12 10 14 10

   * - Corner
     - error_pct
     - Worst case
     - Seeds, forced
     - End codes (forced)
     - offset_mv
     - Span down, up
     - cpu_s
   * - tt
     - 2.25
     - seed 7, 6 GHz, 40 %, chop phase 1: 52.25 % at code 91
     - 2.25, 0.28
     - 7 (4)
     - 77.5
     - 53.5, 48.6
     - 1249
   * - ss
     - 2.57
     - seed 7, 4 GHz, 50 %, chop phase 1: 52.57 % at code 79
     - 2.57, 0.53
     - 3 (0)
     - not printed
     - not read
     - not printed
   * - ff
     - 2.56
     - seed 8, 4 GHz, 60 %, chop phase 1: 52.56 % at code 28 (second search on code 0)
     - 2.56, 0.85
     - 7 (4)
     - 80.5
     - 46.5, 52.9
     - 2411

At ss every trim was computed, and the run then stopped in its span step, because at seed 7 with a 40 % input at
4 GHz code 127 leaves out high for more than a period. Its figures are read from the trims that the run printed,
and its thresholds, span and CPU time were not printed. The CPU times were taken with three corners and other
runs sharing the machine.

The trimmed duty at out misses the duty row at every corner. What is left is mostly the comparator's offset that
the swap does not cancel (up to 10 mV, 1.4 % of duty, at seeds 7 and 8), the quantization of the mean (half a
code, 0.18 % at 4 GHz and 0.27 % at 6 GHz) and the replica's own mismatch against out. The searches that end on
code 0 or 127 are those of seeds 7 and 8 at 4 GHz, whose thresholds reach 77.5 to 80.5 mV where dcc_delay was sized
for 64 mV, and the forced offset with a 60 % input at 4 GHz, where the corrector's own +2.5 % of duty at code 64
comes on top of the input. The causes are in the design notes under Output path and corrector, and the attempt
is recorded in ``doc/attempts/duty-1.rst``.

Closed trim
-----------

``make duty-closed`` (bench duty_closed, no row reads it) runs the whole corrector on transistors with duty_trim
in Icarus through ngspice's d_cosim: seed 1, 4 GHz, a 40 % input, tt, from the trim's start to the applied code and
16 periods at out after the gate opens, 1.77 us of transistor time. The logic's outputs reach the cells through
dac_bridge with 20 ps edges, and dec and the clocks reach the logic through adc_bridge. The run checks the
computation. It was made with the replica's pull-up at 8 fins, so it is compared with the duty bench at tt on
those cells (both from the transistor-level schematic).

.. list-table:: Closed trim against the computed trim, seed 1, 4 GHz, 40 % input, tt
   :header-rows: 1
   :widths: 28 18 18 14 14 8

   * - Run
     - First search
     - Second search
     - Applied code
     - Duty at out
     - Chop phase
   * - Closed trim (duty_closed)
     - 64 96 80 72 76 78 77, result 76
     - 64 96 80 88 92 94 95, result 95
     - 86
     - 51.66 %
     - 1
   * - Computed (duty bench)
     - result 76
     - result 94
     - 85
     - 51.39 %
     - 1

The two agree on every decision but the last of the second search. At code 95 the closed comparator read
vp - vn = +24.9 mV as below its threshold, where the bench's threshold for swap high in chop phase 1 is +24.5 mV
and its code run gave +25.7 mV for the mean of rep. The difference is one code, 0.27 % of duty at out. The closed
run took 4303 s of CPU. It has not been repeated on the present replica.
