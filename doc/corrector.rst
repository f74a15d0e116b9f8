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
     - Switched-load delay. Codes below 64 delay the rising edge and codes above 64 the falling edge, about
       0.85 ps a step at tt. Code 64 leaves every varactor off, and half adds about 0.45 of a step to the high
       phase.
   * - out_buffer
     - clk, gate_en, rst, out, rep, repb
     - Synchroniser, enable latch open while clk is low, and a chain of three inverters from clk to repb, the last
       two of them slvt at a fanout near 2. The pin and the replica split only at their last stage, an slvt NOR2
       of repb and the buffered inverted enable (enb) into 50 fF for out, and the same NOR2 with its enable tied
       active for rep. Each NOR2 has a 384-fin switch under a 768-fin enable device. repb is the chain's last
       node. The replica's pull-down has 232 fins against the pin's 264, so that the detector's null leaves out
       at 50 %.
   * - duty_detector
     - rep, repb, vp, vn
     - vp is rep and vn is repb, each through 40 kOhm and 500 fF. 1 % of duty at rep is 2 x vdd/100 at vp - vn.
   * - chop_comparator
     - vp, vn, swap, clk, dec
     - Strongarm latch behind an input cross for swap and a second cross for the chop state. The chop state
       toggles on the falling edge of swap, at the end of each trim, so both searches of a trim see one state.
       20 fF at each node between the two crosses supplies the latch's kickback. dec is held in an SR latch
       between decisions.

Delay line
----------

dcc_delay is a chain of twelve inverters, three of them shortening stages and two lengthening stages. Each of
them discharges its node through a single weak nmos_rvt pull-down, into NMOS varactors whose sources and drains
the decoders hold low to add the load. A shortening node has the opposite polarity of the input, so its slow
fall delays the input's rising edge, and a lengthening node has the input's polarity, so it delays the falling
edge. Both sides thus use the same device as the weak pull-down, and their steps track over the corners. A step is
one fin on each loaded stage of its side, and the third shortening stage has a two-fin pull-down, so a shortening
step matches a lengthening one. The shortening banks are driven by an inverter behind a nor of code6 and the bit,
the lengthening banks by a nand of code6 and the bit, each sized to its bank. The half-step load is one RVT fin
on the first lengthening stage.

The figures below come from the outpath bench on the transistor-level schematic at commit 564fd11, at 5 GHz with
a 60 % input for the shortening side and a 40 % input for the lengthening side. A step is the reach over 64
codes (shortening) or 63 codes (lengthening). The half step is read at code 64 and at one code each side, as a
fraction of the step to the next code up. The settle time is the longest that any varactor drive node stays more
than 5 % of the supply from its rail after a move of the code or of half, the worst being 127 to 0.

.. list-table:: dcc_delay in the outpath bench, schematic transistors, commit 564fd11
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Reach, shortening / lengthening (ps)
     - 53.77 / 52.49
     - 56.68 / 51.83
     - 54.32 / 52.01
   * - Mean step, shortening / lengthening (ps)
     - 0.840 / 0.833
     - 0.886 / 0.823
     - 0.849 / 0.826
   * - Steps 31 to 32, 63 to 64, 95 to 96 (ps)
     - 0.566, 0.827, 0.813
     - 0.768, 0.818, 0.849
     - 0.704, 0.923, 0.832
   * - Steps 0 to 1, 126 to 127 (ps)
     - 0.951, 0.875
     - 0.824, 1.108
     - 0.892, 0.835
   * - Half step at code 64 (ps, % of 6 GHz)
     - 0.385, 0.231
     - 0.429, 0.258
     - 0.369, 0.221
   * - Half step over the step, codes 40, 64, 90
     - 0.56, 0.47, 0.44
     - 0.47, 0.48, 0.44
     - 0.45, 0.46, 0.44
   * - Settle of the drive nodes (ps)
     - 45.0
     - 62.6
     - 37.0
   * - Monotonic at the ends, centre and carries
     - yes
     - yes
     - yes
   * - Bench CPU time (s)
     - 100.7
     - 109.2
     - 105.5

The step from 126 to 127 at ss is 1.11 ps, above the 1 ps that the half step assumes, because at 5 GHz with a
40 % input the lengthening nodes near the end of their swing. Every other step is within 1 ps. The CPU times were
taken with two runs sharing the machine.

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

Duty bench
----------

The duty bench (``benches/duty.py``, bench duty at tt, ss and ff in CI) computes the trim of eight mismatch seeds
and of the plain cells from short transistor runs and the RTL's own search. Each seed draws delvtrand at
sigma_vth for every transistor of dcc_delay, out_buffer and chop_comparator, from a fixed seed number (1 to 8).
The clock comes from a source through rsource with tedge edges and two inverters that stand in for the ring's
output buffer.

Chop rule
   A short run of the plain comparator over four clocks and one fall of swap shows whether its chop state
   follows the clock or the fall of swap. The thresholds and the searches follow what it finds.

Thresholds
   One transient holds a detector and a comparator for every seed, clocked as the logic clocks them (4 ns high
   every 152 ns). Behavioural sources set rep and repb to vdd/2 plus and minus L/2, and after each decision L
   moves by half its previous step (64 mV first) in the direction that dec gives, with one register for each
   swap and chop state. Eight decisions fix each threshold to 1 mV, and every read follows a decision 152 ns
   earlier whose kickback is still on the detector's nodes. A further plain comparator reads its threshold in
   0.25 mV steps, each read preceded by a decision 20 mV above it in one register and 20 mV below it in the
   other, and the difference of the two is kick_mv.

