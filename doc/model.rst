Loop model
==========

The loop model is an edge-by-edge time-domain model of the PLL in Python (package ``model``). It runs the logic's
sequences far faster than the transistor deck, and the model bench fits it at every corner to block benches on the
transistor-level schematic. Cocotb drives the RTL through it on Icarus.

Blocks
------

The model holds the analog state between events: vctrl, the node between R and C1, the ring's phase in cycles, and
the states of the PFD and the divider. Events are reference edges, div edges at the PFD, the end of the PFD's reset
pulse, ring edges that make a pclk edge, and the end of the preset driver's current limit. Between two events every
current is constant and the state is advanced exactly.

PFD
   A rising reference edge sets up and a div edge sets dn. When both are high they clear together after the reset
   pulse, so each pulse lasts the phase error plus the reset pulse. The slip flag is collected over a reference
   cycle and is updated at the falling reference edge. It is high when up and dn of a pair started more than the
   slip threshold apart, or when one of them has been high alone for longer than the threshold. The harness drives
   it 50 ps after that edge. While en is low, up and dn are held low and slip reads low.

Pump and leakage
   While up is high the pump sinks n times the up current of its gain code k from vctrl, and while dn is high it
   sources n times the down current. Both tables are per unit of n at n = 20 and are measured at every k. A factor
   for each n from 16 to 24 carries the ratio DAC's own error. The leakage into
   vctrl is interpolated in vctrl and held at its end values outside the table.

Filter
   With pump current I into vctrl, the charge Q = C2 x vctrl + C1 x vmid grows as Q0 + I t, and the voltage across R
   settles as d(t) = d_inf + (d0 - d_inf) exp(-t / tau) with tau = R C1 C2 / (C1 + C2) and d_inf = I tau / C2. Then
   vctrl = (Q + C1 d) / (C1 + C2) and vmid = (Q - C2 d) / (C1 + C2).

Preset
   While pre is high, R is shorted and both capacitors are charged together. When pre rises, C1 and C2 share their
   charge at once. The driver pulls toward vpre, or vcal while cal is high, at its current limit until it is within
   Imax x tau / (C1 + C2) of the target, and then settles with the time constant tau.

Ring
   Each band's frequency against vctrl is a natural cubic spline through the measured points. Outside the table it
   continues as a straight line with the end slope, and it never falls below zero. The phase over an interval is
   the three-point Gauss-Legendre integral of the frequency at the filter's exact voltage, and an edge time is
   found by Newton's method to 1e-9 cycles. The ring is stopped while run is low.

Divider
   A pclk edge follows every fifth ring edge for S pclk cycles and every fourth for the rest of the M cycles, after
   the prescaler's delay. Its falling edge comes half a pclk period later. The div edge follows the last pclk edge
   of each cycle after the divider's delay and falls one pclk period later. M and S are loaded at each div edge and
   n and g at once.

Reference
   Rising edges lie on a grid of 1 / (fref (1 + offset)). A phase step of +d delays every later edge by d. Edges
   whose grid time lies between the stop and the return are missing.

Corrector
   The duty at rep is the input duty plus (code - 64) times the duty step. The comparator decides on
   (duty - 0.5) x vdd plus its offset, with the sign of the duty term inverted while swap is high.

Cold start begins with vctrl and C1 at vdd and the ring stopped until run rises.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Use
   * - ``Params``
     - One corner's blocks: fref, vdd, R, C1, C2, up and down currents per unit of n at each k, leakage table,
       PFD reset pulse and slip threshold, vpre, vcal, preset current limit and time constant, ring table per band,
       prescaler and divider delays, the ratio DAC's deviation at each n from 16 to 24 (``ratio_scale``), input
       duty, duty step per code and comparator offset (in volts).
   * - ``nominal()``
     - The plan's typical values typed in, labelled ``source = "plan"``. They are not measured.
   * - ``Reference(fref, offset, steps, stop, restart, first)``
     - Reference edges. ``steps`` is a list of (time, size) pairs.
   * - ``Loop(params, reference, vctrl, vmid, band_scale, fixed_vctrl)``
     - The loop from cold start, or from the given voltages. ``band_scale`` is a factor on every band's frequency
       and ``fixed_vctrl`` holds vctrl. A pump that never acts and a ring that does not tune are parameter sets
       (zero pump currents, a flat ring table), which the logic bench builds.
   * - ``Loop.in_lock(params, reference, controls, offset, vctrl)``
     - A loop started at the vctrl that gives N x fref (or at the vctrl given), with the first div edge offset
       from the first reference edge.
   * - ``loop.advance(t_stop, controls)``
     - Runs to t_stop with the logic's outputs held and returns the edges in (t, t_stop] as (time_s, name, level)
       for ref_clk, div_clk, pclk and slip.
   * - ``loop.decision(code, swap)``
     - The comparator's dec.
   * - ``harness.run(dut, loop, t_stop, callback)``
     - Drives a cuyclock_ctrl DUT from the loop in chunks of 0.5 ns, with dec 100 ps after each rising cmp_clk. The
       callback runs after each chunk and ends the run early by returning true.
   * - ``loop_figures(params, kvco, code, n)``
     - Closed-loop -3 dB bandwidth, crossover and phase margin of the linear loop.
   * - ``kvco_estimate(a, b, n, m, fref, dv)``
     - The logic's Kvco estimate from the counts at vpre and vcal.
   * - ``agreement_pct(measured, modelled, step_at, step, period)``
     - The largest difference of the per-cycle phase error between two runs as a share of the phase step.

