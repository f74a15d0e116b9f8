Design notes
============

Each note is a design failure met on the way: what failed, its cause and its fix. Figures are from the named
bench on the transistor-level schematic unless a note says otherwise.

Charge pump and PFD
-------------------

PMOS source in triode at the top of the range
   At vctrl = 0.45 V at ss the matching loop drove the PMOS gate to 0.11 V. The 4-fin LVT steering switches
   dropped 0.16 to 0.24 V at 40 uA. The switches are now SLVT of 8 fins (NMOS) and 12 fins (PMOS), and the main
   PMOS source has 32 fins.

Replica node 22 mV off vctrl at the bottom of the range
   At vctrl = 0.15 V at ss the matching amplifier's PMOS input pair sat in triode over its LVT NMOS mirror. The
   mirror is SLVT at 0.25 uA a fin, with a second stage (NMOS into a PMOS diode) so that the PMOS gate is a diode
   voltage.

Pump current 12 % high
   The pump gave 45 uA where 40 uA was set, because the drain voltages of the mirror diodes and the DAC segments
   differed. The DAC sum diode has 9 fins instead of 8.

Preset too slow
   The preset took 406 ns at tt, because the follower had about 1 mS of transconductance behind a 500 Ohm pass
   gate. The output mirrors are 40 times, the tail rises to 20 uA while pre is high, and the pass gate is a
   48-fin SLVT device (92 ns at tt, 173 ns at ss in the pump bench).

Time step too small at the enable edge
   The down-current run stopped with a 20 ps maximum step at the en edge. The current runs drive the pump's
   switch inputs from sources and use a 50 ps maximum step, and runs that hold the PFD use 5 ps.

CPU time not printed
   ``rusage totcputime`` printed nothing, and ngspice's ``shell`` splits its arguments at commas. The pump bench
   is a Python command bench, which adds its children's CPU time to its own.

Calibration step too slow at ss
   At ss C1's inner node was still 13 mV short of vcal 90 ns after the calibration step, with a time constant
   of about 40 ns, where the logic waits 20 reference cycles (80 ns). At vcal (0.43 V) the 8-fin
   input pair of the preset amplifier needed so much source-gate voltage that its tail source kept about 55 mV
   at vdd = 0.665 V, and the 40 times output mirrors gave about 2 mS into C1 (84 pF). The input pair has 32
   fins and the output mirrors are 80 times, which lets the preset draw up to about 1.6 mA at ff. The step now
   settles in 56 ns at ss (pump bench).

Pump currents read before the replica loop settled
   The pump bench read a 2.02 % mismatch at ss at N = 16 and k = 0, and the worst was at vctrl = 0.30 V, not
   at the ends of the range. At 16 uA the replica loop rings for several nanoseconds after vctrl moves, and the
   5 ns segments ended inside that ringing. A segment that follows a step of vctrl lasts 15 ns.

Ring ripple in the leakage figure
   The vctrl leakage read 112 nA in one run at tt and -154 nA in the next, because the ring's V-to-I gates
   carry microamps of ripple at the ring frequency, and a 1 ns window is not a whole number of cycles. The
   pump and ring currents also take about 2 ns to settle after a step of vctrl. Each vctrl level is held for
   6 ns, and the leakage is averaged over the whole ring cycles of the last 3 ns.

PFD dynamic nodes past the rails
   With a maximum step over 3 ps, decks that hold the PFD stopped with "timestep too small" at its clock and reset
   edges. The flip-flops' precharge node (x) and stack nodes (m, k) and the reset gate's stack nodes carried only
   wire capacitance, so each clock edge coupled through the device capacitances and drove x about 60 mV below
   ground (k moved at up to 190 V/ns), as the start-up edge had done in the bias. Storage capacitors of 0.1 fF on
   x and 0.3 fF on the stack nodes fix it. A deck of the PFD, pump, bias and filter with phase errors from -500 to
   500 ps now runs at a 5 ps maximum step at tt, ss and ff, and without the capacitors it stops at ff at a falling
   reference edge. The pump bench runs every deck that holds the PFD at 5 ps.

Operating point of the PFD at ff
   The operating point of a deck with the PFD enabled failed at ff under gmin and source stepping, because the
   flip-flops hold no defined state at DC. en is low through the operating point and rises 0.5 ns later,
   which is also the order of the start-up sequence.

Operating point with the ring parked at ff
   With ring_vco parked (en low), its supply nodes float and the operating point of the pump's current run
   failed at ff, although the ring alone converged through the transient fallback. The ring runs through the
   operating point and is parked 0.2 ns later.

Pump bench operating point at ff with the new ring
   With the temperature-compensated ring_vco on vctrl, the pump bench's lock run failed its operating point at ff
   (xbias.pm1, under gmin and source stepping), and so did its preset run once that was mended. A nodeset of the
   beta multiplier's pb and na near their running levels steers every operating point of the bench away from the
   state without current, and the preset run also sets one ring node low.

Operating point of the pump bench at ss and -40 C
   The lock run found no operating point with ss devices at -40 C (ss_cold in the crossings study), although the
   bias nodeset holds at every locked corner. With the PFD in the deck the solve failed at xbias.pm1, also with
   an .ic on the slip flag and the flip-flop, with vctrl held by a source, and with every other node named. It
   converged only with vctrl left free, which the lock run cannot use. The flip-flops hold either state at DC
   while en is low, and that leaves the solve too weak at ss_cold. The preset run's solve failed there as well
   without the PFD, with vctrl and C1 held at vdd.

   Each run that holds the PFD now starts from a state that the bench solves first, in the same deck with the
   PFD's outputs driven at their reset levels (up and dn low, upb and dnb high). The leakage and lock runs start
   from those node voltages with ``uic``, with every logic node of the PFD named in its state after a reset. In
   the preset run en stays low, so the PFD is replaced by its reset levels throughout, and an .ic names every node
   from the same start, solved there with a 1 GOhm shunt on every node, because with ``uic`` its time step
   collapsed at 36 ps at tt under the run's 100 ps maximum step. A start of the bias from zero was not used,
   because it takes 110 to 190 ns on the osc bench's supply ramp. Note that ``uic`` starts the devices' inner
   nodes at zero, because ngspice ignores an .ic on them. The leakage figures moved by up to 0.9 nA at tt and 2.0
   nA at ss (at vctrl = 0.15 V, the first window, which closes 7.5 ns after the start), so the static phase offset
   moved from 0.25 to 0.29 ps at tt and from 1.50 to 2.03 ps at ss. Whether that window still holds part of the
   start was not checked. The preset run of the bench before this change also failed its operating point at the
   locked ff corner, at xbias.pm1, and the new start runs there.

Bias
----

Time step collapsed during the supply ramp
   bias_beta stopped with "timestep too small" near 0.3 V of a supply ramp, because the regenerative start-up edge
   ran on nodes that carried only wire capacitance. The start-up pull-up is fed from en, and pb and na carry
   100 fF and 50 fF.

Preset run stopped on the supply ramp at ff
   The pump bench's preset run started on a 20 ns supply ramp with a 100 ps maximum step, and at ff it stopped
   with "timestep too small" at about 8 ns, at a bias node, while the bias started. Whether it stopped depended
   on small changes in the pump, so the cause was not isolated further. The run now starts from an operating
   point with vctrl and C1 held at vdd, the state that power-up leaves, and pre rises 1 ns later. The osc
   bench still starts the bias on a 100 ns supply ramp.

Unit current 36 % high at ss
   The resistor node sat at 0.226 V against 0.166 V, because the LVT output mirror needed so little gate drive
   that the amplifier output reached its tail node. The output and iunit mirrors are single-fin RVT stacks, the
   input pair is an 8-fin subthreshold pair and the loads are stacked. The node is within 0.7 % of vdd/4 at every
   corner.

Ring oscillator
---------------

Ring output lost in the slow bands at ss
   The ring swings only to its starved rail (about 0.3 V), below the trip point of an inverter on vdd. The first
   buffer inverter is AC-coupled and biased at its own threshold through a resistor.

Band steps of 10 to 14 % near band 0
   A binary capacitor bank over a fixed current spaces the bands as 1/C. Fixed-current legs switch off as the code
   rises, and the worst step is 6.6 % at tt.

Band 15 at ff too fast
   Band 15 at ff ran 1.5 times faster than at tt and fmin failed, because the resistor-set current and the ideal
   capacitors move together over the corner. The vpre span was widened to 3.3 to 8.2 GHz at tt.

Loop variables lost in the osc bench
   Every ``tran`` opens a new plot in ngspice, so scalars set before it were lost. They are kept in the const plot
   and results are copied out of each transient's plot.

Band frequency 6.4 % faster at 125 C than at -40 C
   With the band held, band 7 at tt ran at 5.15 GHz at -40 C and 5.49 GHz at 125 C at vpre. At a fixed current
   the ring itself runs faster when hot, because its starved rail vr settles lower as the thresholds fall, and
   the resistor-set fixed current rose as vr fell. The always-on share of the fixed current is now a resistor
   beside a two-high SLVT PMOS stack with its gates at vss, which is held by mobility at that overdrive, so its
   current falls as the die warms. The legs that the band code removes are a resistor, a degenerated SLVT leg
   gated at 3/7 of vdd and a V-to-I leg each.

Drift 2.08 % at ss
   With the cold-current stack at 34 fins, band 5 at ss moved 2.08 % from -40 to 125 C at vpre. The drift rose by
   about 0.4 % a band, from -3.5 % at band 0 to +2.8 % at band 15 at tt (drift bench), because the ring's own
   drift at a fixed current is larger in the slow bands, where the bank capacitance dominates. The search at ss
   picks among the six fastest bands, where the slope is steepest. The stack has 35 fins, which lowers every
   band's drift by about 0.2 %.

Band step 7.01 % at ss
   Steps that carry into bit 1 were about 0.3 % larger than steps that set bit 0, because the bit 0 weight leg and
   V-to-I leg have 1 and 2 fins where their binary share is 1.5 and 2.5. Rfast0 is 9.34 kOhm instead of twice
   Rfast1 (8.95 kOhm overshot and made the step from band 0 the largest, at 7.003 %).

osc bench over 4 minutes of CPU
   The osc bench took 257 s at tt and 280 s at ff, and up to 340 s on a loaded machine. Each level is measured over
   five periods instead of six, with a maximum step of 1/42 of the fastest period of the band before.

Band step and gain at the crossings
   With ss devices at -40 C and 0.665 V (crossings study, osc bench) the largest band step is 7.79 % and the
   least usable gain 1.46 GHz/V, against 7 % and 1.8 GHz/V. The bank's span widens when cold (band 0 faster,
   band 15 slower than at 125 C), and the V-to-I PMOS is below threshold at vctrl = 0.45 V. With ss devices
   and passives 0.8 times nominal the step from band 14 to 15 is 7.07 %. Not mended yet, listed in
   signoff/pending.

Divider
-------

TSPC outputs glitched through mid-rail
   The clock NMOS of a TSPC output stage turned on before the precharged node had discharged. The output PMOS has
   3 fins against a 1-fin NMOS stack and the discharge stage has 3 fins, so the dip stays above about 0.49 V.

Main counter counted 4 with M = 5
   Charge stored on an input stage's PMOS stack leaked onto its output node while an input fell with the clock
   high. Every logic input stage has its clock PMOS next to the output node.

Operating point failed at ff
   TSPC outputs float while the clock is low, so the DC operating point at -40 C failed. The divider bench starts
   from a supply ramp with ``uic``, which is also a real power-up.

A ``<`` in a control expression
   ngspice read a ``<`` in a ``.control`` expression as a redirection. The benches use ``lt``, ``gt`` and ``eq``.

Slow end never run
   The divider bench ran from 5 GHz to 16 GHz behind a small inverter, never at the slowest band's lowest
   frequency at ss and 125 C (2.09 GHz), where the TSPC nodes hold longest. It now clocks the divider through a
   copy of the ring's output buffer, fed with a sine of the ring node's swing through the source resistance
   (rsource), and checks every ratio at 1.8, 5 and 15 GHz at every corner.

