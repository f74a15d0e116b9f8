Drift attempt 2: a wider cold-current stack
===========================================

Design
------

The ring of attempt 1 with the gate-grounded stack widened from 34 to 35 fins. The stack's current falls as the
die warms, so a wider stack lowers the drift of every band, by about 0.2 % a fin and a little more in the slow
bands. The table model of attempt 1, corrected band by band with that attempt's transistor runs, gave 1.66 % at
tt, 1.91 % at ss and 1.07 % at ff.

Results
-------

Transistor-level schematic, drift and osc benches at each corner.

====================  =========  =========  =========
Figure                tt         ss         ff
====================  =========  =========  =========
drift_pct (%)         1.67       1.92       1.06
drift.margin_v (V)    0.090      0.012      0.008
fmin (GHz)            2.52       1.74       3.86
fmax (GHz)            8.32       6.07       11.37
overlap_min (%)       71.9       61.7       77.7
step_max (%)          6.40       7.01       5.78
Kvco in lock (GHz/V)  2.25-5.79  1.89-3.87  3.23-6.59
leak_na (nA)          17.1       13.2       25.6
ring power (mW)       0.96       0.74       1.13
osc cpu_s (s)         316        290        340
drift cpu_s (s)       203        195        184
====================  =========  =========  =========

Shortfall
---------

The drift and the range rows are met at every corner. The band step at ss is 7.01 %, from band 1 to band 2.
Steps that carry into bit 1 were about 0.3 % larger than those that set bit 0, because the bit 0 weight leg and
V-to-I leg have 1 and 2 fins where their binary share is 1.5 and 2.5, so the bit 0 current is too small. The osc
bench still took more than 4 minutes of CPU (the machine was shared with other runs).
