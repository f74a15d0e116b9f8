Wire loads of the ring and prescaler
====================================

Every local net of the schematic carries an estimated wire capacitor of {cwire}, and the ring and prescaler
nets carry {cwire_fast}, both 0.15 fF at every locked corner. Nothing analog is drawn, so this study takes the
place of extraction for the fastest nets: the range, bandwidth, spur, duty and minimum-phase benches are run
at tt, ss and ff with {cwire_fast} doubled to 0.30 fF and every other param as locked.

The doubled corners (tt_wire2, ss_wire2 and ff_wire2) live in ``study/wire2.toml``, which includes the
project's configuration and the locked limits, so every row of these benches is judged at 2x as at 1x. The
1x figures come from the same benches at the locked corners of the same configuration.

Running
-------

``make wire2`` runs each bench at tt, ss, ff and their doubled corners with ``signoff sim study/wire2.toml BENCH
--corner CORNER --out build/wire2/CORNER-BENCH``, draws ``doc/tuning_wire2.png`` and writes the tables below.
``make study-tables`` writes them again from the runs in ``build/``. A run that gives no figure is listed
under its table with the reason, and the step exits non-zero.

Results
-------

The osc, spur, duty and gate figures come from the transistor-level schematic, and the model bench's figures
from the model fitted to the corner's transistor block decks. Each cell holds the figure and, in parentheses,
its margin to the row's limit in the row's unit, negative where the row is missed.

.. begin wire2 figures

osc bench
~~~~~~~~~

+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+
| Row           | Limit        | Unit  | tt 1x         | tt 2x          | ss 1x           | ss 2x           | ff 1x          | ff 2x          |
+===============+==============+=======+===============+================+=================+=================+================+================+
| range_low     | at most 4    | GHz   | 2.524 (+1.48) | 2.523 (+1.48)  | 1.743 (+2.26)   | 1.742 (+2.26)   | 3.859 (+0.141) | 3.857 (+0.143) |
+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+
| range_high    | at least 6   | GHz   | 8.323 (+2.32) | 8.292 (+2.29)  | 6.074 (+0.0743) | 6.051 (+0.0514) | 11.38 (+5.38)  | 11.34 (+5.34)  |
+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+
| band_overlap  | at least 10  | %     | 71.62 (+61.6) | 72.05 (+62.1)  | 61.34 (+51.3)   | 61.82 (+51.8)   | 77.87 (+67.9)  | 77.97 (+68)    |
+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+
| band_step     | at most 7    | %     | 6.34 (+0.66)  | 6.342 (+0.658) | 6.971 (+0.0288) | 6.953 (+0.0468) | 5.698 (+1.3)   | 5.692 (+1.31)  |
+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+
| kvco_low      | at least 1.8 | GHz/V | 2.25 (+0.45)  | 2.248 (+0.448) | 1.891 (+0.0914) | 1.888 (+0.0882) | 3.228 (+1.43)  | 3.227 (+1.43)  |
+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+
| kvco_high     | at most 6.8  | GHz/V | 5.82 (+0.98)  | 5.815 (+0.985) | 3.892 (+2.91)   | 3.893 (+2.91)   | 6.615 (+0.185) | 6.605 (+0.195) |
+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+
| vctrl_leakage | at most 45   | nA    | 24.57 (+20.4) | 22.33 (+22.7)  | 10.8 (+34.2)    | 13.21 (+31.8)   | 31.86 (+13.1)  | 30.92 (+14.1)  |
+---------------+--------------+-------+---------------+----------------+-----------------+-----------------+----------------+----------------+

model bench
~~~~~~~~~~~

