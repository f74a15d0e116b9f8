Duty attempt 2: differential detector, spaced decisions and the late split
===========================================================================

Design
------

The corrector as described in the corrector document at commit c13d1ca:

- duty_detector filters rep against its complement repb (14 mV per 1 % of duty at tt), which halves the
  comparator's offset in duty.
- duty_trim clocks the comparator once a decision, 148 ns after each code, and applies the sum of the two
  results plus one in half steps through dcc_delay's half-step load.
- chop_comparator holds its chop state for a whole trim (it toggles on the fall of swap), and 20 fF at each node
  between its crosses takes the latch's kickback.
- dcc_delay has matched shortening and lengthening sides (both through weak RVT pull-downs into NMOS varactors),
  decoders that settle a code within 63 ps at ss and at least 51 ps of reach a side.
- out_buffer splits the pin and the replica at their last stage, a NOR2 of repb and the inverted enable into
  50 fF with LVT devices, and repb is the last node of the common clock chain.

Results
-------

Outpath bench, transistor-level schematic, every row met at tt, ss and ff: detector gain 13.3 to 14.7 mV/%,
reach 51.8 to 56.7 ps a side, half step 0.22 to 0.26 % of a 6 GHz period, decoder settle 37 to 63 ps, no wrong
comparator decision. The comparator's thresholds read as the logic clocks it (seeds 0, 7 and 8, tt and ss) left a
residue between the two swap states within 0.13 mV, and a previous decision held 20 mV either side moved every
threshold by less than 0.5 mV. The offset's sigma over seeds 1 to 8 was 22 to 24 mV.

The terms that the trim can't see were read on out_buffer alone in a short deck (dcc_delay at code 64, 50 %
input, delvtrand on out_buffer's transistors, seeds 1 to 8), before the duty bench was finished:

.. list-table:: out_buffer after the split at 6 GHz, seeds 1 to 8 (%, schematic)
   :header-rows: 1
   :widths: 16 28 28

   * - Corner
     - repb skew, sigma / worst
     - pin against replica, sigma / worst
   * - tt
     - 0.12 / +0.18
     - 0.48 / -0.78
   * - ss
     - 0.20 / -0.54
     - 0.76 / +1.24
   * - ff
     - 0.08 / +0.22
     - 0.31 / -0.55

The duty bench was not run on this design.

Analysis
--------

At 6 GHz and ss the pin against the replica reached twice its 0.6 % share of the budget and the repb skew 1.8
times its 0.3 %, so the budget's linear sum came to 2.63 % and the locked row's 2 % could not be shown by the
budget. Each transistor that repb drives in the last stages moves the duty by about 0.2 % per sigma: 15 mV is
about 5 % of the stage's current, and its delay into 50 fF was 8.5 ps. The slow edge of repb, whose 64-fin
pull-down drove 565 fins, turned each threshold shift into a further time shift. The next attempt makes the last
stages and the end of the chain faster, with more overdrive per 15 mV.
