Control logic
=============

cuyclock_ctrl starts the loop, searches the band, measures the loop gain, watches lock and the reference, holds
the registers and trims the duty cycle. It is synthesisable SystemVerilog under ``rtl/``, one module a file, with
``cuyclock_ctrl`` as its top. Most of it runs on ref_clk. A Gray-coded counter of pclk runs on pclk and one of div
on the rising edge of div_clk, and the reference-loss detector and the ratio loader run on the falling edge of
div_clk.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 50

   * - Port
     - Width
     - Use
   * - ref_clk, div_clk, pclk
     - 1
     - Received reference, div of pulse_swallow, prescaler45 output
   * - rst_n
     - 1
     - Asserted asynchronously, released synchronously in each domain
   * - reg_we, reg_addr, reg_wdata, reg_rdata
     - 1, 2, 32, 32
     - Register port, written on the rising edge of ref_clk, read combinationally at reg_addr
   * - slip, dec
     - 1
     - From pfd and chop_comparator
   * - run
     - 1
     - bias_beta and ring_vco enable
   * - en, pre, cal
     - 1
     - pfd enable and the pump's preset controls
   * - band, g, n, m, s
     - 4, 3, 5, 3, 2
     - Band code, gain code k, pump ratio N = 4M + S, divider ratio
   * - gate_en, gate_rst
     - 1
     - out_buffer gate and reset
   * - code, code_half
     - 7, 1
     - dcc_delay code (64 is neutral) and its half-step load
   * - swap, cmp_clk
     - 1
     - The comparator's swap and clock
   * - lock, ref_lost, cal_fail
     - 1
     - Status

Registers
---------

The registers are written two reference edges after the release of rst_n at the earliest, because the ref_clk
domain leaves reset on the second edge. The reset values start the PLL by itself at N = 20.

.. list-table::
   :header-rows: 1
   :widths: 8 36 14 42

   * - Address
     - Fields
     - Reset
     - Notes
   * - 0 RATIO
     - M[2:0], S[5:4]
     - M = 5, S = 0
     - A write of M outside 4 to 6, or of M = 6 with S other than 0, is refused and sets ratio_err. A legal write
       clears ratio_err and restarts the sequence, even with the ratio in use.
   * - 1 CONTROL
     - run[0], trim_en[1], band_force[2], gain_force[3], g[6:4], band[11:8]
     - 0x833
     - band_force skips the search and gain_force the calibration. The forced g and band apply from the next
       search.
   * - 2 STATUS
     - lock[0], ref_lost[1], cal_fail[2], ratio_err[3], trim_end[4], state[11:8], band[15:12], g[18:16]
     - 0x38000
     - Read only
   * - 3 TRIM
     - code[6:0], code_half[7]
     - 64
     - The applied duty code, code + code_half / 2 in steps, read only

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 5 14 12 38 31

   * - State
     - Name
     - Outputs high
     - Duration
     - Next
   * - 0
     - IDLE
     - pre, gate_rst
     - while run is clear
     - RATIO_LOAD after a ratio write while idle, else PRESET
   * - 1
     - RATIO_LOAD
     - run, pre
     - until div_clk acknowledges the new M, S and n, and again for a write that came meanwhile
     - PRESET
   * - 2
     - PRESET
     - run, pre
     - 64 cycles
     - SEARCH
   * - 3
     - SEARCH
     - run, pre
     - five steps of 4 + 16 cycles (four at band 15) and one of 4 + 64 cycles
     - CALIBRATE, or ACQUIRE with gain_force
   * - 4
     - CALIBRATE
     - run, pre, cal
     - 22 + 64 + 1 cycles
     - CAL_RETURN, or FAIL if D is outside the table
   * - 5
     - CAL_RETURN
     - run, pre
     - 20 cycles
     - ACQUIRE
   * - 6
     - ACQUIRE
     - run, en
     - until lock, at most 512 cycles
     - TRIM (LOCKED with trim_en clear). After 512 cycles PRESET, or FAIL on the third failure.
   * - 7
     - TRIM
     - run, en, lock
     - 14 decisions of 38 cycles (532 cycles)
     - LOCKED, or ACQUIRE on a loss of lock
   * - 8
     - LOCKED
     - run, en, lock, gate_en
     - while locked
     - ACQUIRE on a loss of lock
   * - 9
     - GATE_CLOSE
     - run (pre as before)
     - 4 cycles
     - IDLE, where run falls and gate_rst rises
   * - 10
     - REF_WAIT
     - run
     - until the detector lets go
     - RATIO_LOAD after a ratio write, ACQUIRE if the band came from a finished calibration, FAIL after a
       failure, else PRESET
   * - 11
     - FAIL
     - run, pre, cal_fail
     - until a legal ratio write or run is cleared
     - RATIO_LOAD or GATE_CLOSE