Time step too small in the divider bench
   With a maximum step of 4 ps the divider bench stopped with "timestep too small" after 39 ns at ff, and with
   5 ps after 48 ns at tt. No tolerance, integration method or source shape helped. A deck of the ring buffer
   copy alone stopped the same way at 10 ps and ran through without its output stage. The bench uses 3 ps up
   to 5 GHz and 1.5 ps at the top, so the slow end takes most of its CPU time.

Ratio changed after div fell lost a swallow at 15 GHz
   With the ratio pins changed just after div fell, at the first counter edge of a period, the first period at
   15 GHz and ss kept the old swallow count (N = 19 gave 18 clock cycles), because mc for the state after 100
   must settle within three clock cycles of that edge. The bench's sequencer changes the pins just after div
   rises, while mc is low for every ratio, and every ratio then divides correctly from its first period. The
   logic's ratio register must load on div's rising edge for the same reason.

Power-up pulse moved the ratio sequence
   At 15 GHz and ss the pulse on div during the supply ramp was partly counted, so the sequencer left N = 16
   in its first period and 16 was never checked. The count starts at the eighth source cycle, after that pulse.

Sequencer stuck at N = 16 after the first run
   ddt(v(cycles)) in a B source kept the first run's slope after the phase source was altered, so the 5 GHz run
   counted 1.44 a div pulse instead of 4. The count is driven from a frequency source set with the phase.

Ratio pins at -10 V
   A pwl table in a B source continues its last segment past its last point, so the sequencer drove m0 and s0
   to -10 V and the divider stopped. Every table ends on a flat point, and the measurement fails a run whose
   pins leave the supply range by more than 20 %.

Output path and corrector
-------------------------

dcc_delay lost pulses at ss at code 0
   One node a side carried the whole 60 ps shift and could not finish its swing. Each side is split over two loaded
   stages, and the code is decoded as sign and magnitude, so code 64 leaves every varactor off.

dcc_delay operating point at ff
   The shared varactor-driver nodes were only weakly defined at DC at -40 C for codes 63 and 65. Each shared node is
   an inverter of code6, which also drives the one-step varactor.

Singular BSIM-CMG nodes in a varactor
   The operating point of a deck with dcc_delay failed at tt because a varactor with drain tied to source leaves
   internal nodes singular. Decks that hold dcc_delay set ``.options rshunt=1e12``.

Lengthening step too small
   The lengthening step was 0.68 ps against 0.9 ps for shortening, because the LVT weak pull-down was too strong.
   It is RVT.

chop_comparator followed its chop phase
   The SR latch's input load depended on its state, an offset larger than the 2 mV test input. Inverters were added
   on both latch outputs before the uncrossing, and the latch is a NOR latch.

out_buffer runts at ss
   At ss the output NAND and a 16-fin driver were too slow into 50 fF, giving a 58 ps phase and turning a 40 % input
   into 18.9 % at rep. The NAND has 8 and 14 fins, the driver 40 fins and the dcc_delay output 8 fins.

Shortening reach 46.4 ps at ff
   dcc_delay shortened the high phase by 46.4 ps at ff against 47 ps (25 ps for a 60 % input at 4 GHz plus the
   3-sigma comparator offset), because at ff the capacitors are 0.8 times nominal and the weak pull-ups are
   fastest. Bits 3 to 5 of the shortening varactors are about 3 % above binary (9, 17 and 33 fins in the first
   stage, 8, 16 and 33 in the second). The reach is 47.8 ps at ff, the step 0.86 ps at tt, and the high phase
   still rises with the code across the largest carries (31 to 32 and 95 to 96) at every corner.

Operating point of the outpath bench at ss and -40 C
   With ss devices at -40 C (ss_cold in the crossings study) the outpath deck found no operating point, with
   singular varactor nodes in dcc_delay and then NaN at every node, although it sets ``rshunt``. Removing
   dcc_delay or the comparators did not help, so the solve is weak in the drivers as well and no single block is
   the cause. The deck now starts with ``uic`` on a 100 ps supply ramp, as the osc and divider benches do, and
   names every duty_detector's capacitors at their settled levels (mid-supply, and the comparators' inputs 2 mV
   either side), because their 20 ns time constant would otherwise outlast the run. Every measured window opens
   at 0.2 ns or later, and the decision level is half the supply's peak instead of its first point.

Outpath figures missing at ff_rc_high
   The crossings tables listed no figures for the outpath bench at ff_rc_high, with an empty log, although the
   run finished with every row met. The tables had been written while the run was still going, and signoff
   writes a run's log and values.csv only when the run ends. The tables are written after every run has ended.

Swap did not cancel the comparator's offset
   chop_comparator toggles its chop phase on every falling clock edge, and the trim clocked it once a decision.
   Each search therefore saw the latch offset alternate in sign, and the seven decisions of the first search left
   the swapped search in the other chop phase, where the swap and the chop together leave the offset's sign as it
   was. Both searches then saw the same offsets and the mean kept them. duty_trim now clocks the comparator twice
   a decision and reads the second result, so every decision read is made in one chop phase and the swapped
   search sees the latch offset with the opposite sign.

Comparator offset beyond the plan's 3 sigma
   The plan took the comparator's 3-sigma offset as 3 x sqrt(2) x sigma_vth (64 mV) from its input pair alone. With
   every transistor drawn at sigma_vth, the eight seeds of the duty bench give thresholds of up to 77.5 mV at tt
   (seeds 7 and 8), because the latch pairs, the precharge devices and the input crosses add their own. A search
   must reach that offset on top of the input's error, and at 4 GHz the searches of seeds 7 and 8 ended on code 0
   or 127 at tt. This is not fixed.

Offset left after the swap
   The thresholds with swap low and swap high do not mirror each other: their mean in one chop phase is 0.5 to
   10 mV (seed 8) at tt, where the plain cells give 0.5 mV. The input and chop crosses are NMOS pass gates at half
   the supply, whose on-resistance moves by tens of percent with 15 mV of threshold, and the kickback of the latch
   flows through a different pair of them in each swap state and chop phase. That residual stays in the applied
   code (up to 1.4 % of duty) and is not fixed.

Trim left out above 50 %
   With the plain cells the detector's null, where the mean of rep over a period with the gate closed equals half
   the supply, left out at 50.54 and 50.85 % at tt (4 and 6 GHz) and 51.00 and 51.47 % at ss, and the duty bench
   trimmed every seed and input to between 50.45 and 52.96 % at tt. rep's mean is about 1 ps of high phase short
   of its half-supply crossings, because its edges are not straight ramps, and the closed gate loads the
   corrector's output less than the open one, which raised the mean of rep by 1.1 to 1.4 mV. The replica's NAND
   pull-up (Np_m1) has 7 fins against the gate's 8, which delays rep's falling edge by about 1 ps. The null then
   leaves out at 50.00 and 50.01 % at tt, 50.25 and 50.20 % at ss and 49.69 and 50.00 % at ff. The duty detector's
   gain bench copies the replica with the same sizes.

out stuck high at code 127 at ss
   At ss, seed 7, with a 40 % input at 4 GHz, code 127 left out high for more than a period when the duty bench read
   its span, so the lengthening side runs one pulse into the next there. The searches of that seed end on code 127
   at ss. This is not fixed, and the ss run of the duty bench stopped at that step after it had computed every trim.

Shortening side spread with an RVT pull-up
   The shortening reach spread from 47.8 ps at ff to about 72 ps at ss with the LVT weak pull-ups, so a reach of
   51 ps at ff and a step of 1 ps at ss could not both hold. In trial runs of dcc_delay alone on the outpath
   bench's sources, a two-fin pmos_rvt pull-up spread further (26.1 ps at ff, 41.0 ps at ss) and a one-fin one lost
   the pulse at code 0 at ss. The shortening nodes now fall through a weak nmos_rvt pull-down into NMOS varactors,
   as the lengthening nodes do, on nodes of the other polarity, and both sides spread alike.

Shortening reach 42.6 ps with two stages a side
   With both sides on weak RVT pull-downs and two loaded stages a side, the trial runs gave 42.6 ps of shortening
   and 49.6 ps of lengthening at ff. Each shortening node drives a lengthening stage, whose strong pull-up switches
   early in the fall, so a fin there costs less delay. A third shortening stage with a two-fin pull-down adds about
   0.3 of a step a fin, and the restores after the lengthening nodes have three-fin pull-downs, which lower their
   threshold.

Lengthening stages in a row lost the pulse at ss
   With both lengthening stages placed first, separated by one restore, code 127 at ss left xl2 at 0.34 V and out
   without a pulse, because the restore of the slow first node drove the second weak pull-down too late to finish
   within the low phase. The stages alternate, shortening then lengthening, with a buffer between the pairs.

Weaker pull-down devices lost the pulse at ss
   A weak pull-down of nmos_rvt in series with nmos_lvt, and an nmos_sram pull-down, each lost the pulse at ss at
   code 0 or 127. The weak pull-downs stay single nmos_rvt devices.

Decoders settled in 290 ps at ss
   With one-fin nor gates ahead of the 16-fin drivers of the largest banks, the move from code 64 to 0 left ns5
   outside 5 % of its rail for 289 ps at ss. The nor gates of bits 4 and 5 have 2 and 4 fins, and ts 8, so the
   slowest node settles in 62.6 ps at ss (outpath, ss, commit 564fd11, transistor-level schematic).

Code 63 one third of a step below 64
   The unit load on the first shortening stage alone gave 0.29 ps between codes 63 and 64 at ff. The unit has one
   fin on each of the three shortening stages, as a step has.

Half step 0.49 ps at ss
   The one-fin LVT half-step varactor added 0.49 ps at ss in the outpath bench, against 0.5 ps. It is RVT, which
   adds 0.43 ps, 0.48 of the step there (outpath, ss, commit 564fd11, transistor-level schematic).

Steps above 1 ps at an end and a carry
   With four-fin pull-downs in the lengthening restores, the step from 126 to 127 was 1.40 ps at ss, because the
   lengthening node nears the end of its swing, and the carry from 31 to 32 was 1.05 ps at ff. The restores have
   three fins and bit 5 of the third shortening stage has 31 fins. The step from 126 to 127 at ss is still 1.11 ps
   (outpath, ss, commit 564fd11, transistor-level schematic), and this is not fixed.

High phases read to six digits
   A measure keeps six significant digits, so a high phase read after 10 ns had only 0.01 ps of resolution, too
   coarse for a half step of 0.4 ps. The outpath deck interpolates the crossings of dclk from its time points.

Chop state alternated between spaced decisions
   With one clock a decision and the chop toggling on every clock, both searches saw the same sequence of chop
   states, and the mean kept the offset. The chop state now toggles on the falling edge of swap, at the end of
   each trim, so both searches of a trim see one chop state.

Pin and replica split two stages before the pins
   The gate's NAND and the 40-fin driver sat after the split, and the trim can't see their mismatch (about 0.5 %
   of duty per sigma at tt). repb came from the replica's NAND. The split now lies at the last stage: a chain of
   three inverters from clk ends in repb, and the pin and the replica are each one NOR2 of repb and the enable.

NOR2 output followed repb's edges
   With one 36-fin inverter from clk to repb, the stack PMOS of the two NOR2 stages at 64 and then 96 fins moved
   the repb skew from -0.6 to +1.5 % at 6 GHz (tt), because repb's edges were too slow for the NOR2 to switch at
   a fixed point of them. The chain of three inverters at a fanout of about 3 holds repb's edges at 4 to 5 ps at tt.

Pin settled for eight periods after the gate opened
   The latch's one-fin output drove the 200 fins of the pin stage's enable inputs, and out took about 1.3 ns to
   reach its duty after the gate opened (tt, 6 GHz). The enable is buffered by en (2 fins) and enb (24 and 12
   fins), and out reaches its duty from the first pulse. The pin stage's pull-down on enb has 8 fins, because it
   only holds out low while the gate is closed.

Duty at repb moved with the gate state
   The pin stage's Miller load on repb is larger while out switches, and repb's duty moved by 0.31 % at 6 GHz
   (tt) when the gate opened. A 160-fin pull-up against a 64-fin pull-down in the chain's last stage brings the
   move at rep to 0.04 to 0.12 %.

