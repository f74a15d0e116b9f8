Reference spur
==============

The spur bench (``benches/spur.py``, ``make spur CORNER=ss``) holds bias_beta, the PFD, the pump and the loop
filter in lock at N = 16 and 24, with ring_vco running on vctrl, so that its V-to-I gates load vctrl and leak
into it. The pump runs at the largest gain code, k = 7 (g = 2.0), which is at or above the code that the
calibration picks at ss. The band is the one that the search keeps at vpre, found by bisection, and vctrl is the
level at which that band runs at N x fref, read between two rings 15 mV either side of it, whose slope is Kvco.
The reference and div come through rsource with tedge edges. In lock the charge per reference cycle is zero:
two lock runs hold div 4 ps either side of a centre, and the run in lock is the mix of the two that leaves no
charge on the filter, because vctrl's response to the small change of the pump's pulses is linear. While the
mix lies more than one span outside the two runs, the centre moves to the offset that they give, at most four
times. Each run settles for two reference cycles and measures two, at a 5 ps maximum step. vctrl's harmonics
are Fourier sums over the measured cycles, and the spur of harmonic k is the narrow-band FM sideband
20 log10(abs(Kvco) Vk / (2 k fref)), with Vk its peak amplitude. The row ref_spur takes the worse ratio at ss, and
the row spur_reset_pulse holds the PFD's reset pulse in the same runs to 30 to 60 ps.

.. list-table:: Spur bench, schematic transistors
   :header-rows: 1

   * - Figure (spur bench, schematic)
     - Unit
     - ss
     - tt
     - ff
   * - reference spur, worse ratio
     - dBc
     - -97.12
     - -98.40
     - -94.33
   * - ratio of the worse
     -
     - 24
     - 24
     - 16
   * - spur at 500 MHz
     - dBc
     - -103.42
     - -106.18
     - -100.96
   * - spur at 750 MHz
     - dBc
     - -107.79
     - -108.81
     - -104.12
   * - vctrl ripple at 250 MHz, worse ratio
     - uV
     - 2.20
     - 1.19
     - 2.66
   * - Kvco at the lock point, worse ratio
     - GHz/V
     - -3.17
     - -5.06
     - -3.62
   * - band and vctrl at N = 16
     -
     - 5, 0.263 V
     - 10, 0.293 V
     - 15, 0.406 V
   * - band and vctrl at N = 24
     -
     - 0, 0.167 V
     - 3, 0.325 V
     - 9, 0.340 V
   * - ring in lock against N x fref, N = 16 and 24
     - %
     - +0.08, +0.20
     - +0.05, +0.18
     - -0.05, +0.16
   * - div edge after the reference edge in lock, worse ratio
     - ps
     - -1.64
     - -1.99
     - -1.47
   * - PFD reset pulse, farthest from 45 ps
     - ps
     - 54.6
     - 40.9
     - 31.5
   * - CPU time of the bench
     - s
     - 136
     - 188 to 270
     - 288


The ss column comes from the bench whose lock runs start the reference at 1 ns, and the tt and ff columns from
the bench before that change, which started it at 2 ns (design notes, Spur bench lead-in). The ff column was run
with a 4 ps maximum step, because at 5 ps its lock run at N = 24 stops at ff (design notes). The reset pulse in lock at ff, 31.5 ps, lies near the lower end of its
budget.

The spur lies far inside the limit because nothing draws a steady current from vctrl in lock: the ring's gates
give a fraction of a nanoampere at these lock points, the off switches of the pump and the filter see no
voltage across them, and the pump's up and down pulses cancel within the reset pulse. A steady current I on
vctrl gives a ripple of about 2 I / (2 pi fref C2) at 250 MHz, so -35 dBc at N = 24 at ss takes about 4 uA
by hand. The planted fault ``tests/faults/gain_leg_on_vctrl.patch`` connects an idle gain leg of the pump to
vctrl. The bench then needs div 1.25 ns late at N = 24 and reads -22.69 dBc at ss (403 s of CPU, three attempts
of the lock search at each ratio), which fails the row.