Linear loop
-----------

The open-loop gain is G(s) = Icp abs(Kvco) Z(s) exp(-s Td) / (N s), with Icp the mean of the up and down currents at
N and k, Z(s) the filter's impedance and Td = 1 / (2 fref) for the sampling delay. The bandwidth is the frequency
at which abs(G / (1 + G)) falls to 1 / sqrt(2), and the phase margin is read where abs(G) = 1. Kvco is the slope of the
measured tuning curve of the chosen band at the vctrl where the model settled in lock.

Model bench
-----------

The model bench (``benches/model.py``) is a command bench that runs at every corner with every leaf cell. It
measures the blocks on the transistor-level schematic, fits ``Params`` to them and runs the RTL through the model.
Its decks run two at a time inside the run's folder, and nothing is shared with another bench. The decks are in
``cuyclock/blocks.py``, whose ``block_benches(setup, bands, decks)`` runs every deck by default and otherwise the
bands and the kinds of deck that it is given. The first-pulse deck is read against the pump deck, and the preset
deck against the pump and filter decks, so each needs those decks in the same run.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it measures
   * - ``start``
     - Band 7 from zero at vctrl = 0.15 V for 6 ns, which the output buffer's coupled node needs to settle. Its last
       point starts every ring deck and the divider deck, and its frequency sets their time step.
   * - ``ring0`` to ``ring15``
     - Each band's frequency at vctrl = 0.15, 0.25, 0.35, 0.45 and 0.55 V, stepped in one transient, with the
       ring loaded by the prescaler. The ring's and prescaler's nodes are held at the start deck's last point
       while the operating point is solved, and the band settles for 1 ns before the first level. Each level
       lasts 0.25 ns of settling and two periods of the band's lowest frequency, estimated from the start deck's,
       and at least 0.95 ns. The maximum step is 2.5 ps. The current of the vctrl source over whole periods
       gives the ring's leakage.
   * - ``divider``
     - Band 7 at vctrl = 0.15 V into the prescaler, the swallow counter at N = 20 and the PFD, with dcc_delay
       also loading the ring, started like the ring decks and run for 2.5 div periods at the start deck's
       frequency. It gives the prescaler's and the divider's delays, the division ratio and the effect of the full
       load at that level.
   * - ``pump``
     - bias_beta and charge_pump with vctrl held at 0.3 V, as operating points of one ``.dc`` sweep over a slot
       number that sets the codes and the switches: the up and down currents at every n with k = 3 and at every
       k with n = 20, the off-state current at 0.15, 0.30 and 0.45 V with k = 7, and vpre and vcal.
   * - ``first``
     - bias_beta and charge_pump from power-up with vctrl held at 0.3 V and the codes at N = 16 and k = 3: run and
       pre rise together, pre falls after 64 reference cycles, and a 10 ns down slot and a 10 ns up slot follow.
       Each slot's current over its last 5 ns is compared with the pump deck's at the same codes.
   * - ``preset``
     - The cold start with vctrl and C1 at vdd, run and pre rising together, the ring attached and stopped, the
       PFD's outputs at their reset levels, and a calibration step 160 ns later. The current limit and time
       constant are fitted to C1's node. A preset that has not held C1 within 20 mV of vpre by the step fails.
   * - ``rest``, ``held``, ``pfd``
     - The pfd deck starts from the operating point of the bias, pump and filter with vctrl held at 0.3 V
       (``rest``) and from the last point of the PFD held in reset by en beside the parked ring after a supply
       ramp (``held``). Two clean cycles give the reset pulse, then div is placed 30, 50 and 70 ps either side of
       the reference. The slip threshold is midway between the largest offset that reads
       low and the smallest that reads high, averaged over both sides.
   * - ``filter``
     - The impedance of loop_filter from 1 kHz to 10 GHz, fitted to R in series with C1, both across C2.