Mean of rep below its crossings
   rep's rising edge through the PMOS stack is not the mirror of its falling edge, so its mean lies 0.06 to 0.44 %
   of duty below its half-supply crossings. The pin stage's pull-down has 96 fins against the replica's 85, so
   that out's crossings match the mean of rep at the detector's null, and the replica's 85 fins set the repb skew
   near zero.

Mismatch after the split beyond its budget
   With every transistor of out_buffer drawn at 15 mV (seeds 1 to 8, ss, 6 GHz, code 64, a deck of out_buffer
   behind dcc_delay on the transistor-level schematic at 76169c2) the repb skew reaches -0.54 % against 0.3 % and
   the pin against the replica 1.24 % against 0.6 %. Each pin-stage or replica-stage
   transistor that repb drives moves the duty by about 0.2 % per sigma at tt, because 15 mV moves the stage's
   current by about 5 % and its output delay is 8.5 ps. A larger stage is limited by its own drain load. This is
   not fixed.

Offset left after the swap from kickback
   With the chop state held, the mean of the swap-low and swap-high thresholds in one chop state still reached
   -2.0 mV (seed 3) and +1.25 mV (seed 6) at tt. The latch's kickback flowed through the swap cross, whose pass
   gates' on-resistance mismatch leaves an error that swaps with the cross's devices and not with the sign of
   the input. 20 fF at each node between the two crosses now supplies that charge, and the residue is within
   0.13 mV for seeds 0 to 8 at tt and ss (single decisions on the transistor-level schematic at 76169c2).

Wider enable devices left the pin spread
   The figures in this note and the next four are the spread over seeds 1 to 8 at ss and 6 GHz, code 64, from
   decks of out_buffer behind dcc_delay with every out_buffer transistor drawn at 15 mV. The out_buffer netlist
   of the transistor-level schematic at c13d1ca was run with the sizes and flavours named, and the spread is the
   standard deviation over the seeds. With the always-on enable PMOS of both NOR2 stages at 576 fins against the
   192-fin switch, the pin against the replica spread by 0.71 % against 0.76 % before. slvt devices in both
   stages took it to 0.60 %. The switch devices that repb drives carried most of the error.

Slow falling edge at repb
   The chain's last inverter pulled repb down with 64 fins against 565 fins of NOR2 gates, so a threshold shift
   in a switch device moved its edge by the shift over a slow slope. An slvt chain from cc on (96/64 and
   256/160 fins) took the pin spread to 0.48 % and the repb skew spread from 0.20 to 0.13 %. A NOR2 one and a
   half times as large (288-fin switch, 864-fin enable device) behind 128/96 and 384/224 fins gave 0.41 %, with
   seed 6 still 0.68 % from the plain cell.

Larger stages stopped helping at the switch pair
   At twice the original size (384-fin switch, 768-fin enable device) behind 192/160 and 640/448 fins, the pin
   spread was 0.35 % and seed 6 lay 0.59 % from the plain cell. A sharper repb (768/640 fins behind 256/192)
   moved seeds 3, 6 and 7 by less than 0.02 % against the 1.5 times stage behind 512/384 fins, and a 192-fin
   switch behind the same repb was 0.1 % worse. In seeds 6 and 7 the pin's switch and the replica's switch
   differ by 48 and 53 mV, and those two seeds set the worst case. A larger stage also carries a larger drain
   load, so its delay into 50 fF and the error of the switch pair fall only slowly with size.

Switch at the supply
   With the switch PMOS at the supply and the enable device next to the output, seed 6 lay 0.72 % from the plain
   cell against 0.59 %, so the enable device stays at the supply.

Pin offset of the plain cell
   With a 256-fin pin pull-down against the replica's 232, the plain cell read +0.02 % at ss and 6 GHz, and the
   seeds spread from -0.47 to +0.59 % around it. The pin pull-down has 264 fins, which moves the plain pin to
   between -0.05 and -0.01 % at tt, ss and ff, at 4 and 6 GHz, and centres the worst seeds.

Mismatch after the split within its budget
   With the slvt stage at twice the size, the repb skew and the pin against the replica read as below over seeds
   1 to 8 (standard deviation over the seeds and the worst seed, code 64, a deck of out_buffer behind dcc_delay
   on the transistor-level schematic at 9315eea). The budget is 0.3 % for the skew and 0.6 % for the pin at ss
   and 6 GHz.

   ==========  ==================  =================
   run         skew sd/worst (%)   pin sd/worst (%)
   ==========  ==================  =================
   tt, 6 GHz   0.06 / +0.09        0.21 / +0.33
   ss, 6 GHz   0.10 / -0.20        0.35 / +0.54
   ff, 6 GHz   0.04 / +0.08        0.15 / -0.25
   ss, 4 GHz   0.07 / -0.13        0.24 / -0.37
   ==========  ==================  =================

   The pin's margin at ss is set by the two switch PMOS devices (seeds 6 and 7), as in the note above. The
   larger chain and stages raise the supply power of the same deck (dcc_delay, out_buffer and duty_detector at
   tt and 6 GHz with the gate open) from 0.60 mW at c13d1ca to 1.18 mW.

Chop state alternating with each decision
   duty_trim now clocks the comparator once a decision, and the chop_comparator in this tree still toggles its chop
   state on every falling clock edge, so both searches see the latch offset in the same alternating order and
   their mean keeps it. The duty bench gives a trimmed duty of up to 5.65 % off 50 %, applied values up to 17
   steps from the null (seed 3, 4 GHz, 60 % input) and four searches on an end code (duty bench, tt, d831792,
   transistor-level schematic). The comparator's chop state must change only on swap's falling edge, which this
   tree does not hold yet.

repb skew and the pin against the replica
   At the applied codes (mean(rep) + mean(repb)) / (2 vdd) reaches -1.23 % of 0.5, and the duty at out with the
   gate open lies up to 1.81 % below mean(rep) / vdd with the gate closed, against budgets of 0.3 % and 0.6 %
   (duty bench, tt, d831792, transistor-level schematic). This is not fixed in this tree.

dcc_delay's largest lengthening bit short at ss
   At ss and 6 GHz the figure mean(rep) - mean(repb) reads +8.3 mV at code 92, +31.5 mV at code 95 and +11.4 mV at
   code 96 (seed 6, 40 % input, duty bench code runs, transistor-level schematic), so the 32-step load is about
   three steps short of bits 0 to 4 together and the figure falls across the carry. A search whose crossing lies
   there ends up to three steps from the null. This is not fixed in this tree.

Duty bench
----------

Code runs read a pulse before the varactors settled
   The first pulse after a code move read up to 1.3 % of duty short at 6 GHz (code 10 to 63 with a 60 % input,
   seed 1, tt), and the pulse after it about 0.4 % short, because dcc_delay's one-fin decoders take about 200 ps to
   empty the largest varactors. A code now moves 200 ps after the source's falling edge of the last pulse
   measured, and the pulse measured for it is the first whose source edge comes 220 ps or more after the move.
   Against runs that hold one code for thirteen periods, the mean of rep then agreed within 0.1 mV, except after
   the largest jumps (2.1 mV from code 80 to 127 at 6 GHz). That takes two to four periods a code, where two were
   planned, and with both starting chop phases the bench costs about 18 minutes of CPU a corner against the
   planned 7.

Code runs read rep with the gate open
   The first code runs kept the gate open, and the closed trim at tt (seed 1, 4 GHz, 40 % input) then read vp - vn
   of -20.1 mV at code 76 where those runs gave -18.3 mV for the mean of rep. The pin's gate loads the corrector's
   output differently when it switches, and the mean of rep read 1.1 to 1.4 mV higher with the gate open. The code
   runs of the searches now keep the gate closed, as the trim does, and the duty at out is read in a separate run
   of the applied codes with the gate open.

Code runs stopped on a vanished pulse
   At ss a 50 % input at 6 GHz leaves no pulse at rep at code 32, which the first search visits, and the bench
   stopped there. A period without a crossing at rep now reads as a level, its mean taken over the period, which
   is what the detector sees. out must still show a whole pulse wherever its duty is read.

Time step too small at a code edge
   About one code run in twenty stopped with "timestep too small" at the source node during a code edge at a 5 ps
   maximum step. Such a run is repeated once at 2.5 ps.

Comparator runs stopped at the first clock edge
   With a maximum step of 10 ps or more every comparator run stopped with "timestep too small" at the first clock
   edge, with or without an operating point and with trap or gear. The comparator runs use 5 ps and decide once
   each, from a chop phase set by initial conditions, so that a run lasts 0.35 ns.

Comparator runs stopped in a decision at large steps
   With a maximum step above about 10 ps every threshold run stopped with "timestep too small" at vp, vn or dec
   within 100 ps of a clock edge, and a run at 5 ps throughout would cost about 150 s of CPU for each microsecond
   of the eight seeds. The default chgtol of 1e-14 C lets the fF nodes of the comparator take steps far longer
   than its regeneration, and the step that lands in it never converges. With chgtol at 1e-17 C the steps shrink
   ahead of each decision, and the threshold runs finish with 1 ns steps between decisions (about 80 s of CPU at
   tt for nine comparators over 33 decisions each). A run that still stops is repeated with time points every
   10 ps around every clock and swap edge.

repb leads rep by up to 28 ps at ss
   The mean of repb over the period centred on rep's pulse took in one of repb's neighbouring edges at ss and
   6 GHz, because repb comes from a fast node ahead of the replica's driver. Each of rep and repb is now taken
   over its own pulse, with the rest of the period at its rail, so that neighbouring pulses at other codes stay
   out as well.

Figures predicted across dcc_delay's carries
   The first duty bench rounds predicted the figures of unmeasured codes by interpolating, or extending, the
   measured ones. At 6 GHz with a 60 % input code 24 then read -19.6 mV against -58.0 mV predicted (seed 1, tt),
   because the figure bends below code 32, and at ss code 95 read +31.5 mV against -0.2 mV predicted (seed 6,
   40 % input), because it lies 20 mV above code 96. Figures are now interpolated only between measured codes of
   one segment (0 to 32, 33 to 63, 64 to 95 and 96 to 127), and a search may decide on any other figure only
   after it has been measured. Within the segment from 33 to 63 an interpolation still missed code 46 by 25 mV at
   ss (seed 2, 60 % input, 6 GHz), so the probes sit at both ends and in the middle of the inner segments (32,
   33, 48, 63, 64, 80, 95 and 96) and the margin is 50 mV.

Two periods a code at 6 GHz
   A pulse's falling edge leaves dcc_delay 100 to 200 ps after the source's, so the next code can move only then,
   and with two periods a code at 6 GHz the decoders had 60 to 110 ps before the measured pulse's rising edge.
   Code 33 after code 28 then read 33 mV low against a run at three periods (seed 1, 60 % input, tt). The code runs
   give each code three periods. Even decoders that settle in 100 ps need two periods at 6 GHz, because at ss a
   pulse spends more than a period in dcc_delay.

Duty bench over its CPU budget
   The duty bench takes 784 s of CPU at tt, 899 s at ss and 1425 s at ff against 420 s a corner (da1a77b, three
   ngspice runs at once on a shared machine). At tt that is 569 s in code runs (832 codes, three periods each),
   88 s at the applied codes, 109 s in the threshold run and 18 s in the logic and the bench, and a code costs
   about twice as much at ff. Each case needs about 20 measured codes: eight probes per input, and about four codes
   near each of its four crossings (two searches in each of two chop states), because figures interpolated across
   dcc_delay's carries miss by up to 25 mV at ss and a decision nearer than the 50 mV margin is measured. This is
   not fixed.

   With settled readings at eighty steps a period, four probes and a 6 mV margin the bench measures about 600
   codes a corner and takes 872, 952 and 1044 s of CPU at tt, ss and ff on the stock build (4a6ec10; a third more
   in the sign-off at 9c0f18b on a busier machine). The finer step costs about twice the time points a code, and
   the fewer codes pay for most of it. This is still more than twice the plan and stands in signoff/pending.

