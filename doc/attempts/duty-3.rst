Duty attempt 3: faster last stages after the split
==================================================

Design
------

Attempt 2 with out_buffer changed at commit 9315eea, to bring the terms after the split within their budget:

- The pin's and the replica's last stages are slvt NOR2s at twice the size (384-fin switch PMOS, 264-fin
  pull-down on the pin, 232 on the replica), so that their delay into 50 fF is shorter and 15 mV moves their
  current less.
- The always-on enable PMOS of each NOR2 is 768 fins at the supply, twice the switch, so that its mismatch
  moves the rise little.
- The clock chain ends in slvt stages (cc 192/160, repb 640/448), a fanout near 2 into the 1264 fins of the two
  last stages, so that repb's edge turns less of each threshold shift into time.
- en and enb are buffered (6/6 and 96/48 fins) to drive the enable devices.

The rest of the corrector is as in attempt 2.

Results
-------

The short deck of out_buffer alone (code 64, 50 % input, seeds 1 to 8 drawn on out_buffer) gave at 6 GHz and
ss a repb skew of sigma 0.10 % and worst -0.20 %, and a pin against replica of sigma 0.35 % and worst +0.54 %,
within their budgets of 0.3 and 0.6 %. The outpath bench meets every row at tt, ss and ff, and the gate bench
meets its rows at tt, ss and ff.

The duty bench at commit 898264d (schematic, eight seeds, 4 and 6 GHz, 40, 50 and 60 % inputs, both chop
states and the forced 3-sigma case):

.. list-table:: Duty bench, attempt 3
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - error_pct (row duty, at most 2)
     - 1.79
     - 7.24
     - 0.95
   * - worst trim
     - seed 1, 6 GHz, 60 %: 51.79 %
     - seed 7, 6 GHz, 40 %: 42.76 % at code 127
     - seed 6, 4 GHz, 50 %: 49.05 %
   * - forced_error_pct
     - 0.26
     - 0.29
     - 0.23
   * - end_codes (at most 0), out_of_reach
     - 0, 0
     - 4, 2
     - 0, 0
   * - worst step error at 4 and 6 GHz (steps)
     - -1.58, +3.03
     - -0.87, +2.24
     - +0.83, -0.75
   * - kick_mv (at most 1)
     - 0.25
     - 0.25
     - 0.25
   * - repb_skew_pct (at most 0.3)
     - 0.33
     - 0.31
     - 0.14
   * - out_rep_pct (at most 0.6)
     - 1.79
     - 3.40
     - 1.06
   * - offset_mv
     - 59.5
     - 61.5
     - 56.5
   * - cpu_s
     - 975
     - 981
     - 1515

Analysis
--------

The duty row is met at tt and ff and missed at ss by one case. Seed 7 at 6 GHz with a 40 % input is out of
reach: at code 64 the corrector shortens that pulse to about 30 % at rep, and from code 64 to code 127 dcc_delay
lengthens it by only about 23 ps, where its reach at 5 GHz is 52 ps, so both searches end on code 127 and out is
left at 42.76 %. Every other trim at ss lies within 1.44 % of 50 %. The corrector's own shortening of a narrow
pulse at 6 GHz and ss, and the lengthening stages' loss of reach when the high phase is short, are properties of
dcc_delay that the outpath bench, at 5 GHz and codes 0, 64 and 127, does not show. The next change belongs in
dcc_delay: the reach and the corrector's own skew must be read at 6 GHz with a 40 % input at ss, and the
lengthening stages sized so that their nodes finish their swing within a 67 ps high phase.

The out-against-rep and repb-skew figures of the bench are larger than the short deck's, because the bench reads
each code three periods after a move, and at 6 GHz the corrector's pulses still move from period to period by
up to 2.6 % of duty after a change of the input's duty or of the code. The same history enters the bench's
figures for the searches, so part of the step errors and of the duty error at tt comes from the bench's reading
and not from the trim. Three attempts are recorded, and the duty row stays in signoff/pending with the figures
above.
