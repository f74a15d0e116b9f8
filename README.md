# cuyclock

cuyclock is a 4.0 to 6.0 GHz integer-N charge-pump PLL for the PHY of a wide stacked-memory interface on the
ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 4M + S (16 to 24). The oscillator is a
three-stage current-starved ring with a 4-bit capacitor band bank and a temperature-compensated fixed current,
the divider is a TSPC 4/5 prescaler with main and swallow counters, and a duty-cycle corrector and a glitch-free
clock gate drive the output. The control logic `cuyclock_ctrl` starts the loop, searches the band, calibrates the
loop gain, detects phase lock and a lost reference, and trims the duty. It is a pre-layout design: every analog
block is a transistor-level SPICE subcircuit under `cells/`, and the logic is synthesisable SystemVerilog under
`rtl/`.

```
 ref_in --50R--> [pfd] --up/dn--> [charge_pump] --icp--> [loop_filter] --vctrl--> [ring_vco] --ring--+
  (250 MHz)       | ^ slip   Icp = n x g x iunit   R (shorted by pre), C1, C2        band[3:0]       |
                  | |              ^ pre, cal: vctrl to vpre or vcal [bias_beta]                     |
                  | +--div-- [pulse_swallow] <--pclk/mc-- [prescaler45] <----------------------------+
                  |            M, S                                                                  |
   clk_out <------|---- [out_buffer: sync, gate, driver, rep] <-- [dcc_delay] <----------------------+
                  |          | rep                   gate_en, rst     ^ code[6:0]
                  |          +--> [duty_detector] --> [chop_comparator] --dec--+
                  v                                                            v
          [cuyclock_ctrl: sequencer, band search by pclk count, gain calibration (g), lock and loss,
           reference-loss detector, registers, duty trim] --> run, en, pre, cal, band, g, n, M, S, code
```

The oscillator gain is negative: the V-to-I is a PMOS whose gate is vctrl, and the filter returns to vdd, so up
sinks current from the filter and dn sources it. The pump's unit current is vdd/4 across a resistor of the
filter's kind, and the pump current is N times that unit, so Icp x R / N follows only the supply. The logic
measures the chosen band's gain by counting it at vpre and at vcal and sets the 3-bit g (0.59 to 2.0) so that
g x Kvco holds its target over the corners. Lock needs 64 reference cycles without slip (a phase error over
about 50 ps at the PFD) and a matching count.

## Results

The table is `spec/table.md` of the `signoff run` that `.ci/run` made on a clean clone of this tree on
2026-12-20 (verdict SIGNOFF OPEN, every failure listed in `signoff/pending`). Every figure comes from the
transistor-level schematic, without layout. Rows of parts that are not built yet are shown as not measured.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| lowest output frequency reached by the bands | at most 4 | 3.779 | GHz | ff | met |
| highest output frequency reached by the bands | at least 6 | 6.699 | GHz | ss | met |
| least overlap of adjacent bands | at least 10 | 33.45 | % | ss | met |
| transistor loop, grid error over ten reference cycles, typical corner | at most 5 | 1.228 | ps | tt | met |
| transistor loop, grid error over ten reference cycles, every corner | at most 5 | 2.178 | ps | ss | met |
| supply power at 5.0 GHz | at most 20 | 1.574 | mW | tt | met |
| lock time, bandwidth, phase margin (model) | | | | | not measured: model not built |
| integrated jitter at 5.0 GHz (4 ps, stretch 3 ps) | | | | | not measured: jitter bench not built |
| reference spur at ss | | | | | not measured: spur bench not built |
| duty-cycle error after trim | | | | | not measured: duty bench not built |
| shortest output phase through search and ratio change | | | | | not measured: gate bench not built |
| model against transistors | | | | | not measured: model not built |
| reference loss, logic bench, reset, flow and slack | | | | | not measured: logic not built |

The loop figures come from the loop bench's two runs at each corner. A settling run of the transistor bias,
PFD, pump and filter around a behavioural oscillator and divider fitted to that corner's ring starts 1 ns and
15 mV off lock and settles within 621 ns at tt (737 ns at ss, 433 ns at ff). Ten reference cycles of the whole
transistor deck, started on a div edge at the settled phase offset less 5 ps, then give the grid error, the
count (200 output edges and 10 div edges in every run) and the sign of the correction. The whole deck over
1.2 us would take about 100 minutes of CPU a corner, so it is a long run outside CI (`make loop-whole`). The
design notes record the one made.

| Bench | CPU at tt | at ss | at ff |
|---|---|---|---|
| loop | 1435 s | 1417 s | 1527 s |
| osc | 246 s | 227 s | 266 s |

The whole `.ci/run` took about 33 minutes of wall time on 8 cores.

`doc/lock_transient.png` shows the phase error and vctrl of the tt settling run from that sign-off together with
the long whole-deck run, and `doc/bands.png` the band frequencies at vpre from the osc bench at each corner. Both
are written by `doc/plots.py` (`make plots`) from the runs that its arguments name.

## Set-up

The project needs `signoff` (the sign-off command on this machine), ngspice 45 with the ASAP7 models under
`$PDK_ROOT`, Python 3.11 with venv, and Icarus Verilog 13 first on PATH for the logic bench (cocotb runs the
`iverilog` and `vvp` that PATH gives). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; a
run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

```
make sim     # the loop bench at the typical corner, with its figures (about 28 minutes)
make test    # the tests of the measurement code
```

`make signoff` runs `signoff run signoff/cuyclock.toml`, and `.ci/run` does what CI does: it installs the Python
packages into `.venv`, runs the tests and the whole sign-off, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, with the reason for each size beside the device; `cuyclock_top.sp` wires them |
| `rtl/` | the control logic `cuyclock_ctrl` in SystemVerilog, one module a file (`doc/logic.rst`) |
| `benches/` | ngspice decks (`osc`, `pump`, `divider`, `outpath`), the model bench (`model.py`), the loop bench (`loop.py`) and the logic bench (`logic.py`, with its Icarus reset test and cocotb cases in `logic_tb/`) |
| `cuyclock/` | the measurement code of the loop, logic and divider benches |
| `model/` | the edge-by-edge loop model, its cocotb harness, the linear loop and the calibration target (`doc/model.rst`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes and the records of attempts |