Code runs
   One transient for each seed and frequency a round holds the three inputs and their codes, with the gate
   closed as in the trim, at a maximum step of one eightieth of the period. A code moves 270 ps after the
   source's falling edge of the previous measured pulse, which every run checks at dcc_delay's output, and the
   pulse measured for it is the first that enters dcc_delay after a move of one or two codes, the second after a
   larger move and the third after a change of the input's duty, which changes with the code. A code therefore
   takes three or four periods at 6 GHz and two or three at 4 GHz. Its figure is mean(rep) - mean(repb) over one period, each signal taken over its own
   pulse and the rest of the period at its rail. A merged pulse reads as a level.

Rounds
   The probe codes (33, 63, 64 and 95) are measured first. duty_trim then runs in Icarus under cocotb for every
   case and chop state. At every rising cmp_clk the testbench reads the code and swap and drives dec from the
   code's figure, the threshold of that swap and chop state and any forced offset. Figures between measured codes
   are interpolated only inside a segment of dcc_delay's codes (0 to 32, 33 to 63, 64 to 95, 96 to 127). The next
   round measures every code that a search visited whose figure was interpolated within the case's margin of the
   decision, the ends of an outer segment where a search decided on a figure that was not known there, and the
   two codes around each predicted null. The margin is 6 mV, or twice the case's largest miss of an interpolated
   figure against its measurement. The rounds stop when no code is left.

Applied codes
   Each applied code is set with its half bit, mean(rep) and mean(repb) are read with the gate closed, and the
   gate then opens through the synchroniser so that the duty at out is read by its 50 % crossings.

Forced offset
   The plain cells are trimmed at 4 GHz with 40 and 60 % inputs while plus and minus 3 sigma is added in the
   decision, sigma being the larger of 26 mV and the rms of the seeds' thresholds.

.. list-table:: Figures of the duty bench
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - error_pct
     - Worst abs(duty at out - 50 %) over seeds, frequencies, inputs, chop states and the forced case (locked row
       duty, at most 2 %)
   * - seed_error_pct, forced_error_pct
     - The same over the seeds alone and over the forced case alone
   * - end_codes
     - Searches that ended on code 0 or 127 (row duty_end_codes, at most 0)
   * - step_error
     - Worst abs(code + half/2 - null code) in steps, the null interpolated between two adjacent measured codes
   * - offset_mv, sigma_mv
     - Largest abs(threshold) of the eight seeds, and the sigma used for the forced case
   * - kick_mv
     - Move of the plain comparator's threshold between a previous decision 20 mV above and one 20 mV below
       (row duty_kick, at most 1 mV)
   * - repb_skew_pct
     - Worst abs((mean(rep) + mean(repb)) / (2 vdd) - 0.5) at the applied codes, gate closed (row duty_repb_skew,
       at most 0.3 %)
   * - out_rep_pct
     - Worst abs(duty at out with the gate open - mean(rep)/vdd with it closed) (row duty_out_rep, at most 0.6 %)
   * - codes_run, rounds, cpu_s
     - Codes measured, rounds, and the CPU time of the bench and its simulators

The detector's ripple is not simulated, because the searches decide on the settled means. ``make duty-closed``
runs the closed trim, the whole corrector on transistors with duty_trim in Icarus through d_cosim (seed 1,
4 GHz, a 40 % input, tt, chop state 0). Its searches ended on codes 109 and 83 and it applied 96 with the half
step, which left 49.98 % at out (0.12 % from period to period). The duty bench gives the same case searches of
109 and 84, code 97 and 50.09 % at out, one step apart in the second search's last decision. The closed run took
1206 s of CPU on this machine's faster ngspice build, and about four times that on the stock build.

A broken copy shows each new row failing. With one-fin drivers on dcc_delay's largest shortening varactors the
outpath bench gave a code settling time of 789 ps at ss (row dcc_code_settle, at most 100 ps), and with the
detector's resistors at 400 kOhm the duty bench gave a kick of 13.2 mV at tt (row duty_kick, at most 1 mV). A
four-fin half-step varactor gave a half step of 0.93 % (row half_step, at most 0.3 %).

Results
-------

The duty bench at tt, ss and ff in the clean-clone sign-off of commit 4a6ec10, on the transistor-level schematic:

.. list-table:: Duty bench, schematic transistors
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - error_pct (locked row duty, at most 2)
     - 0.63
     - 8.24
     - 0.71
   * - end_codes (at most 0)
     - 0
     - 4
     - 0
   * - kick_mv (at most 1)
     - 0.25
     - 0.25
     - 0.25
   * - repb_skew_pct (at most 0.3)
     - 0.17
     - 0.23
     - 0.12
   * - out_rep_pct (at most 0.6)
     - 0.47
     - 0.85
     - 0.43
   * - forced_error_pct
     - 0.18
     - 0.13
     - 0.26
   * - worst step error at 4 and 6 GHz (steps)
     - -0.81, +0.89
     - -0.59, +0.68
     - -1.07, -0.88
   * - codes measured, rounds
     - 602, 4
     - 651, 4
     - 586, 4
   * - cpu_s (stock ngspice)
     - 872
     - 952
     - 1044

The duty row misses at ss by one case. Seed 7 at 6 GHz with a 40 % input lies out of dcc_delay's reach, its
searches end on code 127 and out is left at 41.76 %, while every other trim at ss lies within 0.60 %. At the
crossings the same case is in reach at ss_cold (doc/crossings.rst). The pin against the replica misses its share
at ss in that case (0.85 % at code 127) and for seed 8 at 6 GHz (0.76 to 0.78 % at every input), whose trimmed
duty at out still lies within 49.40 to 49.53 %. The three attempts and their analysis are in
``doc/attempts/duty-1.rst`` to ``duty-3.rst``, and the missed rows stand in signoff/pending.