+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+
| Row                | Limit         | Unit | tt 1x          | tt 2x           | ss 1x            | ss 2x            | ff 1x            | ff 2x            |
+====================+===============+======+================+=================+==================+==================+==================+==================+
| lock_time          | at most 3     | us   | 2.205 (+0.795) | 2.245 (+0.755)  | 2.682 (+0.318)   | 2.693 (+0.307)   | 2.13 (+0.87)     | 2.11 (+0.89)     |
+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+
| bandwidth_low      | at least 3    | MHz  | 5.109 (+2.11)  | 5.148 (+2.15)   | 4.566 (+1.57)    | 4.513 (+1.51)    | 4.935 (+1.93)    | 4.937 (+1.94)    |
+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+
| bandwidth_high     | at most 8     | MHz  | 6.027 (+1.97)  | 6.166 (+1.83)   | 5.413 (+2.59)    | 5.431 (+2.57)    | 6.525 (+1.48)    | 6.531 (+1.47)    |
+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+
| phase_margin       | at least 55   | deg  | 68.87 (+13.9)  | 68.9 (+13.9)    | 70.23 (+15.2)    | 70.22 (+15.2)    | 63.37 (+8.37)    | 63.38 (+8.38)    |
+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+
| preset_first_count | at most 256   | ns   | 33.58 (+222)   | 33.58 (+222)    | 58.54 (+197)     | 58.54 (+197)     | 20.26 (+236)     | 20.26 (+236)     |
+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+
| lock_point_low     | at least 0.15 | V    | 0.262 (+0.112) | 0.2724 (+0.122) | 0.1721 (+0.0221) | 0.1651 (+0.0151) | 0.2905 (+0.141)  | 0.2895 (+0.14)   |
+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+
| lock_point_high    | at most 0.45  | V    | 0.34 (+0.11)   | 0.3389 (+0.111) | 0.3178 (+0.132)  | 0.3278 (+0.122)  | 0.4057 (+0.0443) | 0.4051 (+0.0449) |
+--------------------+---------------+------+----------------+-----------------+------------------+------------------+------------------+------------------+

spur bench
~~~~~~~~~~

+------------------+-------------+------+---------------+---------------+----------------+---------------+---------------+-----------+
| Row              | Limit       | Unit | tt 1x         | tt 2x         | ss 1x          | ss 2x         | ff 1x         | ff 2x     |
+==================+=============+======+===============+===============+================+===============+===============+===========+
| ref_spur         | at most -35 | dBc  | -98.4 (+63.4) | -99.2 (+64.2) | -97.07 (+62.1) | -96.02 (+61)  | -92.4 (+57.4) | no figure |
+------------------+-------------+------+---------------+---------------+----------------+---------------+---------------+-----------+
| spur_reset_pulse | 30 to 60    | ps   | 40.92 (+10.9) | 40.93 (+10.9) | 54.61 (+5.39)  | 54.62 (+5.38) | 32.8 (+2.8)   | no figure |
+------------------+-------------+------+---------------+---------------+----------------+---------------+---------------+-----------+

Runs without figures:

- ff 2x: build/wire2/ff_wire2-spur/spec/values.csv has no figure at ff_wire2 for ref_spur, spur_reset_pulse (spur ff_wire2: the command of bench spur exited with 1: spur: ngspice exited with 1; see build/wire2/ff_wire2-spur/spec/spur/ff_wire2/lock_n16_0a.log; see build/wire2/ff_wire2-spur/spec/spur/ff_wire2/command.log)

duty bench
~~~~~~~~~~

+----------------+-----------+------+------------------------+---------+-----------+---------+------------------------+---------+
| Row            | Limit     | Unit | tt 1x                  | tt 2x   | ss 1x     | ss 2x   | ff 1x                  | ff 2x   |
+================+===========+======+========================+=========+===========+=========+========================+=========+
| duty           | at most 2 | %    | 2.251 (-0.251, missed) | not run | no figure | not run | 2.559 (-0.559, missed) | not run |
+----------------+-----------+------+------------------------+---------+-----------+---------+------------------------+---------+
| duty_end_codes | at most 0 |      | 7 (-7, missed)         | not run | no figure | not run | 7 (-7, missed)         | not run |
+----------------+-----------+------+------------------------+---------+-----------+---------+------------------------+---------+

