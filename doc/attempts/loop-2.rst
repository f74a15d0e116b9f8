Loop attempt 2: bias, PFD and pump started at rest
===================================================

Design
------

As attempt 1, except that the whole deck's bias, PFD and pump start at their operating point. A deck of those
blocks alone, with vctrl held at the settled value, en low and both clocks low, gives every node of the three
blocks, and the whole deck takes them as initial conditions beside the settled vctrl and C1. The ring and the
divider still start from zero with ``uic``. The free run that places the reference edges starts the same way.

Results
-------

``make loop`` at each corner on this tree. Settling run on transistors with a behavioural ring and divider,
transistor run on the whole schematic.

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
settling time (ns)                 794       1222      382
model's settling time (ns)         842       1266      374
grid_error_ps (limit 5)            0.64      2.30      1.52
count errors                       0         0         0
correction of the right sign       1         1         1
C1's node after ten cycles (mV)    0.360     0.342     0.487
agreement_pct (limit 20)           2.24      7.57      0.23
power_mw (limit 20)                1.50      1.33      1.79
cpu_s                              3615      4287      3051
=================================  ========  ========  ========

Shortfall
---------

Every loop row is met in these runs. The bench still costs 51 to 71 minutes of CPU a corner, and its block
decks, free runs, settling run and transistor run must follow one another (45 to 67 minutes of wall time). The
slowest corner alone exceeds CI's 60 minutes, so the rows are judged outside CI by ``make loop`` and stay in ``signoff/pending``.

At ss the deck corrects the step more slowly than the model: ten cycles after it the deck's phase error is
46.5 ps and the model's 38.9 ps. The model's pump currents are the pump deck's steady currents at vctrl = 0.30 V,
while the loop at ss locks at 0.24 V with pulses of tens of picoseconds.