Code moved before the pulse had left the twelve-stage dcc_delay
   At ss the first code run stopped (seed 1, 4 GHz, 60 % input, code 95), because the pulse before a move left
   the new twelve-stage dcc_delay more than 210 ps after the source's fall: its latency at ss and the 26 ps that
   code 95 adds took longer than the old cell's. A code now moves 320 ps after the source's fall, which still
   leaves the decoders about 100 ps before the next measured pulse enters at 6 GHz.

Prediction missed by 25.4 mV on the twelve-stage dcc_delay
   At tt the bench stopped at seed 7, 6 GHz, 60 % input, where the figure of code 47 interpolated from codes 33
   and 48 missed the measured one by 25.4 mV, against half of the 50 mV margin. The margin is 80 mV, so that more
   codes near a decision are measured, and a miss beyond 40 mV still stops the bench.

Case out of reach stopped the bench
   At ss the bench stopped where the figure of seed 7 at 6 GHz with a 40 % input stayed below zero at every
   code: the corrector shortened that pulse to about 30 % at code 64, and code 127 still left it 5.6 % short.
   Such a case is now read at codes 0 and 127 and has no null, its searches end on an end code, and the bench
   counts it (out_of_reach) instead of stopping.

Readings three periods after a move still carry earlier pulses at 6 GHz
   The duty bench gave an out-against-rep figure of 1.79 % at tt, where a deck of the same seed-8 out_buffer
   alone, held at code 64 for eight periods, gave -0.45 %. Rerunning the bench's applied-code run of seed 8 at
   6 GHz showed the pulses at out and rep moving from period to period by up to 2.6 % of duty at one code after
   a change of the input's duty (51.09, 48.44 and 48.84 % at out for three 50 % pulses after a 60 % one), with
   out 0.65 % below rep in every period. The reading three periods after a move therefore carries the earlier
   pulses, at 6 GHz by about 1 % of duty, and the duty, repb-skew and out-against-rep figures of the bench
   include it. The two notes below give its causes and the fix.

Pulse widths read 1 % of duty off at a 5 ps step
   The code runs' 5 ps maximum step read the pulse widths at rep up to 0.9 ps short at 6 GHz, alternating from
   period to period, although trap's error control held every step. At tt, seed 8, a 50 % input and code 62,
   mean(rep) - mean(repb) read -9.6 % of vdd at 5 ps, -7.49 % at 2 ps, -7.62 % at 1 ps and the same at 0.5 ps,
   and dclk's pulse alone was 0.85 ps short at 5 ps. A tighter trtol or reltol at 5 ps did not help. The interpolation
   misses of up to 25 mV, the code run that read code 33 low and the out-against-rep figure of 1.79 % came from
   this and from the next cause, not from the circuit. The code runs and the closed trim step at one eightieth of
   the period (2.08 ps at 6 GHz, 3.1 ps at 4 GHz), within about 0.2 % of duty of the 1 ps runs (0.39 % of vdd in
   mean(rep) - mean(repb) at ff, 4 GHz, seed 2).

Readings after a code move or a change of input
   With the step fixed, the first pulse that enters dcc_delay after a code move still lags the settled figure by
   about 0.13 % of vdd for every code of the move at ss (seed 1, 6 GHz, 60 %: 2.5 % from code 64 to 48, 0.3 % from
   40 to 44), and a move of 31 codes towards a merging pulse left it 13 % off (64 to 95, 50 % input). The second
   pulse lies within 0.15 % except next to a merge, and the two pulses in flight during the move read up to 6 % of
   duty short. After a change of the input's duty the first pulse read 1.4 % long and the second 0.25 % (tt,
   6 GHz). The code runs read the first pulse that enters after a move of one or two codes, the second after a
   larger move and the third after a change of the input's duty, which now changes with the code instead of right
   after the pulse measured before it.

Fewer probes with settled readings
   Read settled at the finer step, the figure lies on a line within each segment of dcc_delay's codes to within
   about 1 mV (ss, seed 1, 6 GHz, 50 %: code 52 against codes 48 and 63, 0.1 mV). The probes are codes 33, 63, 64
   and 95, an outer segment is measured at its two ends once a search goes into it, and the margin within which
   an interpolated decision is measured is 6 mV, or twice the largest miss seen in the case (17.1 mV at ss, seed
   1, 6 GHz, 50 %, code 70). A case needs about 12 codes instead of 18.

Loop bench
----------

Whole transistor deck too slow for a corner
   The whole deck (about 490 transistors) was run for 20 ns at tt with a 1 ps maximum step: 287 s of CPU, so
   1.2 us would take about 4.8 hours. With a 3 ps maximum step, 40 ns took 198 s, so 1.2 us would take about
   100 minutes, against 30 minutes a corner. Every BSIM-CMG device is evaluated at every step, and the step
   follows the 5 GHz edges. The loop bench therefore runs the fallback: a settling run of the transistor bias,
   PFD, pump and filter around a behavioural oscillator and divider fitted to the corner's ring, then ten
   reference cycles of the whole transistor deck started in lock. The whole 1.2 us deck stays a long run outside
   CI (``make loop-whole``).

Operating point of the whole deck
   The DC operating point of the whole deck failed under gmin and source stepping, because TSPC nodes float with
   the clock low. The loop decks start with ``uic``. The initial conditions then hold vdd as well as vctrl and the
   filter's inner node, because without vdd the filter capacitors were charged against 0 V and vctrl started at
   1.0 V.

PFD reset edge stops a large time step
   With a maximum step of 5 ps or more, a run of the PFD alone stopped at the reset edge with "timestep too small"
   at ref_in, whatever the tolerances, source impedance or integration method. The settling run uses a 3 ps maximum
   step, which ran 100 ns of the PFD cleanly. The whole deck in lock stopped the same way at ff at 3 ps, at a
   reference edge 8 ns after the first, so the whole-deck runs use 2 ps. The cause and its fix are in the note on
   the PFD's dynamic nodes under Charge pump and PFD.

Behavioural phase node lost convergence
   The settling run's excess phase was first a current of about 3e8 A into 1 F, the difference of two large
   terms. Newton's method could not meet the absolute current tolerance on it. The current is now the excess
   frequency in GHz into 1 nF, with fref subtracted before the deck is written.

Band pick loaded vpre
   Sixteen rings on the bias block's vpre pin pulled it from 0.30 V to 0.69 V through their gate leakage, so the
   first band pick chose the wrong band. Each ring's vctrl is held by its own source at the vpre of a separate
   operating point.

Ring off frequency in the whole deck
   The first run of ten cycles in lock gave a grid error of 73.8 ps, because the ring in the whole deck ran
   0.47 % faster than the preset deck at the same vctrl (div period 3981.4 ps against 4000 ps). The preset deck
   started its rings from an operating point in which the output buffer's coupled node sat at 0.379 V, against
   0.350 V in steady oscillation, and timed rises 4 to 12 of the ring output while that node settled through
   Rfb and Cac. With the cells of that loop, band 7 at 0.28 V at tt read 5.2933 GHz there and 5.3214 GHz in
   steady oscillation (0.53 % apart), while the ring's own node n3 read 5.3198 GHz over the same rises. The
   load and the drive of vctrl hardly matter: the prescaler and dcc_delay inputs in place of 3 fF moved the
   frequency by less than 0.001 %, and the loop filter in place of a stiff source by 0.007 % once the enable's
   kick on vctrl had decayed (about 20 ns). A block run reproduces the whole deck when vctrl is held by a
   source, the ring is loaded by 3 fF and started from zero with uic at the whole deck's maximum step, and
   either node n3 or the ring output after 6 ns is timed (80 periods from 10 ns at a 2 ps step gave 5.3205 GHz
   with the prescaler and dcc_delay as load, against 5.3198 GHz in the whole deck). Rises 8 to 16 of the ring
   output after a uic start still read 0.15 % fast. The model's block decks now time each ring from 6 ns after
   its start, and the loop bench measures the whole deck with the pump off at the fitted lock point and at the
   settled start, and gives that frequency to the settling run and the model.

Whole deck over 1.05 us
   ``make loop-whole`` ran the whole transistor deck at tt with a 3 ps maximum step from the preset band, a
   vctrl 15 mV above the preset and the reference started 20 ns in. It stopped at 1.05 us of 1.22 us with
   "timestep too small" at a reference edge, after about 82 minutes of CPU. What it wrote shows the loop on
   transistors locking: the phase error at the PFD fell from 908 ps at 184 ns to 3.9 ps at 824 ns and -2.4 ps at
   1048 ns, vctrl settled at 0.2821 V, and the grid error over the last ten reference cycles before the stop was
   0.33 ps. The run now uses a 2 ps step, which makes it about 1.5 times longer.

Settling run from an operating point
   With the new PFD, the settling run stopped at its first steps under ``uic`` (at 14 ps at tt, "timestep too
   small" at ref_in), and its operating point failed with en high, where the PFD's reset loop has no single DC
   state. The run now starts from an operating point with en low, which resets the PFD, and raises en 0.5 ns in.

Behavioural divider edge at time zero
   The behavioural div was placed so that its falling edge came exactly at time zero, where the operating point
   put the PFD's receivers at half supply, and the run stopped at 10 ps. The reference now starts at 2 ns and the
   div's phase is shifted with it, so that the run starts in the middle of div's low phase.

PFD stops every step above 5 ps
   The settling run at a 20 ps maximum step stopped at every edge (en, div and ref_in), and the PFD alone between
   the same sources stopped at 6, 8, 10 and 20 ps as well. Even two of the PFD's input inverters, unloaded, stopped
   at 20 ps. Wire capacitance up to 3 fF on every net, ngspice's ``cshunt`` and gear integration only delayed the
   stop, and no node left the rails by more than 50 mV before it, so the cause lies in how ngspice solves these
   devices across a fast edge, not in one node of the PFD. At 5 ps the settling run at tt still stopped after
   528 ns, at a reference edge, so it runs at 3 ps.

Parked ring doubled the settling run's cost
   The settling run carried a parked ring_vco on vctrl as its load and leakage, which nearly doubled its CPU time,
   and a parked ring does not leak as a running one does. The ring's fitted vctrl current from the block decks
   now stands in for its V-to-I gates.

Loop bench beyond CI's budget
   At tt the settling run took 277 s of CPU for 200 ns at 5 ps, and the model's settling time from a 3.5 % error
   is about 0.82 us (1.27 us at ss), so at the 3 ps that the PFD needs the run costs about 40 minutes at tt. The
   whole deck took 440 s for 30 ns at 2 ps (free run with the pump off), so the run in lock with its phase step
   costs about 1400 s and its two free runs about 800 s. With the block decks the bench needs about an hour and a
   half of CPU a corner, against about 120 CPU minutes for the whole of CI on a machine of two cores. The bench is
   a long run (``make loop``), and the loop rows stand in ``signoff/pending``. The runs took 61 minutes of CPU at
   ff, 70 at tt and 81 at ss. The settling run stops 0.2 us after the settling time that the model gives for the
   same start, and the bench fails if the last twenty cycles have not settled.

Whole deck from an operating point
   An operating point for the whole deck, with vctrl, C1 and one ring node held, would have saved the 12 ns of
   start-up in each whole-deck run, but it failed in bias_beta (xbias.pm1) under gmin and source stepping. The
   whole deck still starts with ``uic``, and only its bias, PFD and pump take their nodes from the operating point
   of a smaller deck.

Agreement lost its first cycle
   The first complete run at ff failed its agreement measurement with "a measured cycle has no modelled cycle",
   although the model followed the transistors within 0.12 ps a cycle. Both runs were cut at the time of the
   first stepped edge, and the model's copy of that edge fell below it in the last bit. Both are now cut half a
   period earlier.

Sign of the correction read inside the pump pulse
   The same run read vctrl 1.4 mV lower ten cycles after a 100 ps reference step than at the step, and printed a
   correction of the wrong sign, while the phase error fell from 100 ps to 31 ps. vctrl was read at reference
   edges, inside the pump's pulse, whose charge sits on C2 (3.1 mV for the first, 100 ps pulse against 1 mV for
   the last). C1's node rose by 0.48 mV, as it must. The sign is now taken from C1's node, and ``loop.py
   --measure`` (``make loop-measure``) reads a finished run's waveforms again with the present measurements.

