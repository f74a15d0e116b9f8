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
   sources n times the down current. Both tables are per unit of n and are measured at every k. The leakage into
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
       prescaler and divider delays, input duty, duty step per code and comparator offset (in volts).
   * - ``nominal()``
     - The plan's typical values typed in, labelled ``source = "plan"``. They are not measured.
   * - ``Reference(fref, offset, steps, stop, restart, first)``
     - Reference edges. ``steps`` is a list of (time, size) pairs.
   * - ``Loop(params, reference, vctrl, vmid, dead_pump, flat_tuning, band_scale, fixed_vctrl)``
     - The loop from cold start, or from the given voltages. The hooks make a pump that never acts, a ring that
       holds its vpre frequency, a factor on every band's frequency and a held vctrl.
   * - ``Loop.in_lock(params, reference, controls, offset)``
     - A loop started at the vctrl that gives N x fref, with the first div edge offset from the first reference edge.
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

The open-loop gain is G(s) = Icp |Kvco| Z(s) exp(-s Td) / (N s), with Icp the mean of the up and down currents at
N and k, Z(s) the filter's impedance and Td = 1 / (2 fref) for the sampling delay. The bandwidth is the frequency
at which |G / (1 + G)| falls to 1 / sqrt(2), and the phase margin is read where |G| = 1. Kvco is the slope of the
measured tuning curve of the chosen band at the vctrl where the model settled in lock.
