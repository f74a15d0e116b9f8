Drift attempt 4: bit 0 current between attempts 2 and 3
=======================================================

Design
------

The ring of attempt 3 with Rfast0 at 9.34 kOhm, where the steps from band 0 to band 1 and from band 1 to band 2
at ss of attempts 2 and 3 cross when interpolated. The osc bench uses a maximum step of 1/42 of the fastest
period of the band before, instead of 1/45. This is the committed ring.

Results
-------

Transistor-level schematic, drift bench (run a4) and osc bench (run a5) at each corner.

====================  =========  =========  =========
Figure                tt         ss         ff
====================  =========  =========  =========
drift_pct (%)         1.67       1.93       1.06
drift.margin_v (V)    0.091      0.013      0.008
fmin (GHz)            2.52       1.74       3.86
fmax (GHz)            8.32       6.07       11.38
overlap_min (%)       71.6       61.3       77.9
step_max (%)          6.34       6.97       5.70
Kvco in lock (GHz/V)  2.25-5.82  1.89-3.89  3.23-6.61
leak_na (nA)          24.6       10.8       31.9
ring power (mW)       0.96       0.74       1.13
osc cpu_s (s)         213        204        233
drift cpu_s (s)       191        198        200
====================  =========  =========  =========

Every row of the oscillator is met at every corner. The margins are small: the drift at ss is 1.93 % against 2 %,
band 15 at ff needs 0.442 V at 125 C to come down to 4 GHz, band 0 at ss needs 0.163 V at 125 C to reach 6 GHz,
and the step at ss is 6.97 % against 7 %. The drift over every band, picked or not, is 3.7 % at tt, 4.4 % at ss
and 5.2 % at ff, because the slope of about 0.4 % a band remains. Weight legs gated nearer their threshold, tried
in the table model, raised the drift of the fast bands without flattening the slope among them.