A clear of run in any running state closes the gate first (GATE_CLOSE), so the ring stops four reference cycles
after gate_en falls. gate_rst follows run one cycle later on a start and rises with run's fall on a stop, and it
is high in reset. A legal ratio write drops gate_en and raises pre on the next cycle. The new M, S and n are
loaded on a falling edge of div_clk, which leaves the divider most of a count before it reloads.

RATIO_LOAD starts a load only while the handshake with div_clk is idle, and it leaves for PRESET only on an edge
that brings no write and finds none pending. A write that lands during a load, or on the edge where the
acknowledgement is seen, is therefore loaded after it, and once RATIO_LOAD has handed over to PRESET the ratio in
use (m, s and n) equals the RATIO register. A write taken in REF_WAIT, or on the edge where REF_WAIT is left, is
loaded in the same way when the reference has returned, ahead of FAIL, and clears cal_fail like any legal write.
Every load is followed by the whole of PRESET, 64 cycles with pre high, before the search's first window, so a
preset from either end of vctrl has settled and the search keeps the band that a cold start keeps.

Counts
------

Each count is the difference of two readings of a Gray-coded counter, taken W reference cycles apart. The counter
is sampled on the falling edge of ref_clk and retimed on the next rising edge, so one count of div or pclk is
exact to one edge and a sample taken during a step reads the old or the new value.

