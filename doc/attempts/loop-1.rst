Loop attempt 1: whole deck started from zero
=============================================

Design
------

The settling run holds the transistor bias, PFD, pump and filter around a behavioural oscillator and divider
fitted at the corner, and starts from an operating point with en low, 3.5 % off frequency and div 1 ns late. The
transistor run starts the whole deck with ``uic`` at the settled vctrl and C1, every other node at zero but vdd.
The ring starts by itself, the PFD is enabled 1.5 ns before the first reference edge at about 15 ns, and the first
ten reference cycles give the grid error and the count. A 100 ps reference phase step follows.

Results
-------

``make loop`` at each corner, with the sign re-read from C1's node by ``make loop-measure`` on the same
waveforms. Settling run on transistors with a behavioural ring and divider, transistor run on the whole
schematic.

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
settling time (ns)                 794       1222      382
model's settling time (ns)         842       1266      374
grid_error_ps (limit 5)            6.20      6.60      3.27
count errors                       0         0         0
correction of the right sign       1         1         1
agreement_pct (limit 20)           1.56      1.83      0.12
power_mw                           1.55      1.39      1.82
cpu_s                              4223      4840      3689
=================================  ========  ========  ========

Shortfall
---------

The grid error misses at tt and ss. The first reference edge after the enable took 2.5 mV off vctrl at tt while
C1's node stayed put, so the ring ran fast for a few cycles and the phase error went from -1.9 ps to -11.9 ps
before the loop pulled it back. The settled loop never sees such a pulse. A run of the first 22 ns with the
bias and pump nodes saved showed why: from zero, iunit was still at 285 mV at the first edge against 235 mV at
rest, and the pump's replica loop had brought vrep only to 41 mV against vctrl at 319 mV (vgp at 374 mV against
378 mV), so the first pulses sank far more charge than they sourced. The bench, not the loop, was at fault.

The bench also costs 61 to 81 minutes of CPU a corner, and its settling run and transistor run must follow each
other, about an hour of wall time, so it cannot run inside CI's budget.
