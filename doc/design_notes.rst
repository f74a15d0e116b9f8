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
   0.47 % faster than the preset deck at the same vctrl (div period 3981.4 ps against 4000 ps). The cause was not
   isolated. In the preset deck a source holds vctrl, while in the loop only the filter holds it against the
   ring's coupling. The loop bench now runs the whole deck with the pump off (probes) and corrects the starting
   vctrl by a secant through the last two probes before it starts the reference.

Whole deck over 1.05 us
   ``make loop-whole`` ran the whole transistor deck at tt with a 3 ps maximum step from the preset band, a
   vctrl 15 mV above the preset and the reference started 20 ns in. It stopped at 1.05 us of 1.22 us with
   "timestep too small" at a reference edge, after about 82 minutes of CPU. What it wrote shows the loop on
   transistors locking: the phase error at the PFD fell from 908 ps at 184 ns to 3.9 ps at 824 ns and -2.4 ps at
   1048 ns, vctrl settled at 0.2821 V, and the grid error over the last ten reference cycles before the stop was
   0.33 ps. The run now uses a 2 ps step, which makes it about 1.5 times longer.