Grid error at tt from the PFD's enable
   The transistor run at tt gave a grid error of 6.20 ps over its first ten cycles, against 3.27 ps at ff. The
   PFD is enabled 1.5 ns before the first reference edge, and at tt that edge took 2.5 mV off vctrl (C1's node
   moved by 0.05 mV), so the ring ran fast and the phase error went from -1.9 ps to -11.9 ps in three cycles
   before the loop pulled it back. A run of the first 22 ns with the bias and pump nodes saved showed the cause.
   Started from zero, the bias and the pump's replica loop were still far from rest at the first edge (iunit at
   285 mV against 235 mV, vrep at 41 mV against 319 mV), so the first pulses sank far more charge than they
   sourced. The whole deck's bias, PFD and pump now start at their operating point with vctrl held at the
   settled value and en low, taken from a deck of those blocks alone. From there vctrl stayed within 0.05 mV of
   C1's node through the first edges (tt, 22 ns).

Whole deck slower with the corrector's third-attempt cells
   In the clean-clone sign-off at 898264d the loop bench took 1283 s of CPU at tt, against 748 s before, and at
   ss and ff it had not finished after the default 30 minutes, so its rows gave no value there. The whole deck
   holds the corrector, and dcc_delay grew from 88 to 114 transistors and out_buffer's last stages and chain to
   slvt devices of up to 768 fins, while the duty bench's nine simulators shared the machine. A time-out of 20
   minutes, shorter than the default, then stopped the bench at every corner in the sign-off at af1bc3e. With a
   time-out of 60 minutes and the whole deck on KLU (next note) the bench finished at every corner in the
   clean-clone sign-off at 9c0f18b, in 1041 to 1193 s of CPU on the stock build against 900 s planned, and in
   726 to 819 s in the one at 4a6ec10 on a quieter machine.

Whole deck on KLU
   With the stock ngspice build the loop bench took 1177 s of CPU at tt at 283aa46. The whole deck took 613 s of
   it, the settling run 432 s, the pulse decks 39 s, the two ring start decks 34 s and the block decks with the
   steady pump deck about 40 s. The whole deck holds about 600 BSIM-CMG devices and stays at its maximum step of
   4 ps (50 steps a ring cycle) for nearly all of its 85 ns (22442 points at tt). Its cost is the devices'
   evaluation and the matrix solve at every point, and neither its step nor its length can be cut. The whole deck
   now solves with ``.options klu``, and so do the ring start decks, because they must time the ring as the whole
   deck does. The settling run used KLU already, and its points are set by the PFD's windows.

   At ff the ring start deck stops at 4 ps and at 2.5 ps, and runs at 2.5 ps with the shunt. The whole deck then
   stopped at 4 ps as well, after 75 s of CPU, before it ran again at 2.5 ps. It now starts at the step at which
   the ring start deck ran.

   The table gives the stock build's CPU seconds before and after. Before is 283aa46, from a run of the bench alone
   at tt and from a clean-clone sign-off at ss and ff. After is f588b2c (KLU) at tt and 5dfc7ee (KLU and the step)
   at ss and ff, which differ only where the ring start deck stops at 4 ps. Every run shared the machine with other
   sign-offs at a load of 13 to 17 on 8 cores, and the unchanged settling run moved by up to 22 % between runs, so
   only the whole deck's figures compare closely.

   ==============  ========  ========  ========  ========  ========  ========
   deck            tt        tt        ss        ss        ff        ff
                   before    after     before    after     before    after
   ==============  ========  ========  ========  ========  ========  ========
   whole deck      613       518       493       422       950       682
   settling run    432       450       706       570       254       197
   bench (cpu_s)   1177      1071      1314      1127      1409      1068
   ==============  ========  ========  ========  ========  ========  ========

   The whole deck at ff before is the 4 ps run that stopped (75 s) and the 2.5 ps run (875 s). At tt KLU took
   the whole deck from 613 to 518 s, and a run of the same deck by hand with KLU took 518 s as well. The loop
   rows' figures moved only by the solver's rounding, which moves the time points (22442 against 22441 at tt
   and 35235 against 35250 at ff):

   ======================  ========  ========  ========  ========  ========  ========
   figure                  tt        tt        ss        ss        ff        ff
                           before    after     before    after     before    after
   ======================  ========  ========  ========  ========  ========  ========
   grid_error_ps           2.493     2.399     0.439     0.439     1.294     1.275
   count_errors            0         0         0         0         0         0
   correction_right_sign   1         1         1         1         1         1
   agreement_pct           1.649     1.296     0.294     0.294     1.330     1.332
   power_mw                2.1897    2.1907    1.9028    1.9028    2.6267    2.6257
   deck_against_fit_ppm    -10.17    -10.20    41.08     41.08     49.42     49.42
   ======================  ========  ========  ========  ========  ========  ========

   The settling run now costs more than the whole deck at ss and nearly as much at tt.

Spur bench
----------

Lock offset from a straight line missed lock
   The first spur bench placed div at the offset where a straight line through the charge per cycle of two short
   runs, at -3 and +3 ps, crossed zero (-2.22 ps at N = 16 at ss). The long run there still left -0.035 fC a
   cycle, as much as the ring's leakage, because the charge is not straight in the offset near lock: its slope
   there was about 95 uA against 51 uA over the two runs. The bench now runs two lock runs 4 ps either side of a
   centre and takes the mix of the two that leaves no charge, which needs no exact offset, because vctrl's
   response to the small difference of the pump's pulses is linear.

Spur bench over its CPU budget
   The first bench took 13 minutes of CPU at ss. Every band at vpre in one deck of sixteen rings for 11 ns took
   125 s, and each ratio had 34 ns of trial run and 66 ns of lock run, at about 3 s of CPU a nanosecond with the
   5 ps maximum step setting every step. The band is now found by bisection with one ring a ratio in each deck,
   and each lock run lasts 18 ns: two settling and two measured reference cycles. At N = 24 at ss the spur in
   lock from them (-97.07 dBc) is within 0.6 dB of the one from six settling and six measured cycles
   (-96.48 dBc, a ripple of 2.37 uV against 2.21 uV). The bench takes 176 to 254 s of CPU at ss, depending on
   the load of the machine.

Charge read at ring edges under a large leakage
   Under the planted gain-leg fault, which needs div about 1.2 ns late to take back the leg's current, the lock
   search at N = 24 at ss moved its centre to 1.02 ns and then 1.22 ns and still did not bracket the lock, and
   the bench stopped after three attempts. The charge window ran between the ring edges nearest the ends of two
   reference cycles, so each end moved by up to half a ring period (83 ps at 6 GHz). The leg's current between
   pulses then added up to about 1.5 fC, three times the 0.46 fC that separates the two runs. The window now
   covers exactly two reference cycles and is averaged over eight copies moved through one ring period, which
   drops the ring's ripple from the charge, and the search allows four attempts. The reset pulses are read
   between the two edges, because with div 1 ns late the dn pulse fell outside a window around the reference
   edge.

Time step too small at the slip output at ff
   The first lock run at ff stopped with "timestep too small" 35 ps after a falling reference edge, while the
   slip register's output fell 0.55 V in one 5 ps step into its wire load of 0.15 fF. slip is loaded by 1 fF,
   as a register input of the logic and as in the pump bench, and the run goes on at 5 ps.

Lock run at N = 24 stopped at ff at a 5 ps step
   With slip loaded, the lock run at N = 24 at ff (band 9, vctrl 0.339 V) still stopped with "timestep too
   small" 20 ps after a rising reference edge, in a 5 ps step in which the PFD's reset and output buffer nodes
   each moved by 0.2 to 0.45 V. ngspice named a node of the bias, which did not move. The same deck runs at a
   4 ps step, and at 5 ps with 0.3 fF added either on the four reset nodes (rst0, rst0b, rst1, rst) or on the
   six output buffer nodes (ybu, ybd, nu, nd, ybu2, ybd2), so the stop is marginal, as in the note on steps
   above 5 ps under Loop bench. It is not fixed. The spur rows are judged at ss, where every run of the bench
   goes through at 5 ps.

Model bench
-----------

Ring sweep too slow in one deck
   The first model bench held 48 loaded rings in one deck, each vctrl on its own source. At tt it had used over
   23 minutes of CPU without finishing, because the unrelated edges of many rings keep every time step short. Two
   rings in a deck cost three times one ring. Each band now has a deck of its own, with vctrl stepped through five
   levels.

Corrector load on the band sweep
   In a deck of one band, dcc_delay took 56 % of the CPU time (13.4 s with it, 5.9 s without, band 3 at tt) and
   moved the frequency by less than 0.02 %, because the ring's output is buffered inside ring_vco. The band decks
   load each ring with the prescaler alone. The divider deck runs the divider band again with the whole divider,
   the PFD and dcc_delay, and the bench prints the largest difference between the two (``ring_load_effect_pct``).

Ring decks stopped at a 5 ps step
   With a 5 ps maximum step a band deck stopped with "timestep too small" at 1.3 ns (band 0, tt). The band decks
   use 2.5 ps, about 50 steps a cycle at the fastest band.

Ring windows too short at ss
   At ss band 7 runs at 3.5 GHz and band 15 at 2.0 GHz at vctrl = 0.55 V, so windows sized from tt held only two
   edges. Each step of vctrl now holds two periods or more at ss after 0.25 ns of settling, and the frequency is
   taken over the whole periods inside it.

Leakage at the first step
   The first step of vctrl read -80 to -310 nA into vctrl, while the later steps read -60 to +55 nA, because the
   ring's start-up charge is still flowing. The leakage is read from the later steps, as the median over the bands.

Divider and pump decks stopped at ff
   The divider deck stopped at 2.8 ps with "timestep too small" when the band inputs and the supply stood at vdd from
   the start, and the pump deck failed at its first time point in bias_beta. The band and divider decks ramp the
   supply from zero in 100 ps. The pump deck holds vdd from the start with ``uic`` and starts the bias with run, as
   the preset deck does.

PFD deck stopped at a 10 ps step
   A 10 ps maximum step halved the pfd deck's CPU time at tt, but at ff the deck stopped with "timestep too small"
   at ref_in 20 ns in, at the first reference edge, as the loop bench's PFD runs did. The pfd deck uses 5 ps.

Pump deck stopped at a gain step
   With the new charge_pump, the pump deck stopped with "timestep too small" (reported at xbias.pm1) 1 ns after g
   stepped from 1 to 2 while up and dn swapped (tt, 200 ps maximum step). A small deck reproduced it for a step
   from 3 to 4 with both switches off, and ran at a 20 ps step. Capacitors of 5 to 20 fF on the switch tree's
   nodes did not help. The codes now change with both switches off, as the logic changes g only while the PFD is
   held, and the pump and preset decks run at 20 ps.

Preset deck stopped in the bias start
   The preset deck stopped at 28 ps under ``uic`` with the supply at full value, in bias_beta, once the new pump
   was in it. The supply now ramps over 20 ns with vctrl and C1 carried up by the filter's capacitors, which
   return to vdd, and run and pre rise at 25 ns. At ff the ramp then stopped at 7.6 ns with a 250 ps maximum
   step, which the 20 ps step cures.

Pump deck read n = 16 low
   Slots of 12 ns, timed 7 to 11 ns after each code change, read the first current (n = 16 up) 31 % low at tt and
   13 % low at ss, because the replica loop still settles after the long idle before the first slot. The slots
   are 25 ns again, timed 15 to 24 ns after the change.

Lock point study outside the range at ff
   The study of shifted band grids scaled every band by 1.00 to 1.07 at N = 16 and 24, and gave a highest lock
   point of 0.524 V at ff against 0.45 V. At N = 16 a grid 7 % faster asks the slowest band for 3.74 GHz of its
   own, outside the 4.0 to 6.0 GHz range, and band 15 reaches only 3.86 GHz at ff (osc bench). The grid now
   moves inwards at each end, slower at N = 16 and faster at N = 24, so that the target still crosses one band
   step while it stays inside the range. The range rows keep the ends. The highest lock point is then 0.406 V at
   ff (model bench at ff). An unreachable lock point in the study now fails the bench instead of being left out.