Runs without figures:

- tt 2x: not run
- ss 1x: build/wire2/ss-duty/spec/values.csv has no figure at ss for duty, duty_end_codes (duty ss: the command of bench duty exited with 1: duty: the pulse that rises at 2.409e-09 s is longer than a period; see build/duty-ss/spec/duty/ss/command.log)
- ss 2x: not run
- ff 2x: not run

gate bench
~~~~~~~~~~

+-------------------+-------------+------+---------------+-------------+-------------+---------+---------------+---------------+
| Row               | Limit       | Unit | tt 1x         | tt 2x       | ss 1x       | ss 2x   | ff 1x         | ff 2x         |
+===================+=============+======+===============+=============+=============+=========+===============+===============+
| min_phase         | at least 67 | ps   | 78.81 (+11.8) | 79.03 (+12) | 72.1 (+5.1) | 72 (+5) | 75.03 (+8.03) | 75.11 (+8.11) |
+-------------------+-------------+------+---------------+-------------+-------------+---------+---------------+---------------+
| gate_early_pulses | at most 0   |      | 0 (+0)        | 0 (+0)      | 0 (+0)      | 0 (+0)  | 0 (+0)        | 0 (+0)        |
+-------------------+-------------+------+---------------+-------------+-------------+---------+---------------+---------------+

.. end wire2 figures

CPU time of each run in seconds, as the bench printed it (``cpu_s``):

.. begin wire2 cpu

+-------+-------+-------+-------+-------+-------+-------+
| Bench | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
+=======+=======+=======+=======+=======+=======+=======+
| osc   | 212   | 194   | 192   | 191   | 236   | 232   |
+-------+-------+-------+-------+-------+-------+-------+
| model | 915   | 917   | 824   | 838   | 911   | 910   |
+-------+-------+-------+-------+-------+-------+-------+
| spur  | 226   | 226   | 208   | 204   | 252   |       |
+-------+-------+-------+-------+-------+-------+-------+
| duty  | 1249  |       |       |       | 2411  |       |
+-------+-------+-------+-------+-------+-------+-------+
| gate  | 266   | 209   | 251   | 202   | 270   | 199   |
+-------+-------+-------+-------+-------+-------+-------+

.. end wire2 cpu

Effect of the doubled load
--------------------------

Doubling cwire_fast moves no row of the osc, model or gate benches across its limit. Each ring node (n1 to
n3) carries the band bank's 53.5 fF base capacitor beside its own devices, so 0.15 fF more is about 0.3 % of
the node, and the ring's highest frequency falls by 0.4 % (8.323 to 8.292 GHz at tt, 6.074 to 6.051 GHz at
ss). At ss that takes range_high's margin from 74 MHz to 51 MHz, the smallest margin of the range rows. Band
steps move by less than 0.02 of a percentage point, overlaps by less than 0.5 of a point, gains by at most
0.01 GHz/V and the vctrl leakage by up to 2.4 nA either way. The model bench, fitted to the corner's
block decks, gives bandwidths within 3 % of the 1x figures and lock times within
40 ns, and the lowest lock point at ss falls from 0.172 V to 0.165 V, 15 mV above its limit. The gate bench's
shortest output phase moves by less than 0.3 ps.

The spur bench at 2x gives -99.2 dBc at tt and -96.0 dBc at ss, within 1.1 dB of the 1x figures and more
than 60 dB inside the limit, and the PFD's reset pulse moves by less than 0.02 ps. At ff_wire2 its first lock
run (N = 16) stopped with "timestep too small" 6 ns in, naming the bias's pm1, so that run gave no figure.
This is the marginal stop at the bench's 5 ps maximum step at ff that the design notes record under Spur
bench. The 1x run at ff went through at 5 ps.