The search starts at band 8 and decides one bit a step, band 0 being the fastest. A 16-cycle pclk count above
16 M keeps the bit, which moves to a slower band. The fourth step leaves the last trial band and its neighbour
on the other side of the target, and a fifth 16-cycle count in that neighbour keeps whichever of the two counts
nearer 16 M (the fourth step's band on a tie). Every band change is followed by 4 cycles of settling before the
count. The chosen band is then counted over 64 cycles (count A).

The calibration raises cal and counts 64 cycles at vcal (count B) once the pump's calibration step has had 80 ns
to settle. The wait is counted from the rising edge of ref_clk that raises cal to the falling-edge sample that
opens count B, because only pclk edges after that sample are counted. A count read on a rising edge holds the
sample taken 2.5 cycles earlier, so count B is opened by the reading 22 cycles after cal rises, whose sample was
taken 20.5 cycles (82 ns) after it, the first sample at 80 ns or later. D = A - B selects the gain
code k by comparing D x N / M with the bounds below, which are the geometric midpoints between adjacent g taken
over the target T (parameter ``T``, default 146), written as multiples of T / 4096. A bound belongs to the code
above it. The table as built for T = 146:

.. list-table::
   :header-rows: 1
   :widths: 8 10 20 20

   * - k
     - g
     - D x N / M from
     - below
   * - 0
     - 0.595
     - 225.17
     - 292.0 (inclusive)
   * - 1
     - 0.707
     - 189.34
     - 225.17
   * - 2
     - 0.841
     - 159.22
     - 189.34
   * - 3
     - 1.000
     - 133.88
     - 159.22
   * - 4
     - 1.189
     - 112.57
     - 133.88
   * - 5
     - 1.414
     - 94.67
     - 112.57
   * - 6
     - 1.682
     - 79.59
     - 94.67
   * - 7
     - 2.000
     - 60.85
     - 79.59

A value below 60.85 (T / 2.4) or above 292 (2 T) sets cal_fail, which also covers a ring that does not tune
(D of zero or less).

Lock and loss of lock
---------------------

In ACQUIRE, lock is declared when slip has been low on 64 reference cycles in a row and the last of the
back-to-back 32-cycle div counts equals 32. From lock, the div count of each reference cycle less one is summed,
and loss of lock is declared when the sum reaches 2 either way or when slip was high on 4 of the last 8 cycles.
slip is sampled on the rising edge of ref_clk.

The kept band holds its target across -40 to 125 C at the supply of the search. A later move of the supply within
its range can take the lock point out of 0.15 to 0.45 V or out of the band's reach, and the loop then loses lock,
the gate closes and, after 512 cycles in ACQUIRE, the logic searches again.

Duty trim
---------

The trim runs two binary searches of the 7-bit code from 64, the first with swap low and the second with swap
high. Each decision applies a trial code and raises cmp_clk for one reference cycle 37 cycles (148 ns) later, when
the detector has settled to within five of its time constants at ss, and dec is read on the next edge together
with the move to the next trial code. Decisions are therefore 38 cycles apart, and the 14 decisions take 532
reference cycles (2.13 us). With swap low a low dec keeps the trial bit, and with swap high a high dec keeps it.
chop_comparator must hold its chop state for the whole trim and move it only on the falling edge of swap, so that
the swapped search sees every offset behind the swap with the opposite sign.

Each search ends on the code below its crossing, so the mean of the two crossings lies half a step above the mean
of the two results. The applied value in half steps is first + second + 1. Its upper seven bits are the applied
code and its lowest bit is code_half, which switches in dcc_delay's half-step load, so code + code_half / 2 lies
within half a step of the mean crossing. code_half is low while the searches run. trim_end is set when either
search ended on 0 or 127. gate_en rises on the cycle after the applied code appears.

Reference loss
--------------

The detector keeps a flag in two flip-flops. ref_mark, on ref_clk, is loaded with the inverse of div_mark on every
reference edge, so the flag (ref_mark unlike div_mark) is set by every edge and stays set however many edges come.
On each falling edge of div_clk, mark_sample takes ref_mark and div_mark takes the previous mark_sample, which
clears the flag only after a falling edge has sampled it. Edges that coincide in lock are therefore never read as
a loss, and no div frequency aliases. A quiet count of falling edges that found the flag clear restarts whenever it
is found set.

When the count reaches 4, the detector raises ref_lost and holds en, gate_en and lock low at the outputs,
because the sequencer stops with the reference. The band, g and vctrl (through the tri-stated pump) are held.
When the reference returns, the sequencer reads the loss through a two-flop synchroniser, leaves lock, lowers
its own en and gate_en, and acknowledges. The detector lets go only when that acknowledgement has crossed to
div_clk and the reference is present, so no unlocked cycle reaches the output.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Signal
     - From, to
     - Crossing
   * - pclk and div counts
     - pclk, div_clk rising to ref_clk
     - Gray code, sampled on the falling edge of ref_clk and retimed on the rising edge
   * - ref_mark
     - ref_clk to div_clk falling
     - mark_sample is the resolving stage
   * - div_mark
     - div_clk falling to ref_clk
     - Read by ref_mark without a synchroniser (timing exception)
   * - lost, load_ack
     - div_clk falling to ref_clk
     - Two-flop synchroniser
   * - loss_ack, load_req
     - ref_clk to div_clk falling
     - Two-flop synchroniser
   * - load_m, load_s
     - ref_clk to div_clk falling
     - Held from the toggle of load_req until its acknowledgement (timing exception)
   * - slip
     - pfd to ref_clk
     - One flop on the rising edge, because slip changes only near the falling edge of the received reference
   * - dec
     - chop_comparator to ref_clk
     - Read one reference cycle after cmp_clk rises, while the comparator's latch holds it
   * - rst_n
     - pin to every domain
     - Asserted asynchronously, released through two flops in each of ref_clk, div_clk (both edges) and pclk

A synchroniser on div_mark would add a reference cycle to every set of the flag, so with div at three times the
reference (750 MHz, which a search in a fast band can reach) the flag could read clear on more than four falling
edges in a row. Without it, a late or wrong value of ref_mark only delays the set by one reference cycle.

Verification
------------

``make lint`` runs ``verilator --lint-only -Wall`` and a Yosys synthesis through ``read_slang``, and both are
clean (Yosys reports no warning and its check pass finds no problem). The logic bench (``benches/logic.py``) first runs the Icarus reset test, which reads every output with the
clocks stopped, in reset with the clocks running and after the release before any write, and counts each output
that is ever unknown. It then runs the cocotb cases of ``benches/logic_tb/logic_cases.py`` on Icarus around the
model with ``model.nominal()``, the plan's typical values typed in. Every case also checks throughout that
gate_en is high only in LOCKED with lock high, that gate_rst is high whenever run is low, that run falls at least
two reference cycles after gate_en, that en and gate_en are low while ref_lost is high, and that ref_lost falls
only after the sequencer's own gate_en and lock are low. The bench prints a line for each case with pass or miss
and the figures in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - failures
     - Failed checks over every case, plus any test that stopped
   * - refloss_cycles
     - Worst count of div_clk cycles from the last reference edge to ref_lost
   * - unknown_outputs
     - Outputs read unknown in the reset test
   * - lock_time_nN_us, gate_time_nN_us
     - Lock and gate opening after the release of reset at N = 16, 20 and 24. The runs at 16 and 24 write
       RATIO 12 ns after the release, which restarts the preset.
   * - cpu_s
     - CPU time of the bench and its simulations

The cases on the model are the cold starts at N = 16, 20 and 24, a ratio change from 20 to 24 in lock, a 1 %
frequency error after lock with the pump dead, stops of the reference in PRESET, SEARCH, CALIBRATE, CAL_RETURN,
ACQUIRE, TRIM and LOCKED, a dead pump with the chosen band 0.2 % slow and 0.2 % fast (no lock, cal_fail after three
acquires), the band grid shifted in 1 % steps over one band step (the nearer band kept), and a ring that does not
tune. The dead pump is a parameter set with no pump current at any gain code, and the ring that does not tune is
one whose table holds each band's vpre frequency at every vctrl. The cases on clocks driven from the bench are the
registers with every legal and illegal ratio write, a second legal write on each of the 16 edges after a first and
a write on each edge from 6 before to 6 after REF_WAIT's exit (m, s and n against the RATIO register once the load
has finished), stops in FAIL, RATIO_LOAD, REF_WAIT, GATE_CLOSE and IDLE, div's falling edge moved in 5 ps steps
from 800 ps after the reference edge to 300 ps before it, to 300 ps after it and back onto it in lock, the first
pclk edge of count B at 80 to 84 ns after cal rises, returns of the reference 5 to 600 ps before a div falling
edge, a 1 % div error either way with slip low, window counts at div/ref of 0.9, 1.0 and 1.1, both ends of the gain
table and every bound at N = 20, the duty trim at 40 and 60 % input duty with 10 mV of comparator offset either way
and at 20 % (an end code), div from 10 to 750 MHz with the reference present, and a stop and restart of the ring.
A further trim case uses a comparator whose threshold lies at a fractional code, with seven crossings and offsets
that give first + second + 1 both odd and even. It checks that code + code_half / 2 is within half a step of the
crossing and equals the searches' mean in half steps, that the TRIM register reads the same, that every decision
has exactly one cmp_clk 37 cycles after its code move, that code_half is low while searching and that the trim
takes 532 cycles.

The planted fault (``tests/faults/refloss_rising_clear.patch``) clears the flag from the rising edge of div_clk.

Results
-------

From the logic bench at tt on ``model.nominal()`` (the plan's values, not measured), run by
``signoff sim signoff/cuyclock.toml logic --corner tt`` on commit d903805. Every case passed.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - failures
     - 0
   * - refloss_cycles
     - 6
   * - unknown_outputs
     - 0
   * - lock time at N = 16, 20, 24
     - 2.321, 1.826, 1.982 us
   * - gate opening at N = 16, 20, 24
     - 4.457, 3.961, 4.117 us
   * - relock after the change from 20 to 24
     - 1.856 us
   * - loss of lock after a 1 % error with slip low
     - 156 and 110 reference cycles
   * - pump step on vctrl before the flag (stored charge)
     - 10.4 mV
   * - first pclk edge of count B after cal rises
     - 82.6 ns
   * - edge of REF_WAIT's exit after the reference returns
     - 9
   * - trim length, from the first trial code to the applied one
     - 532 reference cycles
   * - applied code + code_half / 2 against the crossing, seven crossings
     - 0.3 steps at most
   * - cpu_s
     - 63 s