Gate bench
----------

Operating point of the gate bench
   The operating point of the ring, divider, dcc_delay and out_buffer failed under gmin and source stepping, in
   the varactor banks of dcc_delay and in the dynamic nodes of the flip-flops. The windows start with uic from
   the levels of a parked ring (the ring buffer, the dcc_delay chain and the out_buffer clock and NAND nodes),
   because from zero the out_buffer NAND node started low and pulled out above half supply 24 ps into the run.

Logic outputs lost at time zero
   d_cosim passes no output at time zero, so gate_rst and band kept the bridges' initial low after reset was
   asserted. The wrapper holds its outputs low for 1 ps and then lets the logic's values through as changes.

Reset of a few picoseconds on the compressed clocks
   With the logic out of reset after 2.5 compressed cycles, gate_rst was high for 5 ps and out_buffer kept its
   start-up state, so the first band-step window passed one output pulse with the gate closed. The wrapper holds
   rst_n low for 0.3 ns, as long as the cell needs to clear, before the compressed sequence starts.

Logic
-----

Every output unknown in the reset test
   The reset test read every output and register word as unknown with the clocks stopped, because rst_n was 0 from
   time zero and
   the asynchronous resets, which act on a falling edge of rst_n, never ran. The test drives rst_n from unknown to
   0 at 1 ns, as at power-up.

Icarus rejected the gain table
   Icarus 13 does not support an unpacked array parameter, which held the seven bounds of the gain table. The
   bounds are returned by a function.

First register write lost after reset
   The bench wrote CONTROL one reference cycle after the release of rst_n, and the write was lost, so the search
   ran on the bench's flat pclk and the calibration failed. The ref_clk domain leaves reset on the second
   reference edge after the release. The bench writes three cycles after the release, and the logic document
   states the rule.

Logic bench imports took 6 s
   cocotb rewrote the assertions of every module that the cases imported, scipy included, and recompiled each
   one on every run, so the imports took 6.7 s against 1.1 s. The bench sets ``COCOTB_REWRITE_ASSERTION_FILES``
   empty, because the cases record their checks without assert.

Cancelled monitor reported as running
   A monitor task that waited on ``First`` of several value changes was reported by cocotb 2.1 as cancelled but
   still running when its case ended, which failed the test. Each monitored output has its own task.

vctrl not held through a reference stop
   The logic bench read vctrl 20 mV apart before and after a stop of the reference in ACQUIRE. The pump acts on
   the missing reference edges until the detector tri-states it about six divided cycles later, and vctrl also
   carried the I x R step of that current. The bench judges the hold by the charge on C1 and C2 from the flag to
   the return (within 1 mV) and prints the step before the flag, 8.5 mV on the plan's values at N = 20.

Ratio loading and calibration wait
----------------------------------

Second ratio write lost
   In the logic bench a second legal write taken 5 reference cycles after the first left m, s and n at the first
   ratio (23 against a RATIO of 18), and a write that reached the sequencer on the edge of REF_WAIT's exit left
   the loop in ACQUIRE at the old ratio. On both edges the sequencer tested ratio_dirty, which the write of that
   same edge had not set yet, and moved on to PRESET or ACQUIRE with the write still pending. RATIO_LOAD and
   REF_WAIT's exit now test that edge's write as well, and RATIO_LOAD starts a load only while the handshake with
   div_clk is idle, so a write that lands during a load is loaded after it. At REF_WAIT's exit a pending write
   goes ahead of FAIL.

Count B began 74 ns after cal rose
   The logic bench read the first pclk edge of count B 74.0 ns after cal rose, against the 80 ns that the pump's
   calibration step is allowed. The window opened 20 cycles after cal, but pclk_count holds the falling-edge sample
   taken 2.5 cycles before it is read. The window now opens two cycles later, and the bench reads 82.6 ns.

Bench cost
----------

Pump bench over its CPU budget
   The pump bench took 222 to 369 s of CPU a corner in the clean-clone sign-off, against its 3 minutes. Its
   currents came from a 260 ns transient of 28 held switch states and its leakage from 18 ns of the running
   ring, the tri-stated pump and the held PFD over three vctrl steps, 9200 time points in all. Both are steady
   currents, so they now come from one dc sweep whose points are the cases, each solve starting from the one
   before. The ring is enabled in that sweep and rests at the middle of its swing. The lock run (9251 points) and
   the preset run (5260 points) are unchanged, and the lock run is about two thirds of what is left. The preset
   run at a 250 ps maximum step instead of 100 ps gave the same preset and calibration times within 0.02 ns at
   tt, but stopped at ff with "timestep too small" at xbias.pm1 0.35 ns into the run. At 200 ps it ran at ff
   but took 57 s of CPU against about 25 s at 100 ps, so the preset run stays at 100 ps.

vctrl leakage read from transients
   The transient read the ring's current at vctrl = 0.15, 0.30 and 0.45 V as -0.43, -0.12 and +0.12 nA and the
   tri-stated pump's as +0.80, -1.30 and -0.86 nA at tt. Those were averages over 3 ns, taken 3 ns after a vctrl
   step, of currents that were still settling, summed over microamps of ring ripple at a 5 ps step. A deck of the
   three rings alone (band 7, tt, schematic), run for 16 ns at a 1 ps step and averaged over whole cycles from 8
   to 16 ns, gives -0.142, -0.122 and -0.046 nA, against -0.153, -0.127 and -0.048 nA at the dc point of the
   sweep. The pump's own dc leakage is -0.079, +0.008 and +0.066 nA. The static phase offset at N = 16 and the
   smallest g therefore falls from 0.29 to 0.05 ps at tt and from 2.03 to 1.40 ps at ss, where the pump leaks
   5.3 nA at 0.15 V. The pump currents from the sweep differ from the transient's by at most 0.05 uA, and the
   worst mismatch is 0.186 % against 0.227 % at tt, because the transient read some states before the replica
   loop had settled.

Pump sweep without a solution at ss_cold
   At the ss_cold crossing the sweep stopped at the point that switched from N = 24, k = 3 to k = 7, with
   "timestep too small" at xbias.gate after gmin and source stepping failed. With the switches tri-stated in
   between and one input changed a point, it still stopped where the gain code went from 3 to 7. With every input
   ramped from one case to the next over ten points it ran at ss_cold, but stopped at ff in the ramp from N = 24,
   k = 7 back to the tri-stated pump at N = 16, k = 0. The tri-stated cases now come first, the codes follow in
   rising current, each input ramps over twenty points, and the cases are read at the whole points. The sweep
   then runs at tt, ss, ff and the four crossings in 3 to 6 s of CPU (17 s at ss_cold), and gives a worst
   mismatch of 0.110 % at ss_cold against 0.185 % from the transient. The dc solve is good to its relative
   tolerance of 1e-3, so two orders of the cases give currents up to 0.03 % apart (a worst mismatch of 0.178 %
   or 0.186 % at tt).

Drift bench over its CPU budget
   The drift bench took 171 to 202 s of CPU in the clean-clone sign-off, against 3 minutes. Each temperature's
   sixteen bands ran in two decks of eight rings, each as long as eight periods of its slowest ring and at a
   step of 1/45 of its fastest ring's period, at most 3 ps. At the first temperature both were set from bounds
   that hold at every corner (1.8 and 12 GHz), so the decks at tt ran 1.5 to 2.4 times as many points as their
   rings needed, and slow rings took 100 to 170 steps a cycle. The bands now run in decks of four, the slowest
   first, each bounded by the group measured before it, and at the other temperature by the first temperature's
   frequencies. Each deck steps at 50 steps a cycle of its fastest ring, at most 8 ps, and each picked band's
   tuning curve runs in a deck of its own. The two points beyond the curve keep the bounds of the whole set,
   because they set the margin where it is least: with the curve's bounds the ff margin read 0.66 mV higher.

Spur bench lead-in
   Each lock run of the spur bench started the reference at 2 ns and ran 0.5 ns past its last measured cycle. It
   now starts the reference at 1 ns, with en at 0.3 ns, and stops 1.1 ring periods after the last cycle, which is
   as far as the charge window is moved. The two settling cycles stay. Read from the same runs with one settling
   cycle, the reference spur at ss would be -97.47 dBc at N = 24 against -97.07 dBc with two, and the ripple at
   N = 16 0.33 uV against 0.29 uV. With the shorter lead-in the bench reads -97.12 dBc at ss (-97.07 dBc before)
   and -98.24 dBc at tt (-98.40 dBc in the spur document), with the same reset pulses to 0.1 ps.

Gate bench cost
   Every window of the gate bench runs at its 3 ps maximum step throughout (167 time points every 0.5 ns, 13300
   points for the eight windows at tt), which is 54 steps a cycle of the 6.15 GHz output whose phases are read,
   and faster bands run in the search windows. The length of each window is set by the logic's own events on
   the live 250 MHz reference (the ratio window waits about 10 ns for the reload at the third div edge), and
   early_pulses reads the output over the whole run, so no part of a window is lead-in that no figure reads.
   The bench is unchanged.

Bench figures before and after
   Runs of ``signoff sim signoff/cuyclock.toml BENCH --corner CORNER`` on the transistor-level schematic, one or
   two at a time on a machine that other runs shared. The benches before the changes were run from commit
   aed08bb in the same way where a column says so, and the other before figures are the clean-clone sign-off
   at eadd1f1. The same lock run of the pump bench took 57 s of CPU in one run and 105 s in another, so the
   time points are given beside the CPU times.

.. list-table:: Pump bench, schematic
   :header-rows: 1

   * - Figure
     - tt before (aed08bb)
     - tt after
     - ss after
     - ff after
   * - worst up and down mismatch, %
     - 0.227
     - 0.178
     - 1.010
     - 0.093
   * - preset at C1's node, ns
     - 45.29
     - 45.29
     - 97.47
     - 19.70
   * - calibration step at C1's node, ns
     - 30.17
     - 30.17
     - 55.54
     - 16.60
   * - reset pulse, shortest and longest, ps
     - 43.11, 43.11
     - 43.11, 43.11
     - 55.32, 55.32
     - 34.98, 35.09
   * - wrong slip readings
     - 0
     - 0
     - 0
     - 0
   * - static phase offset, ps
     - 0.292
     - 0.049
     - 1.397
     - 0.052
   * - transient time points
     - 23703
     - 14511
     - 14511
     - 14675
   * - CPU, s
     - 147
     - 123
     - 76
     - 145

The clean-clone sign-off gave 274, 251 and 369 s of CPU at tt, ss and ff, a worst mismatch of 1.025 % and a
phase offset of 2.03 ps at ss. Another run of this bench at tt took 78 s.

.. list-table:: Drift bench, schematic
   :header-rows: 1

   * - Figure
     - tt before (aed08bb)
     - tt after
     - ss before (aed08bb)
     - ss after
     - ff after
   * - largest move of a picked band, %
     - 1.666
     - 1.645
     - 1.926
     - 1.905
     - 1.055
   * - least distance from the vctrl range, V
     - 0.0907
     - 0.0909
     - 0.0127
     - 0.0129
     - 0.0075
   * - ring time points (points times rings)
     - 53700
     - 36500
     - 62800
     - 39600
     - not kept
   * - CPU, s
     - 126
     - 70
     - 138
     - 75
     - 78

The clean-clone sign-off gave 1.058 % and 0.0076 V at ff, and 191, 201 and 202 s of CPU. The longer steps move
the drift by 0.02 % at tt and ss and the margin by 0.1 to 0.2 mV.

.. list-table:: Spur bench at ss, schematic
   :header-rows: 1

   * - Figure
     - before (aed08bb)
     - after
   * - reference spur, worse ratio, dBc
     - -97.07
     - -97.12
   * - vctrl ripple at 250 MHz, uV
     - 2.21
     - 2.20
   * - PFD reset pulse farthest from 45 ps, ps
     - 54.61
     - 54.61
   * - lock run time points
     - 13712
     - 12694
   * - CPU, s
     - 120
     - 136

