Gate bench
==========

The gate bench checks that the output clock has no short phase and no stray pulse across the band search, a
ratio change, the gate opening after the trim and a start from flip-flops that power up holding 1. ring_vco,
prescaler45, pulse_swallow, dcc_delay and out_buffer are transistors, wired as in ``cuyclock_top``, with 50 fF
(scaled by cscale) on out. The logic is the unmodified ``cuyclock_ctrl`` in Icarus, run inside ngspice through
the d_cosim model, and every window is a separate ngspice run of the bench ``gate`` (``benches/gate.py``).

Set-up
------

vctrl is held by a source, because the pump and filter are not in the bench. Its level and the band that the
search is led to are chosen per corner from the osc bench, so that the output runs near 6 GHz at N = 24 when the
gate opens (the shortest phases of the range).

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 20

   * - Corner
     - Held vctrl
     - Target band
     - Output when the gate opens
   * - tt
     - 0.30 V
     - 3
     - 6.15 GHz
   * - ss
     - 0.16 V
     - 0
     - 6.05 GHz
   * - ff
     - 0.32 V
     - 9
     - 6.13 GHz

The reference comes from a 250 MHz source through rsource with tedge edges, a receiver inverter and a buffer. div
and pclk carry the pfd receiver and the logic's clock pins as inverter loads. The logic's clocks enter through adc
bridges at half supply, and its outputs (run, band, m, s, gate_en, gate_rst, code and code_half) leave through dac
bridges with tedge edges, each followed by an inverter at the block's pin. The bridges and d_cosim are set to 1 ps
delays. The runs start with uic from the levels of a parked ring, with a 3 ps maximum step.

How the logic reaches a window
------------------------------

A run from reset to the gate opening takes several microseconds of reference time, which would cost hours on the
transistors. The bench-side wrapper ``benches/gate_tb/gate_tb.sv`` therefore runs the logic first on clocks of its
own at a compressed time scale (a reference period of 1 ps). Its pclk and div follow the logic's band, cal and en
outputs like a ring whose bands step by 6.5 %, with the target band 1 % fast and the ring at vcal 8 % slower than
at vpre, and they lock to exactly N x fref while en is high. slip is held low, and dec comes from a comparator that
reads the trial code against code 64. Both searches then end on 64, so the trim applies code 64 with code_half
high, and dcc_delay's half-step load switches in with the applied code before the gate opens. The logic reaches
every state by its own transitions. The wrapper holds reset for 0.3 ns, writes N = 24 (M = 6, S = 0) once the
sequencer has left idle, and reads the sequencer's state only to time the hand-over.

Just before the window's event the generators stop low, and each of the three clocks is switched to the live
reference or the transistor divider while both of its sources are low. A first run of the wrapper alone gives
the time of the hand-over, and the live reference is placed to rise 0.5 ns after it. The compressed clocks cost
the transistors almost nothing, because the bridges see only the logic's outputs.

.. list-table::
   :header-rows: 1
   :widths: 12 30 38

   * - Window
     - Event on live clocks
     - After the event
   * - step0 to step3
     - The four binary steps of the search (bands 8, 4, 2, 1 or their neighbours), each at the reference edge
       that ends a 16-cycle count
     - 1 ns in the new band with the gate closed
   * - choice
     - The fifth window's choice of the nearer bracketing band
     - 1 ns in the chosen band
   * - opening
     - The trim's last decision and the gate opening at N = 24. run is cleared by a register write at the same
       edge, so the gate closes one reference cycle later.
     - Once the output has stopped the clocks are handed back, and the sequencer's four-cycle wait stops the ring
       in compressed time, 2 ns after the gate closed.
   * - ratio
     - A write of M = 4 and S = 2 (N = 18) while locked with the gate open, taken at the last compressed edge.
       gate_en falls at the first live edge, and the new ratio is loaded at the fourth live div falling edge.
     - The clocks are handed back 0.5 ns after the reload, and the new search runs in compressed time to the
       start of the calibration.
   * - startup
     - out_buffer's synchroniser stages and latch start at vdd (the open state). The logic leaves reset on its own
       clocks, and run rises at the first live reference edge.
     - 1.5 ns after gate_rst falls, with the ring running and the gate closed

Measurements
------------

Every crossing is taken at half supply on out and on gate_en at the out_buffer pin. The gate passes the output
from gate_en's rising crossing until its falling one, and for three more rising edges after that, because the
two synchroniser stages and the latch need up to three clock edges when the first stage misses its setup.

.. list-table::
   :header-rows: 1
   :widths: 22 50

   * - Figure
     - Meaning
   * - min_phase_ps
     - Shortest high or low phase among the output pulses that the gate passed, over every window. Row
       min_phase (at least 67 ps).
   * - min_phase_window
     - Window of that phase, numbered in the order step0, step1, step2, step3, choice, opening, ratio, startup
   * - early_pulses
     - Rising output crossings outside what the gate passed, over every window. Row gate_early_pulses (none).
   * - WINDOW_min_phase_ps, WINDOW_early_pulses
     - The same for one window
   * - opening_out_ghz
     - Output frequency while the gate is open. The bench fails outside 5.4 to 6.6 GHz, because the target band
       of the corner would then need updating.
   * - opening_stop_after_close_ns
     - Time from gate_en's fall to run's fall. The bench fails if the ring stops first.
   * - WINDOW_reversal_ps
     - How far the logic ran ahead of ngspice when ngspice rejected a step, which d_cosim cannot take back. The
       bench fails beyond one maximum step.
   * - cpu_s
     - CPU time of the bench and its simulators

Results
-------

Figures of the gate bench in the clean-clone sign-off at 810cbcc, on the transistor-level schematic, two windows
at a time. RATIO_LOAD waits a cycle for an idle handshake, so the ratio window's reload comes at the fourth live
div falling edge.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12

   * - Figure
     - tt
     - ss
     - ff
   * - min_phase_ps (at least 67)
     - 78.75
     - 72.09
     - 74.93
   * - Window of the shortest phase
     - ratio
     - ratio
     - ratio
   * - opening_min_phase_ps
     - 78.76
     - 73.46
     - 75.25
   * - ratio_min_phase_ps
     - 78.75
     - 72.09
     - 74.93
   * - early_pulses (none allowed)
     - 0
     - 0
     - 0
   * - Windows run
     - 8
     - 8
     - 8
   * - opening_out_ghz
     - 6.15
     - 6.05
     - 6.13
   * - opening_stop_after_close_ns
     - 2.03
     - 2.00
     - 2.00
   * - cpu_s
     - 180
     - 165
     - 198

At code 64 the output's duty is 51 % at tt, 45 % at ss and 54 % at ff. The shortest phase is therefore a low
phase at tt and ff, and at ss the first high phase after the gate opens, 1 to 2 ps shorter than the steady high
phase. The trim would centre the duty, and the bench keeps the untrimmed code as the harder case.

Limits of the bench
-------------------

The duty detector and comparator are not in the bench, so the applied code is the model comparator's 64 with
code_half high, and the first phases show the duty of the ring and dcc_delay at that code. The duty bench covers the trim itself. The
four-cycle wait between gate_en falling and run falling is shortened to about 2 ns by the hand-back, which is
still well beyond the output's three-edge latency.
