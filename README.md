# cuyclock

cuyclock is a 4.0 to 6.0 GHz integer-N charge-pump PLL for the PHY of a wide stacked-memory interface on the
ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 4M + S (16 to 24). The oscillator is a
three-stage current-starved ring with a 4-bit capacitor band bank and a temperature-compensated fixed current,
the divider is a TSPC 4/5 prescaler with main and swallow counters, and a duty-cycle corrector and a glitch-free
clock gate drive the output. The control logic `cuyclock_ctrl` starts the loop, searches the band, calibrates the
loop gain, detects phase lock and a lost reference, and trims the duty. It is a pre-layout design: every analog
block is a transistor-level schematic drawn in xschem under `cells/`, from which xschem writes the simulated
SPICE netlist, and the logic is synthesisable SystemVerilog under `rtl/`.

```
 ref_in --50R--> [pfd] --up/dn--> [charge_pump] --icp--> [loop_filter] --vctrl--> [ring_vco] --ring--+
  (250 MHz)       | ^ slip   Icp = n x g x iunit   R (shorted by pre), C1, C2        band[3:0]       |
                  | |              ^ pre, cal: vctrl to vpre or vcal [bias_beta]                     |
                  | +--div-- [pulse_swallow] <--pclk/mc-- [prescaler45] <----------------------------+
                  |            M, S                                                                  |
   clk_out <------|---- [out_buffer: sync, gate, driver, rep] <-- [dcc_delay] <----------------------+
                  |          | rep, repb             gate_en, rst     ^ code[6:0], half
                  |          +--> [duty_detector] --> [chop_comparator] --dec--+
                  v                                                            v
          [cuyclock_ctrl: sequencer, band search by pclk count, gain calibration (g), lock and loss,
           reference-loss detector, registers, duty trim] --> run, en, pre, cal, band, g, n, M, S, code, half
```

The oscillator gain is negative: the V-to-I is a PMOS whose gate is vctrl, and the filter returns to vdd, so up
sinks current from the filter and dn sources it. The pump's unit current is vdd/4 across a resistor of the
filter's kind, and the pump current is N times that unit, so Icp x R / N follows only the supply. The logic
measures the chosen band's gain by counting it at vpre and at vcal and sets the 3-bit g (0.59 to 2.0) so that
g x Kvco holds its target over the corners. Lock needs 64 reference cycles without slip (a phase error over
about 50 ps at the PFD) and a matching count.

## Results