With the planted gain-leg fault applied to a copy and its charge_pump netlist rebuilt, the bench reads
-22.69 dBc at ss after three lock searches at each ratio, in 403 s of CPU, and fails ref_spur as before
(-22.70 dBc in 630 s in the run that the spur document records).

The gate bench is unchanged. It gave a shortest phase of 78.73, 72.09 and 74.62 ps, no early pulse, and 143,
137 and 164 s of CPU at tt, ss and ff.

Bench run time
--------------

Benches over their CPU budgets
   In the clean-clone sign-off at eadd1f1, with every bench sharing the 8 cores, the divider bench took 347 to
   354 s of CPU a corner against its 2 minutes, the outpath bench 229 to 244 s against 2 minutes and the osc bench
   223 to 262 s against 4 minutes. The notes below give what was changed and what could not be. The table holds
   cpu_s of the decks before (aed08bb) and after, each pair run side by side by ``signoff sim`` with the machine's
   other runs at a load of 4.5 to 5.5 cores, and the CPU time of one run moves by 10 to 20 % with that load.

   =========  ========  ========  ========  ========  ========  ========
   bench      tt        tt        ss        ss        ff        ff
              before    after     before    after     before    after
   =========  ========  ========  ========  ========  ========  ========
   divider    175.7     169.2     212.2     200.3     148.7     145.9
   outpath    92.6      56.7      101.8     61.3      119.7     85.1
   osc        122.5     75.9      157.4     107.7     131.6     96.5
   =========  ========  ========  ========  ========  ========  ========

osc bench carried the unpowered bias
   The band sweep held bias_beta and the pump's two diode loads in each of its 16 transients, unpowered, so 28 of
   the deck's 93 devices were evaluated at every time point for nothing. The osc bench is now a command bench
   (``benches/osc.py``) that runs the bias deck (``benches/osc_bias.sp``) for vpre and the bias figures, then the
   band sweep of ring_vco alone (``benches/osc_ring.sp``) at that vpre. The sweep's levels, windows and time
   steps are those of the old deck. Both decks start from zero with ``uic``, so no operating point is solved and
   signoff prints no note of a transient fallback. The rows moved only by numerical noise (``signoff sim`` at tt,
   schematic transistors):

   ==========================  ==========  ==========
   figure                      one deck    two decks
   ==========================  ==========  ==========
   fmin_ghz                    2.52441     2.52432
   fmax_ghz                    8.32312     8.32317
   overlap_min_pct             71.6241     71.6788
   step_max_pct                6.34031     6.34011
   kvco_lock_min_ghz_per_v     2.25032     2.25048
   kvco_lock_max_ghz_per_v     5.81986     5.82617
   leak_na                     24.5687     23.3462
   ==========================  ==========  ==========

vctrl leakage is not a DC operating point
   A DC operating point of the enabled ring (band 7, tt) gives 0.13 to 0.15 nA into vctrl over 0.15 to 0.45 V, where
   the running ring at 0.30 V draws 1.86 nA averaged over 20 periods. The V-to-I gates carry the ring's ripple, and
   their average while the ring switches is not the static gate leakage, so the osc bench keeps the average over
   each level's measured periods, which costs no time points of its own. Note that this average is short: leak_na
   is the largest of 112 five-period averages, most of them 1 to 8 nA at tt, and the largest follow the step from
   vpre to 0.15 V, where the V-to-I's inner nodes are still settling. Between the one-deck and two-deck runs it
   moved from 24.6 to 23.3 nA at tt and from 10.8 to 14.6 nA at ss, against the limit of 45 nA. Not changed.

outpath bench step
   The outpath deck ran at a 1 ps maximum step (18947 time points at tt). At 4 ps, 50 steps of a 5 GHz cycle, single
   high phases of dclk moved by up to 0.66 ps, while the monotonic check compares codes 31 and 32, whose high phases
   lie 0.25 ps apart at tt. At 2 ps (10568 time points) every high phase stays within 0.07 ps of the 1 ps run, so
   the deck runs at 2 ps (``signoff sim`` at tt, schematic transistors, the 4 ps column from the same deck with
   only its step changed):

   ==========================  ==========  ==========  ==========
   figure                      1 ps        2 ps        4 ps
   ==========================  ==========  ==========  ==========
   reach_down_ps               56.584      56.630      57.193
   reach_up_ps                 52.370      52.450      52.830
   high_ps_60pct_code0         69.46       69.44       68.88
   high_ps_40pct_code64        81.99       81.95       81.43
   gain_mv_per_pct             7.0022      7.0038      7.0142
   min_phase_ps                95.069      95.073      95.159
   ==========================  ==========  ==========  ==========

divider bench stops at steps over 3 ps
   A step of 4 ps or more that takes one of the ring buffer's edges can end a divider run with "timestep too small",
   and once a step has failed, every shorter retry fails too, down to the minimum step. At 1.8 GHz a 6 ps step
   stopped at the first edge, and at 5 GHz and ff a 4 ps step stopped within the first seven cycles. The nodes that
   jump furthest in the failing step carry only wire capacitance: the output of the corrector's input stage, which
   the bench loads with nothing but {cwire} and which moved by 0.52 V in one step, and the prescaler's stack nodes
   (y2, n2). With that output loaded by a copy of the corrector's second stage, 6 ps ran to 33 ns and 5 ps to
   112 ns of the 122 ns slow run. Breakpoints that forced short steps around each edge, with 11 ps between edges,
   ran the whole slow run, but every breakpoint restarts the step at a tenth of its length, and the run took 77504
   time points against 40754 at 3 ps. The divider therefore keeps 3 ps at 1.8 and 5 GHz and 1.5 ps at the top, and
   the ratio sequence is cut from 220 to 206 cycles, which still holds the period at 24 from any power-up state. The
   bench stays over its budget. Storage capacitance on the TSPC stack nodes, as the PFD has, and a corrector
   stand-in loaded with its second stage would let the step grow, but they change prescaler45 and the bench's load
   and are not done here.

Model bench block decks
-----------------------

Ring decks spent most of their time starting
   Every band deck and the divider deck started the ring from zero and ran 6 ns before the first vctrl level was
   timed, because the output buffer's coupled node (bi, 100 kOhm against the 15 fF coupling capacitor) settles
   over that time and a ring timed earlier read up to 0.5 % fast. With the 850 ns pump deck, the 370 ns preset
   deck and the pfd deck, the model bench took 487 s of CPU at tt. A start deck now runs the divider band from
   zero at the first vctrl level for 6 ns, and every band deck and the divider deck begin at its last point: the
   ring's and prescaler's nodes are held by ``.ic`` while the operating point is solved, so the devices' inner
   nodes agree with them, and the deck's own band settles for 1 ns before its first level. The same start under
   ``uic`` left the inner nodes at zero and ran the ring 3 % slow for its first 0.5 ns.

   With every change in this section, the model bench at tt (block decks on the schematic, model and RTL) gives
   these figures against the decks started from zero (commit aed08bb):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Old decks
        - New decks
      * - Band frequencies, 16 bands at 5 levels
        -
        - within 0.13 %
      * - Ring and pump vctrl current at 0.25, 0.35, 0.45, 0.55 V
        - -5.95, -3.84, -5.58, -2.97 nA
        - -9.35, -7.11, -5.72, -5.97 nA
      * - Prescaler and divider delays
        - 30.95, 20.95 ps
        - 30.90, 20.93 ps
      * - Up and down currents, every k at N = 20
        -
        - within 0.008 %
      * - Preset current limit, time constant, settling time
        - 940.2 uA, 6.402 ns, 33.58 ns
        - 940.3 uA, 6.402 ns, 33.58 ns
      * - Calibration error and settling time
        - -3.59 mV, 41.28 ns
        - -3.59 mV, 41.32 ns
      * - PFD reset pulse, slip threshold
        - 44.69 ps, 40 ps
        - 44.49 ps, 40 ps
      * - lock_time, bandwidth_low, bandwidth_high
        - 2.206 us, 5.11 MHz, 6.03 MHz
        - 2.234 us, 5.06 MHz, 6.17 MHz
      * - phase_margin, lock_point_low, lock_point_high
        - 68.87 deg, 0.262 V, 0.340 V
        - 68.82 deg, 0.261 V, 0.330 V
      * - CPU time of the bench
        - 487 s
        - 232 s

   A frequency changed by 0.13 % is less than half a count of the band search (16 MHz). The vctrl current
   differs by at most 3.4 nA, which moves the static phase offset at N = 20 and k = 3 (40.6 uA) by 0.34 ps;
   it is the ring's small net current over whole periods after a vctrl step and moves by several nA between
   decks of the same kind. The reset pulse is read with the pump biased from the start, where the old deck's
   bias was still starting at the first reference edge.

Divider deck operating point at ff
   Started from an operating point, the divider deck failed at ff in gmin and source stepping at an inner node
   of a dcc_delay varactor. It converges with a 1 GOhm shunt on every node (``rshunt``), which draws at most
   0.7 nA at a node, where 1 TOhm served at tt.

Ring decks at 50 steps a cycle
   A maximum step of 50 a cycle of each band's highest frequency, estimated from the start deck, within 2.5 to
   4 ps, saved about a fifth of the ring decks' CPU at ss. Band 14 then stopped at tt at 5.3 ps and band 12 at
   ff at 3.3 ps, both with "timestep too small" at the enable's node (enb), which drives the 900-fin head
   device, as band 0 had at 5 ps. Every ring deck keeps the 2.5 ps step.

Ring levels sized for ss at every corner
   Each level of vctrl lasted 0.95 ns (bands 0 to 7) or 1.45 ns (bands 8 to 15), two periods at ss after the
   0.25 ns of settling, and the divider deck ran band 7 over all five levels for two div periods. With the start
   the divider deck lasted 11 ns and gave one div edge at ss, where band 7 runs at 3.0 to 3.8 GHz (a div
   period of 5.3 to 6.7 ns at N = 20), and at ff the ring and divider decks took 222 s of CPU. Each level now
   holds two periods of the band's lowest frequency at the corner, estimated from the start deck's frequency,
   and the divider deck holds the first level for 2.5 div periods at that frequency, which gives two div edges
   whatever state the counters start in. No level is shorter than 0.95 ns, because the ring's net vctrl current
   over whole periods still carries the V-to-I's charge from the last step: with 0.64 ns levels at tt the
   vctrl current read -19.3 nA at 0.25 V against -9.4 nA with 0.95 ns. At ff (model bench, schematic) the 80
   frequencies then differ from the fixed levels by at most 0.12 %, the prescaler delay reads 24.26 ps against
   24.32 ps and the divider delay 15.97 ps against 16.05 ps, and the start, ring and divider decks take about
   100 s of CPU. The vctrl current reads -14.6, -8.3, -6.0 and -2.7 nA at 0.25 to 0.55 V against -7.7, -5.1,
   -3.6 and -2.4 nA, a change of 0.5 ps in the static phase offset at N = 20 and k = 3 (53 uA).

Step too small at the stop time
   The divider deck at ss with a 4 ps step reached its stop time of 13.5 ns, a whole number of maximum steps,
   then tried a step of 4e-23 s and reported "timestep too small". Every block transient now ends half a
   maximum step after its last reading.

Pump currents from transient slots
   The pump deck was an 850 ns transient of 25 ns slots at a 20 ps maximum step, about 90 s of CPU at tt. The
   currents are steady, so they are now operating points of one ``.dc`` sweep over a slot number that sets the
   codes, the switches and vctrl through tables. At tt the sweep reproduces every up and down current and
   ratio scale of the slots within 0.01 % and vpre and vcal within 1 uV, in 6 s of CPU.