The duty rows of the table above come from the corrector's first design (``doc/attempts/duty-1.rst``), whose
run at ss stopped. The present corrector's duty bench at 1x and 2x is tabulated under Duty bench at 1x and 2x
below.

The osc and model runs were made on the hand-written cell netlists at commit 6743d0a, and the gate and spur
runs on the netlists that xschem writes from the schematics. The crossings study found the two kinds equal
within 0.001 % in every figure of the osc bench.

Note that the study doubles only the estimated wire capacitor of the schematic. The parasitics of a drawn ring
would add far more than 0.15 fF a node, so these figures show the sensitivity to the wire estimate and do not
stand for a layout.

.. image:: tuning_wire2.png

The plot gives the tuning curves of every band at 1x (solid, in colour) and 2x (dashed, black), from the osc bench's tuning lines.

Duty bench at 1x and 2x
-----------------------

``make wire2-duty`` runs the duty bench at tt, ss and ff and at their doubled corners and writes the table
below, from the transistor-level schematic (runs at commit f73b8d5 on the stock ngspice build, three benches at
once). The 2x figures equal the 1x ones, because no node of the duty bench's decks carries cwire_fast. The
corrector's cells put cwire on their nodes, and a source with two inverters stands in for the ring, whose output
is the cwire_fast node that dcc_delay loads. The study therefore says nothing of the corrector's own wiring.

.. begin duty figures

duty bench
~~~~~~~~~~

+----------------+-------------+------+-----------------+-----------------+------------------------+------------------------+-----------------+-----------------+
| Row            | Limit       | Unit | tt 1x           | tt 2x           | ss 1x                  | ss 2x                  | ff 1x           | ff 2x           |
+================+=============+======+=================+=================+========================+========================+=================+=================+
| duty           | at most 2   | %    | 0.6285 (+1.37)  | 0.6285 (+1.37)  | 8.236 (-6.24, missed)  | 8.236 (-6.24, missed)  | 0.7123 (+1.29)  | 0.7123 (+1.29)  |
+----------------+-------------+------+-----------------+-----------------+------------------------+------------------------+-----------------+-----------------+
| duty_end_codes | at most 0   |      | 0 (+0)          | 0 (+0)          | 4 (-4, missed)         | 4 (-4, missed)         | 0 (+0)          | 0 (+0)          |
+----------------+-------------+------+-----------------+-----------------+------------------------+------------------------+-----------------+-----------------+
| duty_kick      | at most 1   | mV   | 0.2499 (+0.75)  | 0.2499 (+0.75)  | 0.2497 (+0.75)         | 0.2497 (+0.75)         | 0.2497 (+0.75)  | 0.2497 (+0.75)  |
+----------------+-------------+------+-----------------+-----------------+------------------------+------------------------+-----------------+-----------------+
| duty_repb_skew | at most 0.3 | %    | 0.1679 (+0.132) | 0.1679 (+0.132) | 0.2328 (+0.0672)       | 0.2328 (+0.0672)       | 0.1205 (+0.179) | 0.1205 (+0.179) |
+----------------+-------------+------+-----------------+-----------------+------------------------+------------------------+-----------------+-----------------+
| duty_out_rep   | at most 0.6 | %    | 0.4743 (+0.126) | 0.4743 (+0.126) | 0.847 (-0.247, missed) | 0.847 (-0.247, missed) | 0.4287 (+0.171) | 0.4287 (+0.171) |
+----------------+-------------+------+-----------------+-----------------+------------------------+------------------------+-----------------+-----------------+

.. end duty figures

.. begin duty cpu

+-------+-------+-------+-------+-------+-------+-------+
| Bench | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
+=======+=======+=======+=======+=======+=======+=======+
| duty  | 718   | 716   | 802   | 763   | 874   | 844   |
+-------+-------+-------+-------+-------+-------+-------+

.. end duty cpu
