Duty-cycle corrector
====================

The corrector sets the duty cycle of the output clock to 50 %. dcc_delay moves one edge of the ring's clock
against the other by a 7-bit code and a half-step load, out_buffer drives the gated pin and an ungated replica of
its last stage (rep) with the replica's complement (repb), duty_detector filters rep against repb, and
chop_comparator compares the two. The logic's duty_trim searches the code once with the comparator's inputs
straight and once with them swapped, and applies the mean of the two results to within half a step, so that the
comparator's offset cancels. The gate opens when the trim ends.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Cell
     - Ports
     - Function
   * - dcc_delay
     - in, code[6:0], half, out
     - Switched-load delay. Codes below 64 delay the rising edge and codes above 64 the falling edge. Code 64
       leaves every varactor off. half adds a load of half a step on the lengthening side.
   * - out_buffer
     - clk, gate_en, rst, out, rep, repb
     - Synchroniser, latch, gate and driver into 50 fF, and the ungated replica rep loaded like the pin, with
       repb taken from a fast node of the replica.
   * - duty_detector
     - rep, repb, vp, vn
     - vp is rep and vn is repb, each through 40 kOhm and 500 fF (20 ns at tt, 29 ns at ss). 1 % of duty at rep
       is 2 x vdd/100 at vp - vn, 14 mV at tt.
   * - chop_comparator
     - vp, vn, swap, clk, dec
     - Strongarm latch behind an input cross for swap and a second cross for the chop state, which is held for a
       whole trim. dec is held in an SR latch between decisions.

Trim
----

trim_en starts the trim after lock. Each search begins at code 64 and decides one bit per step, from bit 6 to
bit 0. A step applies the trial code, waits 37 reference cycles (148 ns, five detector time constants at ss),
clocks the comparator once and reads dec one cycle later. With swap low a high dec clears the trial bit, and with
swap high a low dec clears it. The second search repeats the first with swap high. Each search ends on the code
below its crossing, so the applied value, in half steps, is the sum of the two results plus one: its upper seven
bits are the code and its lowest bit drives half. trim_end is set when either search ends on code 0 or 127. The
trim takes 532 reference cycles (2.13 us).

The chop state changes only when swap falls at the end of a trim. Both searches of a trim therefore see every
offset behind the swap with opposite signs, and the mean cancels it. A chop state that alternated with each
decision would give both searches the same sequence of offsets after an odd number of decisions, and the mean
would keep them. The spacing of 148 ns lets the charge that each decision kicks into the detector's nodes decay
by five time constants before the next decision, so that no threshold depends on the decision before it.

Error budget
------------

The budget is taken at 6 GHz and ss, where one percent of duty is 1.67 ps and the detector is slowest, for the
worst of the eight mismatch seeds that the duty bench draws. Every term is in percent of duty at out, and the
last column names the figure that holds it.

.. list-table:: Duty error after the trim
   :header-rows: 1
   :widths: 24 46 10 20

   * - Term
     - Cause
     - Budget (%)
     - Held by
   * - Half step
     - The applied value lies within half a step of the mean of the two crossings, and half a step is at most
       0.5 ps.
     - 0.30
     - outpath row half_step
   * - Offset residue
     - A decision that still sees 1 mV of the previous decision's kickback, and the swap states' own asymmetry
       left after the swap.
     - 0.10
     - duty row duty_kick
   * - Step match
     - The two searches end on either side of the null, up to the comparator's offset apart. Where the steps of
       the two sides differ by 8 %, a 3-sigma offset (78 mV, 5.6 % of duty) moves their mean by 0.22 %.
     - 0.20
     - outpath reach rows, duty bench step error
   * - Settling
     - 148 ns is 5.1 time constants at ss, so 0.6 % of the previous code step is left at a decision. Only the
       second decision follows a 32-code step, and its residue is 0.2 of a step.
     - 0.10
     - duty bench step error
   * - repb skew
     - repb is not the exact complement of rep, so the detector's null leaves rep's own duty off 50 %.
     - 0.30
     - duty row duty_repb_skew
   * - Pin against replica
     - The devices after the split, and the gate's state, differ between out (gate open) and rep (gate closed
       during the trim).
     - 0.60
     - duty row duty_out_rep
   * - Detector ripple
     - vp - vn carries a triangle of 2 x vdd x D (1 - D) x T / RC peak to peak (2.0 mV at 6 GHz and ss, 4.4 mV
       at 4 GHz and tt), which the comparator samples at a fixed phase of the output clock. The duty bench
       decides on the settled means, so this term is budgeted and not simulated.
     - 0.15
     - calculation
   * - Sum
     - Linear sum, and the root of the sum of squares (0.81 %) for independent terms.
     - 1.75
     - locked row duty (2 %)

The reach of dcc_delay follows from the same figures. A 40 % input at 4 GHz needs 25 ps, the corrector's own
skew at the middle code about 6 ps, and the comparator's offset at 4 sigma (26 mV sigma measured, 104 mV, 7.4 %
of duty on this detector) 18.6 ps at 4 GHz, so each side must reach at least 51 ps at every corner.
