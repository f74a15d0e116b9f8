Drift attempt 3: bit 0 current made up
======================================

Design
------

The ring of attempt 2 with Rfast0 at 8.95 kOhm instead of 9.72 kOhm (twice Rfast1). The extra current in the
bit 0 resistor leg makes up for the bit 0 weight leg and V-to-I leg, whose 1 and 2 fins fall short of their
binary share, so that steps which set bit 0 and steps which carry into bit 1 come out alike. The band inverters,
which no device used any longer, were removed. The osc bench measures each level over five periods instead of
six.

Results
-------

Transistor-level schematic, drift and osc benches at each corner.

====================  =========  =========  =========
Figure                tt         ss         ff
====================  =========  =========  =========
drift_pct (%)         1.67       1.93       1.06
drift.margin_v (V)    0.091      0.013      0.008
fmin (GHz)            2.52       1.74       3.86
fmax (GHz)            8.33       6.08       11.38
overlap_min (%)       71.4       61.1       77.7
step_max (%)          6.38       7.003      5.67
Kvco in lock (GHz/V)  2.25-5.82  1.89-3.89  3.23-6.61
leak_na (nA)          20.1       10.9       30.2
ring power (mW)       0.96       0.74       1.13
osc cpu_s (s)         225        207        246
drift cpu_s (s)       196        213        210
====================  =========  =========  =========

Shortfall
---------

The correction overshot. At ss the step from band 0 to band 1 became the largest at 7.003 %, against 6.92 % from
band 1 to band 2, where attempt 2 gave 6.93 % and 7.01 %. The osc bench at ff also took 246 s, just over 4 minutes.
