Drift attempt 1: cold-current leg and gate-biased weight legs
=============================================================

Design
------

The fixed current of the earlier ring was set by resistors alone, so band 7 at tt ran 6.4 % faster at 125 C than
at -40 C at vpre. In this attempt the always-on part of the fixed current is a resistor (Rfix, 11.3 kOhm) in
parallel with a two-high stack of 34-fin SLVT PMOS whose gates are at vss. At that overdrive the stack is limited
by mobility, so its current falls as the die warms. The legs that the band code removes are a resistor leg, a
degenerated SLVT leg gated at 3/7 of vdd and a V-to-I leg each, weighted 1, 2, 4 and 8. The V-to-I legs are
switched in series with their gates on vctrl, which keeps Kvco nearly flat over the bands. The sizes came from a
table model of the ring (device currents and the ring's frequency against its current at -40, 25 and 125 C,
both taken from transistor runs), searched with Nelder-Mead under a fixed count of evaluations.

Results
-------

Transistor-level schematic, drift and osc benches at each corner.

====================  =========  =========  =========
Figure                tt         ss         ff
====================  =========  =========  =========
drift_pct (%)         1.86       2.08       0.83
drift.margin_v (V)    0.118      0.005      0.026
fmin (GHz)            2.48       1.72       3.79
fmax (GHz)            8.29       6.05       11.32
overlap_min (%)       72.2       62.0       78.0
step_max (%)          6.48       7.04       5.85
Kvco in lock (GHz/V)  2.28-5.83  1.91-3.89  3.27-6.65
leak_na (nA)          17.7       10.6       17.4
ring power (mW)       0.94       0.76       1.12
osc cpu_s (s)         257        231        280
====================  =========  =========  =========

Shortfall
---------

The drift over the picked bands is 2.08 % at ss (band 5, picked at 125 C for 4 GHz), and the band step at ss is
7.04 %. At a fixed current the ring itself runs faster when hot, and more so in the slow bands, so the net drift
rises by about 0.4 % a band (from -3.5 % at band 0 to +2.8 % at band 15 at tt). The search at ss picks its bands
from the six fastest, where the slope is steepest. The osc bench also took more than 4 minutes of CPU at tt and
ff.