Preset deck length and step
   The preset deck ran 370 ns at a 20 ps maximum step with the PFD in it, about 75 s of CPU at tt, though
   the preset settles within 34 ns of run at tt and 62 ns at ss_cold. The calibration step now starts 160 ns
   after run and the deck ends 1 ns after it, the PFD, held in reset throughout, is replaced by its output
   levels, and the step is 100 ps, while a preset that has not held C1 within 20 mV of vpre by the calibration
   step fails the deck. At ff (block decks alone) the 100 ps step gives a preset settling time of 20.30 ns
   against 20.27 ns at 50 ps, a current limit of 1222.3 uA against 1222.2 uA, a time constant of 3.041 ns
   against 3.040 ns and a calibration settling time of 20.92 ns against 20.87 ns.

PFD deck started from zero
   The pfd deck started every block from zero and spent 20 ns on the bias's start at a 5 ps step before the
   first reference edge. The bias, pump and filter now start at their operating point with vctrl held (the rest
   deck), the PFD and the parked ring as a 2 ns deck from a supply ramp left them with en low (the held deck),
   and the first reference edge comes at 4 ns. Three starts failed on the way. With the pump unbiased and the
   edge at 6 ns, the slip threshold at tt read 50 ps against 40 ps, because one side's 50 ps offset read low.
   With the PFD from zero at full supply, the deck stopped with "timestep too small" at ff at the first
   reference edge at 4 ns, and at ff_rc_high 9 ps after the start. Against the old deck (pfd decks alone,
   schematic) the reset pulse reads 44.49 ps against 44.69 ps at tt, 57.16 ps against 56.18 ps at ss and
   35.91 ps against 35.81 ps at ff, and the slip threshold is unchanged (40, 60 and 40 ps).

First down slot read before the down path had started
   At ss, -40 C, 0.665 V and passives 20 % high (ss_cold), the pump deck read 1.0 uA down against 24.5 uA up at
   N = 16 in its first down slot, 300 ns after run rose, and every later slot within 0.4 %. The model then took
   0.52 of the ideal current at N = 16 and printed a ratio error of 47.8 %, which no row judged. The deck held
   n and k at 0 until 2 ns before the first slot, a code that the logic never sets (the ratio loader resets n
   to 20). At n = 0 the pump carries no current, and the replica amplifier that drives the down mirror's gate
   then starts only when the codes are set, slewing its 0.5 pF compensation capacitor. Rerun alone at ss_cold,
   the deck's sequence gives 0.99 uA in the down slot 25 to 50 ns after the codes are set, while with the codes
   set from power-up, as the logic sets them, the down current is within 0.3 % of its 24.5 uA 125 ns after run
   rises, half of the 256 ns preset. The circuit therefore starts in time and is unchanged. The pump currents
   are now operating points, and a first-pulse deck reads the first down and up slots after the 64-cycle
   preset at N = 16, with the codes set from power-up, against them. The rows ``pump_ratio_error`` and
   ``pump_first_pulse`` hold both within 2 % at every corner. The model bench at the crossings
   (``study/crossings.toml``, schematic) meets every row of the bench:

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Ratio error
        - First pulses, worse of down and up
        - Preset settling
      * - ss_cold
        - 0.39 %
        - 0.010 %
        - 61.6 ns
      * - ff_hot_low
        - 1.12 %
        - 0.002 %
        - 23.8 ns
      * - ss_rc_low
        - 1.03 %
        - 0.002 %
        - 40.3 ns
      * - ff_rc_high
        - 0.27 %
        - 0.024 %
        - 32.9 ns

Loop bench in CI
----------------

The PFD's time step
   With a maximum step over about 3 ps the PFD stopped with "timestep too small" at an input edge or its reset
   edge, at every corner and with every integration method and tolerance tried. The cause is in the step control,
   not in one node of the PFD. ngspice does not limit the step across a transition of the BSIM-CMG devices. In a
   chain of two PFD input inverters at a 100 ps maximum step, a node moved 0.35 V in one 8 ps step and the next
   node 0.53 V in the following 6 ps step, and no step was cut. The only capacitors that the step control sees are
   the 0.15 fF wire loads, whose charge stays far below ``chgtol`` (1e-14 C). A step that lands on a transition of
   the PFD's flip-flops then fails to converge, and so does every shorter retry. Storage capacitors of 2 to 5 fF on
   every stack node did not help. With ``chgtol`` at 1e-18 C the wire loads did limit the step, and the PFD ran at
   a 100 ps maximum step, but the settling run then took 23109 points and 155 s of CPU for 100 ns, against 12110
   points and 49 s for the windows below (trials at tt, schematic, nominal model parameters).

   The settling run's ring and divider are now XSPICE event models (d_osc from the fitted tuning curve, d_fdiv
   by N, and a dac_bridge with {tedge} edges into {rsource}), so no analog node of theirs holds the step. A
   digital ring of one gate, run while a window is open, posts a time point every third of {tedge} (6.7 ps), so
   no step there exceeds 2.7 ps. The windows open one such gap before each reference and enable edge and at each
   div edge, and close when the PFD has settled: in a 1 ps run of the PFD at tt its last inverter switched 136 ps
   after the later rising input, 93 ps after a falling reference edge and 60 ps after a falling div edge, so the
   windows are 150, 110 and 65 ps. Between windows the step grows to 80 ps, under half a ring period, because
   d_osc only schedules its next edge at an analog time point. In a 100 ns trial from a 3.5 % frequency error
   (tt, an earlier form of the windows), the phase error at each reference edge agreed with a run at a fixed 3 ps
   step within 0.8 ps.

Breakpoints cost more than their spacing
   The first windows were a source with a corner every 6.7 ps, and the settling run at tt took 121284 points for
   962 ns. ngspice cuts the first step after every breakpoint to a tenth of the time to the next one, so each gap
   took four points, and in lock the reference's corners and those behind the div edge, a few picoseconds apart,
   split every gap in two. One train of points for overlapping windows brought the run to 103283 points, and
   windows of 65 ps behind falling div edges to 90367 (942 ns, 360 s of CPU). Note that XSPICE bridges and
   gates default to 1 ns of delay and refuse a delay under 1 ps.

Whole deck started under uic
   Started under ``uic`` from the ring start deck's node voltages, the whole deck's ring ran 3 % slow for its
   first 0.5 ns, because the devices' inner nodes start at zero, and came 66 ps late to its first div edge. The
   deck's free-running frequency then read 3389 ppm under the fit, the reference edges placed from the ring
   start deck missed the settled phase, and the first run at tt gave a grid error of 26.6 ps and an agreement of
   89.5 %. The whole deck now solves its operating point with every node of the bias, PFD, pump, ring and divider
   held by ``.ic``, which converged at tt, and its ring ran at 199.9 to 200.1 ps from the first period, with its
   first div edge 1.6 ps from the predicted one.

Ring start and free-running frequency
   The whole deck no longer runs 12 ns from zero twice with the pump off. A ring start deck (ring_vco,
   prescaler45 and pulse_swallow at the chosen band with vctrl held at the fitted lock point) starts from the block
   decks' running ring, settles for 1 ns and runs two div periods. Its last div period gives the ring's frequency,
   which scales the settling run's oscillator, and its nodes just before its second-last div edge start the whole
   deck, so that the first div edge comes 0.25 ns after the start and the next one a div period later at the
   frequency that the fit gives for the settled vctrl. That div period, in which the pump has not yet acted,
   gives the deck's own free-running frequency to the model. dcc_delay is left out of the ring start deck, because
   it moves the ring by under 0.001 % and costs half of a ring deck's time. At tt (loop bench, schematic) the ring
   start deck read 4.99402 GHz at 0.31954 V, 1196 ppm under the fitted curve, and the whole deck 4.99991 GHz at the
   settled 0.31819 V, 40 ppm under the scaled fit.

Pump at the lock point
   The agreement at ss was 7.57 %, against 2.24 % at tt and 0.23 % at ff, because the model took the pump's
   steady currents at vctrl = 0.30 V while the loop at ss locked near 0.24 V in those runs. The model now takes
   the pump's steady currents at every g from operating points at the fitted lock point, and at the chosen g the
   currents of short pulses, from the charge that each reference cycle puts into vctrl with div 100 ps late or
   early against div on time, which gives pulses as long as those after the phase step. At tt (loop bench,
   schematic, g code 3) the
   steady currents were 40.81 uA up and 40.82 uA down at 0.319 V against 40.62 and 40.63 uA at 0.30 V, and the
   pulses gave 40.46 uA up and 41.34 uA down.

Whole deck at ff
   At ff the whole deck at 4 ps stopped with "timestep too small" 0.61 ns after its start, before the pump was
   enabled, as the ring decks stop at the ring's enable node with a step over about 3.3 ps at ff. It ran at
   2.5 ps and at 3 ps. The deck now runs at 50 steps a cycle and, where that stops it, again at the ring decks'
   2.5 ps, and the bench prints the step it used.

Operating points of the pump decks
   At ff the pulse deck found no operating point with en low, in xbias.pm1, and it converged with the nodeset on
   the beta multiplier's pb and na that the model bench's pump decks use. The same nodeset broke the settling
   run's operating point at tt, while without it the settling run found none at ff. Every deck of the bench that
   holds the bias therefore runs with the nodeset, and again without it where its operating point fails. The ring
   start
   decks under ``uic`` stopped at ff in their first 150 ps at the ring's enable node. They now solve their
   operating point with the block decks' running ring held by ``.ic``.

Ring start deck off the whole deck
   With a 1 GOhm shunt on every node and a 2.5 ps step, the ring start deck read 4.99588 GHz at 0.31954 V at tt,
   and the whole deck at 4 ps then ran 460 ppm under the frequency that the deck had predicted for the settled
   vctrl. The first reference edge came 4.4 ps off the settled phase, and the grid error was 5.93 ps against the
   limit of 5 ps (loop bench at tt, schematic). Without the shunt, at the whole deck's 4 ps, the two decks agreed
   within 84 ppm and the grid error was 1.51 ps. The ring start deck now runs at the whole deck's step and
   without the shunt, falling back to 2.5 ps and then to the shunt only where a run stops.

Grid error at 4 ps against 2 ps
   The whole deck of the loop bench's run at tt (schematic, ring start deck under ``uic`` at 4 ps) was run again
   at a 2 ps maximum step from the same start and measured again with ``loop.py --measure``. At 2 ps the deck's
   ring ran at 5.00257 GHz against 4.99966 GHz at 4 ps at the same vctrl, 581 ppm faster, so the deck started
   from the state that the 4 ps ring had set was 497 ppm off lock. Its grid error over the first ten cycles read
   6.34 ps against 1.51 ps at 4 ps, while the count (no errors), the power (1.500 against 1.501 mW), the sign of
   the correction and the agreement (0.67 against 1.44 %) held. The step changes the simulated ring's frequency,
   which the loop absorbs, and the grid error at 2 ps comes from a start that is not in lock at that step. The
   ring start deck therefore runs at the whole deck's step.

   The whole bench was then run at tt with 100 steps a ring cycle (2 ps) in both the ring start deck and the
   whole deck, in a copy of the tree at 810cbcc with that one constant changed (``signoff sim`` at tt, schematic
   transistors, settling run with the behavioural ring and divider). Against the same bench at 4 ps in the
   clean-clone sign-off at 810cbcc it read:

   ===============================  ==========  ==========
   figure                           4 ps        2 ps
   ===============================  ==========  ==========
   grid error (ps)                  1.189       0.715
   count errors                     0           0
   power (mW)                       1.501       1.499
   agreement (%)                    0.49        0.96
   correction of the right sign     1           1
   whole-deck time points           21604       42942
   cpu_s                            975         1351
   ===============================  ==========  ==========

   The 4 ps step adds about 0.5 ps of grid error against a limit of 5 ps, and the agreement stays within 1 % of
   the step either way, so the bench runs at 4 ps.

Agreement at every corner
   With the pump's currents at the lock point and from short pulses, the agreement on the 100 ps step was 0.49 %
   at tt, 0.47 % at ss and 2.51 % at ff (loop bench, schematic), against 2.24, 7.57 and 0.23 % before. At ss the
   pulses gave 39.59 uA up and 40.19 uA down at 0.350 V, against steady currents of 39.31 and 39.34 uA at vpre.
   The loop bench's figures at every corner are recorded as loop attempt 3.