The RTL (``rtl/*.sv``) is then built with Icarus and ``model.cold_start`` runs in cocotb. For each N from 16 to 24
it asserts reset with the ring stopped and vctrl and C1 at vdd, releases reset, writes the ratio 16 ns later and
runs to the lock flag, with a bound of 6 us. At N = 20 it goes on to the gate opening. It then repeats the search
and the calibration at N = 16 and 24 with every band's frequency scaled by 1.00 to 1.07, and takes the vctrl that
the chosen band needs for N x fref.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``lock_time_us``
     - Worst time over N from the release of reset to the lock flag
   * - ``bandwidth_min_mhz``, ``bandwidth_max_mhz``
     - Least and greatest closed-loop bandwidth over N, with the g that the RTL chose and Kvco at the lock point
   * - ``phase_margin_min_deg``
     - Least phase margin over N
   * - ``nN_band``, ``nN_g``, ``nN_d``
     - At ratio N: the band and gain code that the RTL chose and its count difference D
   * - ``nN_kvco_est_ghz``, ``nN_kvco_ghz``, ``nN_kvco_error_pct``
     - The Kvco estimate from D against the slope of the tuning curve at the lock point
   * - ``nN_gk_ghz``
     - g x abs(Kvco) at the lock point
   * - ``n20_gate_time_us``
     - Time from the release of reset to gate_en after the duty trim
   * - ``preset_settle_ns``, ``model_preset_settle_ns``
     - Time for C1's node to come within 20 mV of vpre on transistors and in the model. The row
       ``preset_first_count`` holds the first at most 256 ns, the start of the search's first count.
   * - ``shift_vctrl_min_v``, ``shift_vctrl_max_v``
     - The range of lock points over the band grids moved inwards by 0 to 7 % in 1 % steps, slower at N = 16
       and faster at N = 24, so that every target stays within 4.0 to 6.0 GHz. The rows ``lock_point_low`` and ``lock_point_high``
       hold it within the pump's matched range of 0.15 to 0.45 V.
   * - ``ratio_error_pct``
     - Largest departure over N of the pump current at N and k = 3 (up and down averaged) from N times its value
       per unit at N = 20. The row ``pump_ratio_error`` holds it within 2 %.
   * - ``first_dn_error_pct``, ``first_up_error_pct``, ``first_pulse_error_pct``
     - The first down and up slots after the preset against the pump deck's currents at the same codes, and the
       larger of the two in size, which the row ``pump_first_pulse`` holds within 2 %
   * - ``ring_load_effect_pct``
     - Frequency difference of band 7 at vctrl = 0.15 V between the full load and the prescaler alone
   * - ``ratio_write_band_errors``
     - Ratio writes from either end of vctrl whose search kept another band than the cold start, or that left
       another ratio in use. The row ``ratio_write_band`` holds it at 0.
   * - ``ratio_write_vctrl_error_mv``
     - Largest difference of vctrl at the start of the search between those writes and the cold start
   * - ``cpu_s``
     - CPU time of the bench and its simulations

The ratio writes are a run of their own (``cuyclock.ratio_write`` with ``model.ratio_write`` in cocotb). At N = 16,
20 and 24 the RTL is released from reset and the ratio is written 16 ns later, once as in a cold start and once each
with vctrl and C1's node set to 0.15 V and to 0.45 V as the write reaches the sequencer, which is where a write in
lock leaves them when pre rises. Each run stops as cal rises, and the band is compared with the cold start's. Two
adjacent bands whose distances from N x fref at vpre differ by less than two counts of a 16-cycle window are a tie
that the counts' quantisation decides, so either one matches. The nine runs took 5 s of wall time in the model bench at tt.

The bench exits non-zero when a simulation fails, a fit fails, or the RTL does not lock at some N.

Calibration target
------------------

The logic picks g so that g x D x N / M is nearest T, which sets g x abs(Kvco) near K_target = T x fref / (64 x 0.15 V).
``python -m model.calibration RUN/params.json ...`` takes the fitted blocks of model bench runs and finds the T whose
bandwidth span over every corner, N, band that the search can keep, and count difference off by up to 2 either way
sits in the middle of 3 to 8 MHz on a log scale.

The RTL's T = 146 was checked on the fitted blocks of the model bench runs at tt, ss and ff in the clean-clone
sign-off of 2026-12-20 (transistor blocks, model loop). Over 145 cases of corner, N, band and a count difference
off by up to 2 either way, T = 146 (K_target = 3.80 GHz/V) gives 4.53 to 6.81 MHz and a phase margin of at least
63.4 deg, with no calibration failure. The centred value on these cells is T = 128 (3.81 to 6.30 MHz). T stays at
146, whose span lies inside 3 to 8 MHz with 1.5 MHz to spare at the bottom and 1.2 MHz at the top.