The table is `spec/table.md` of the `signoff run` that `.ci/run` made on a clean clone of this tree at commit
4a6ec10 on 2026-12-21 with the stock ngspice 45 build (verdict SIGNOFF OPEN, every failure listed in
`signoff/pending`), with the row descriptions of the present configuration. Every figure comes from the
transistor-level schematic without layout, except the model rows, which come from the model fitted to the corner's
transistor block decks, and the logic rows, which come from the RTL in Icarus.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency reached by the bands | at most 4 | 3.859 | GHz | ff | 1.7426 | 3.859 | met on the schematic |
| highest output frequency reached by the bands | at least 6 | 6.0743 | GHz | ss | 6.0743 | 11.375 | met on the schematic |
| least overlap of adjacent bands, as a share of a band's range | at least 10 | 61.345 | % | ss | 61.345 | 77.857 | met on the schematic |
| lock time from reset, band search included (model) | at most 3 | 2.6815 | us | ss | 2.1255 | 2.6815 | met on the schematic |
| least loop bandwidth over every ratio (model) | at least 3 | 4.5724 | MHz | ss | 4.5724 | 5.1096 | met on the schematic |
| greatest loop bandwidth over every ratio (model) | at most 8 | 6.8065 | MHz | ff | 5.3698 | 6.8065 | met on the schematic |
| least phase margin over every ratio (model) | at least 55 | 63.387 | deg | ff | 63.387 | 70.245 | met on the schematic |
| integrated jitter, 10 kHz to 125 MHz, at 5.0 GHz (estimate from .noise and impulse sensitivity) | at most 4 |  | ps |  |  |  | not measured |
| integrated jitter, stretch target | at most 3 |  | ps |  |  |  | not measured (stretch) |
| reference spur at 250 MHz offset | at most -35 | -97.122 | dBc | ss | -97.122 | -97.122 | met on the schematic |
| duty-cycle error after trim, worst over inputs 40 to 60 % and mismatch seeds | at most 2 | 8.2359 | % | ss | 0.62848 | 8.2359 | missed on the schematic |
| shortest high or low phase at the output through band search and ratio change | at least 67 | 76.798 | ps | tt | 76.798 | 79.651 | met on the schematic |
| transistor loop: output edges against an ideal N x fref grid, last ten reference cycles | at most 5 | 2.3993 | ps | tt | 2.3993 | 2.3993 | met on the schematic |
| transistor loop: output edges against an ideal N x fref grid, last ten reference cycles | at most 5 | 2.3993 | ps | tt | 0.43913 | 2.3993 | met on the schematic |
| model against transistors on the phase-step response, largest difference as a share of the step | at most 20 | 1.3323 | % | ff | 0.29383 | 1.3323 | met on the schematic |
| supply power of the whole IP at 5.0 GHz (transistors) | at most 20 | 2.1907 | mW | tt | 2.1907 | 2.1907 | met on the schematic |
| divided-clock cycles from the last reference edge to the loss flag (logic bench on the model) | at most 16 | 6 | cycles | tt | 6 | 6 | met |
| failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the logic after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup and hold slack of the routed logic at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup and hold slack of the routed logic at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| PFD reset pulse in lock at N = 16 and 24 and the largest g, the pulse farthest from the middle of 30 to 60 ps | at least 30, at most 60 | 54.614 | ps | ss | 54.614 | 54.614 | met on the schematic |
| ratios from 16 to 24 that the divider missed at 1.8, 5 and 15 GHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest input frequency up to which every tested ratio divides, against 1.3 times the ring's fastest | at least 15 | 20 | GHz | tt | 20 | 20 | met on the schematic |
| duty detector vp - vn per 1 % of duty at rep, against its complement repb, 2 x vdd/100 over the supply range | at least 12, at most 16 | 13.311 | mV/% | ss | 13.311 | 14.636 | met on the schematic |
| dcc_delay shortening reach: 25 ps for a 60 % input at 4 GHz, 6 ps of the corrector's own skew at code 64 and the comparator's measured offset at 4 sigma through the 14 mV/% detector (18.6 ps at 4 GHz) | at least 51 | 53.632 | ps | tt | 53.632 | 56.747 | met on the schematic |
| dcc_delay lengthening reach: 25 ps for a 40 % input at 4 GHz, 6 ps of the corrector's own skew at code 64 and the comparator's measured offset at 4 sigma through the 14 mV/% detector (18.6 ps at 4 GHz) | at least 51 | 51.931 | ps | ss | 51.931 | 52.491 | met on the schematic |
| dcc_delay high phase rises with the code at the end codes, the centre and the largest carries | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| dcc_delay high phase added by the half-step load at code 64, in % of a 6 GHz period, so the applied mean is within 0.3 % of duty | at most 0.3 | 0.24274 | % | ss | 0.22559 | 0.24274 | met on the schematic |
| slowest dcc_delay varactor drive node to come within 5 % of its rail after a code or half move, so the pulse one period after a move is read settled | at most 100 | 62.6 | ps | ss | 37 | 62.6 | met on the schematic |
| wrong chop_comparator decisions at +2 and -2 mV, inputs straight and swapped | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| out_buffer output rising above half supply while rst is high | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| trim searches that ended on code 0 or 127, over the seeds, the inputs and the forced 3-sigma offset | at most 0 | 4 |  | ss | 0 | 4 | missed on the schematic |
| move of the plain comparator's threshold between a previous decision 20 mV above and one 20 mV below, 152 ns before it (0.07 % of duty, the offset residue's share of the budget) | at most 1 | 0.24991 | mV | tt | 0.24968 | 0.24991 | met on the schematic |
| worst abs((mean(rep) + mean(repb)) / (2 vdd) - 0.5) at the applied codes, gate closed, the repb skew's share of the budget | at most 0.3 | 0.23278 | % | ss | 0.12053 | 0.23278 | met on the schematic |
| worst abs(duty at out with the gate open - mean(rep) / vdd with it closed) at the applied codes, the pin against the replica's share of the budget | at most 0.6 | 0.84703 | % | ss | 0.42865 | 0.84703 | missed on the schematic |
| output pulses before the gate opens or after it has closed, over band steps, ratio change, opening and start-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| C1's node within 20 mV of vpre from the release of reset, against the search's first count (transistors) | at most 256 | 58.567 | ns | ss | 20.299 | 58.567 | met on the schematic |
| largest departure of the pump current at N = 16 to 24 from N times its value per unit at N = 20, up and down averaged at k = 3 (schematic) | at most 2 | 1.0246 | % | ss | 0.37096 | 1.0246 | met on the schematic |
| first down and up currents after the 64-cycle preset against the settled ones, N = 16 and k = 3, with the bias started from zero (schematic) | at most 2 | 0.014676 | % | ff | 0.0013787 | 0.014676 | met on the schematic |
| lowest lock point over band grids shifted by 0 to 7 % inwards, slower at N = 16 and faster at N = 24 (model) | at least 0.15 | 0.17366 | V | ss | 0.17366 | 0.29059 | met on the schematic |
| highest lock point over band grids shifted by 0 to 7 % inwards, slower at N = 16 and faster at N = 24 (model) | at most 0.45 | 0.40586 | V | ff | 0.30489 | 0.40586 | met on the schematic |
| ratio writes at N = 16, 20 and 24 from vctrl at 0.15 and 0.45 V whose search kept another band than a cold start, or that left another ratio in use (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| div periods of the whole transistor deck in lock that do not hold exactly N ring edges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the whole deck's phase error shrinks and vctrl rises after a 100 ps reference phase step | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest frequency step between adjacent bands at vpre | at most 7 | 6.9715 | % | ss | 5.6962 | 6.9715 | met on the schematic |
| least oscillator gain over vctrl 0.15 to 0.45 V in the bands that a lock at 4 to 6 GHz can use | at least 1.8 | 1.8915 | GHz/V | ss | 1.8915 | 3.2282 | met on the schematic |
| greatest oscillator gain over vctrl 0.15 to 0.45 V in the bands that a lock at 4 to 6 GHz can use | at most 6.8 | 6.6173 | GHz/V | ff | 3.9011 | 6.6173 | met on the schematic |
| current that the running ring draws from vctrl, worst over vctrl 0.15 to 0.45 V and every band | at most 45 | 26.147 | nA | ff | 14.579 | 26.147 | met on the schematic |
| least distance from 0.15 V or 0.45 V of the vctrl that holds 4, 5 or 6 GHz at one end of -40 to 125 C at the supply of the search, in the band picked at the other end | at least 0 | 0.00746 | V | ff | 0.00746 | 0.090865 | met on the schematic |
| largest move from -40 to 125 C of a picked band's frequency at vpre | at most 2 | 1.9049 | % | ss | 1.0545 | 1.9049 | met on the schematic |
| worst up/down current mismatch over vctrl 0.15 to 0.45 V, N = 16 and 24, k = 0 and 7 (schematic) | at most 2 | 1.0101 | % | ss | 0.092988 | 1.0101 | met on the schematic |
| preset from vdd to within 20 mV of vpre at C1's inner node, within the 64 reference cycles before the band search | at most 256 | 97.473 | ns | ss | 19.701 | 97.473 | met on the schematic |
| calibration step from vpre to vcal and back at C1's inner node, within the 20 reference cycles that the logic waits | at most 80 | 55.541 | ns | ss | 16.597 | 55.541 | met on the schematic |
| shortest PFD reset pulse at zero phase error | at least 30 | 34.982 | ps | ff | 34.982 | 55.319 | met on the schematic |
| longest PFD reset pulse at zero phase error | at most 60 | 55.319 | ps | ss | 35.088 | 55.319 | met on the schematic |
| wrong slip readings at 0, +-30 ps (low) and +-70 ps (high) of phase error | at least 0, at most 0 | 0 | readings | tt | 0 | 0 | met on the schematic |
| static phase offset from the vctrl leakage with the ring attached, at N = 16 and the smallest g | at most 10 | 1.3974 | ps | ss | 0.049077 | 1.3974 | met on the schematic |

The loop bench runs in CI at every corner. Its settling run holds the transistor bias, PFD, pump and filter
around the ring and divider as XSPICE event models (d_osc from the corner's fitted tuning curve, d_fdiv), starts
from the search's preset 3.5 % slow with div 1 ns late, and forces time points only in short windows after each
PFD edge. The transistor run then starts the whole deck at the settled vctrl, C1 and phase offset, with the ring
running and the bias, PFD and pump at their operating point. Its first div period, before the pump acts, gives
the deck's own free-running frequency for the model. The next ten reference cycles give the grid error, the count
and the power, and a 100 ps reference phase step is followed for ten more, against the model started from the
same state with the pump's currents at the lock point. The figures below are from the same sign-off (settling run
with the behavioural ring and divider, transistor run on the whole schematic).

| Figure | Unit | tt | ss | ff |
|---|---|---|---|---|
| band and g code picked by the RTL on the model | | 6, 3 | 1, 5 | 13, 2 |
| settling time of the settling run | ns | 786 | 1202 | 390 |
| model's settling time from the same start | ns | 842 | 1282 | 374 |
| static phase offset at the end of the settling run | ps | 0.24 | 3.56 | -5.72 |
| whole deck's free-running ring against the scaled fit | ppm | -10 | 41 | 49 |
| grid error over the first ten cycles in lock | ps | 2.399 | 0.439 | 1.275 |
| div periods without exactly 20 ring edges, of 20 counted | | 0 | 0 | 0 |
| phase error in the first cycle after the 100 ps step | ps | -98.9 | -100.2 | -99.1 |
| phase error ten cycles after the step | ps | -35.4 | -40.6 | -30.1 |
| C1's node ten cycles after the step, against before it | mV | 0.314 | 0.300 | 0.481 |
| correction of the right sign | | 1 | 1 | 1 |
| largest difference from the model, share of the step | % | 1.30 | 0.29 | 1.33 |
| supply power in lock | mW | 2.191 | 1.903 | 2.626 |
| CPU time of the bench | s | 726 | 819 | 762 |

Before the model took the pump's currents at the lock point, the transistors corrected the step at ss 14 %
more slowly than the model (agreement 7.57 %, `doc/attempts/loop-2.rst`). The bench's decks and their cost are
described in `doc/attempts/loop-3.rst`.

The spur bench (`make spur CORNER=ss`, `doc/spur.rst`) holds the bias, PFD, pump at its largest gain code, filter
and running ring in lock at N = 16 and 24 and gives -97.1 dBc at ss. The gate bench (`doc/gate.rst`) runs the ring,
divider, corrector delay and output buffer on transistors with the logic through d_cosim in eight windows (band
steps, ratio change, gate opening, start from stored ones), with no output pulse outside the gate. The duty bench
(`make duty`, `doc/corrector.rst`) runs in CI at every corner: eight mismatch seeds and a forced 3-sigma
comparator offset, 40 to 60 % inputs at 4 and 6 GHz, the RTL's own searches in cocotb and the trimmed duty at
the pin on transistors, read at eighty time steps a period. The corrector of the third attempt
(`doc/attempts/duty-3.rst`) meets the duty row at tt (0.63 %) and ff (0.71 %) and misses it at ss (8.24 %), where
one seed's 40 % input at 6 GHz lies beyond dcc_delay's reach; every other trim at ss lies within 0.60 %. The pin
against the replica misses its 0.6 % share at ss (0.85 % in that case, 0.78 % for seed 8), and the missed rows
stand in `signoff/pending`.

CPU time of each bench a corner, as the benches printed it in the same sign-off (`cpu_s`), on the stock ngspice
build with the benches sharing the machine's 8 cores, against the plan's budget a run:

| Bench | Budget | tt | ss | ff |
|---|---|---|---|---|
| osc | 240 s | 63 s | 58 s | 69 s |
| drift | 180 s | 46 s | 46 s | 53 s |
| pump | 180 s | 69 s | 62 s | 92 s |
| divider | 120 s | 133 s | 132 s | 126 s |
| outpath | 120 s | 83 s | 78 s | 94 s |
| model | 360 s | 179 s | 187 s | 174 s |
| gate | 240 s | 175 s | 146 s | 204 s |
| spur | 240 s |  | 90 s |  |
| logic | 120 s | 45 s |  |  |
| loop | 900 s | 726 s | 819 s | 762 s |
| duty | 420 s | 872 s | 952 s | 1044 s |

The duty bench (872 to 1044 s against 420 s) and the divider bench (126 to 133 s against 120 s) exceed their
budgets, and both stand in `signoff/pending`. The duty bench steps at eighty points a period (2.1 ps at 6 GHz)
instead of 5 ps, because a 5 ps step misread the pulses by up to 1 % of duty (`doc/design_notes.rst`, Duty bench).
The three faults (the model bench at every corner, the spur bench at ss and the logic bench once) took 215 s of wall
time. The whole `.ci/run` took 24.1 minutes of wall time and 139.7 minutes of CPU (user and system) on 8 cores, as
it printed them, so a machine of two cores would need about 70 minutes.

The CPU times depend on the machine's load beyond the run itself. The clean-clone sign-off of the same benches at
9c0f18b, an hour earlier on this machine, gave the same figures in every row but took 191.5 CPU minutes and 33.1
minutes of wall time, every bench about a third more (loop bench 1041 to 1193 s, duty bench 1183 to 1459 s, divider
bench 180 to 192 s, gate bench 192 to 301 s).

## Set-up

The project needs `signoff` (the sign-off command on this machine), ngspice 45 with the ASAP7 models under
`$PDK_ROOT`, Python 3.11 with venv, and Icarus Verilog 13 first on PATH for the logic and model benches (cocotb
runs the `iverilog` and `vvp` that PATH gives). The gate bench compiles the logic with that `iverilog` and runs
it inside ngspice through d_cosim, which loads the `ivlng.so` and `libvvp.so` installed with ngspice. The cells are drawn in xschem 3.4 and compared with netgen, both on PATH; the drawings are converted to PNG with CairoSVG and Pillow from PyPI. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; a run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

```
make sim     # the model bench at the typical corner, with its figures (about 5 minutes)
make test    # the tests of the measurement code and the model
```

`make signoff` runs `signoff run signoff/cuyclock.toml`, and `.ci/run` does what CI does: it installs the Python
packages into `.venv`, runs the tests and the whole sign-off, and prints `signoff/pending`. Longer runs:

| Target | What it runs |
|---|---|
| `make loop CORNER=ss` | the loop bench at one corner as CI runs it, about 15 minutes of CPU |
| `make model CORNER=ss` | the model bench at another corner |
| `make crossings` | each block's shortest bench (osc, pump, divider, outpath) at the four crossings of the corner ranges, tabulated in `doc/crossings.rst`, about 60 minutes of CPU (`make -j2 crossings` runs two benches at once) |
| `make wire2` | the osc, model, spur, duty and gate benches at tt, ss and ff with cwire_fast at 0.15 and 0.30 fF, tabulated in `doc/wire_loads.rst` with `doc/tuning_wire2.png`, 151 minutes of CPU for the osc, model, spur and gate runs (the gate bench runs two simulations at once) |
| `make study-tables` | the tables of both studies and the tuning plot again, from the runs in `build/` |
| `make spur CORNER=ss` | the spur bench, about 4 minutes of CPU |
| `make duty CORNER=ss` | the duty bench at one corner as CI runs it, 15 to 25 minutes of CPU |
| `make crossings-duty` | the duty bench at ss_cold and ff_hot_low, tabulated in `doc/crossings.rst` |
| `make wire2-duty` | the duty bench at tt, ss and ff with cwire_fast at 0.15 and 0.30 fF, tabulated in `doc/wire_loads.rst` |
| `make duty-closed` | the closed transistor trim at tt with duty_trim in Icarus through d_cosim (`study/duty.toml`), about 80 minutes of CPU on the stock build, estimated from 20 minutes on a faster one; it applied code 96 with the half step and left 49.98 % at out (`doc/corrector.rst`) |
| `make logic` | the logic bench and the reset test |
| `make netlists` | every leaf cell's netlist from its schematic (xschem) |
| `make drawings` | `doc/schematics/*.png` from the schematics |
| `make plots` | `doc/lock_transient.png` and `doc/bands.png` from a sign-off and a loop run at tt |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one xschem schematic and symbol a block (`CELL.sch`, `CELL.sym`), with the reason for each size beside the device, and the netlist that xschem writes from it (`CELL.spice`, `make netlists`); the device symbols in `cells/kit/`; `cuyclock_top.sp` wires the blocks in SPICE (`doc/schematics.rst`) |
| `rtl/` | the control logic `cuyclock_ctrl` in SystemVerilog, one module a file (`doc/logic.rst`) |
| `benches/` | ngspice decks (`divider`, `outpath`), the command benches of the oscillator (`osc.py`, with its bias and band-sweep decks `osc_bias.sp` and `osc_ring.sp`), the pump (`pump.py`), the reference spur (`spur.py`), the drift (`drift.py`), the model (`model.py`), the loop (`loop.py`) the gate (`gate.py`, with its logic wrapper in `gate_tb/`, `doc/gate.rst`) and the duty corrector (`duty.py`, with its cocotb searches in `duty_tb/`, `doc/corrector.rst`), and the logic bench (`logic.py`, with its Icarus reset test and cocotb cases in `logic_tb/`) |
| `cuyclock/` | the measurement code of the benches and the block decks that the model and loop benches share |
| `model/` | the edge-by-edge loop model, its cocotb harness, the linear loop and the calibration target (`doc/model.rst`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `study/` | the configurations of the crossing and wire-load studies, kept out of `signoff/` so that the sign-off does not run them |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes and the records of attempts |
