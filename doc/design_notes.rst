Design notes
============

Each note is a design failure met on the way: what failed, its cause and its fix. Figures are from the named
bench on the transistor-level schematic unless a note says otherwise.

Charge pump and PFD
-------------------

PMOS source in triode at the top of the range
   At vctrl = 0.45 V at ss the matching loop drove the PMOS gate to 0.11 V. The 4-fin LVT steering switches
   dropped 0.16 to 0.24 V at 40 uA. The switches are now SLVT of 8 fins (NMOS) and 12 fins (PMOS), and the main
   PMOS source has 32 fins.

Replica node 22 mV off vctrl at the bottom of the range
   At vctrl = 0.15 V at ss the matching amplifier's PMOS input pair sat in triode over its LVT NMOS mirror. The
   mirror is SLVT at 0.25 uA a fin, with a second stage (NMOS into a PMOS diode) so that the PMOS gate is a diode
   voltage.

Pump current 12 % high
   The pump gave 45 uA where 40 uA was set, because the drain voltages of the mirror diodes and the DAC segments
   differed. The DAC sum diode has 9 fins instead of 8.

Preset too slow
   The preset took 406 ns at tt, because the follower had about 1 mS of transconductance behind a 500 Ohm pass
   gate. The output mirrors are 40 times, the tail rises to 20 uA while pre is high, and the pass gate is a
   48-fin SLVT device (92 ns at tt, 173 ns at ss in the pump bench).

Time step too small at the enable edge
   The down-current run stopped with a 20 ps maximum step at the en edge. The current runs use a 5 ps maximum
   step.

CPU time not printed
   ``rusage totcputime`` printed nothing, and ngspice's ``shell`` splits its arguments at commas. The pump bench
   reads its CPU time from /proc in a one-line Python call.
