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
   The down-current run stopped with a 20 ps maximum step at the en edge. The current runs use a 5 ps maximum
   step.

CPU time not printed
   ``rusage totcputime`` printed nothing, and ngspice's ``shell`` splits its arguments at commas. The pump bench
   reads its CPU time from /proc in a one-line Python call.

Bias
----

Time step collapsed during the supply ramp
   bias_beta stopped with "timestep too small" near 0.3 V of a supply ramp, because the regenerative start-up edge
   ran on nodes that carried only wire capacitance. The start-up pull-up is fed from en, and pb and na carry
   100 fF and 50 fF.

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
   reference edge 8 ns after the first, so the whole-deck runs use 2 ps.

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
   output after a uic start still read 0.15 % fast. The loop bench also corrects the starting vctrl from
   pump-off probes of the whole deck.

Whole deck over 1.05 us
   ``make loop-whole`` ran the whole transistor deck at tt with a 3 ps maximum step from the preset band, a
   vctrl 15 mV above the preset and the reference started 20 ns in. It stopped at 1.05 us of 1.22 us with
   "timestep too small" at a reference edge, after about 82 minutes of CPU. What it wrote shows the loop on
   transistors locking: the phase error at the PFD fell from 908 ps at 184 ns to 3.9 ps at 824 ns and -2.4 ps at
   1048 ns, vctrl settled at 0.2821 V, and the grid error over the last ten reference cycles before the stop was
   0.33 ps. The run now uses a 2 ps step, which makes it about 1.5 times longer.
