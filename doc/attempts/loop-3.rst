Loop attempt 3: the loop bench in CI
====================================

Design
------

The bench runs only the block decks that its own runs use: the pump, preset and filter decks, the ring decks of
the bands that the band search visits (run one at a time in the order of the search, with the RTL's own path
checked against them afterwards), the PFD's reset and slip from a deck of short pulses, and a ring start deck of
the first band for the divider's delays. The RTL picks the band and g on the model. The model's pump then takes
the steady currents at the fitted lock point for every g and, at the chosen g, the currents of pulses as long as
those after the phase step. The settling run's ring and divider are XSPICE event models, with time points forced
only around the PFD's edges. The whole deck starts from a running ring and divider at its operating point, and its
first div period, before the pump acts, gives its free-running frequency.

Results
-------

``signoff sim signoff/cuyclock.toml loop`` at each corner on this tree, in a clean copy, while other benches ran on
the machine. Settling run on transistors with a behavioural ring and divider, transistor run on the whole
schematic.

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
band, g code                       6, 3      1, 4      13, 2
ring decks run                     4         4         4
settling time (ns)                 786       1206      390
model's settling time (ns)         842       1286      374
settling run points                90367     134271    46699
whole deck step (ps)               4         4         2.5
grid_error_ps (limit 5)            1.19      1.29      1.35
count errors                       0         0         0
correction of the right sign       1         1         1
agreement_pct (limit 20)           0.49      0.47      2.51
power_mw (limit 20)                1.50      1.25      1.79
deck against the scaled fit (ppm)  -40       -21       85
cpu_s                              897       968       867
=================================  ========  ========  ========

At tt the block decks, the model's cold start, the pump decks and the ring start deck took about 60 s of wall
time on two threads, the settling run 360 s and the whole deck 435 s.

Shortfall
---------

Every loop row is met at every corner. The bench takes 14.5 to 16.1 minutes of CPU a corner against its budget
of 15, and misses it at ss, where the settling run lasts 1.39 us. The settling run and the whole deck take
nearly all of it. The whole deck holds 21604 time points at 4 ps (34409 at 2.5 ps at ff, where the ring's enable
node stops a longer step) at about 20 ms of CPU each. The settling run spends most of its points in the windows
around the PFD's edges, where no step may exceed about 3 ps.
