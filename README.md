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
CI_DATE (verdict CI_VERDICT, every failure listed in `signoff/pending`). Every figure comes from the
transistor-level schematic without layout, except the model rows, which come from the model fitted to the
corner's transistor block decks, and the logic rows, which come from the RTL in Icarus.

CI_TABLE

The loop rows (lock_typical, lock, model_agreement and power) are not measured in CI. The loop bench takes about
an hour and a half of CPU a corner, so it is a long run (`make loop CORNER=tt`, bench `loop_long`), and those
rows stand in `signoff/pending` with the figures of its last runs below.

LOOP_TABLE

CPU time of each bench a corner, as the benches printed it in the same sign-off (`cpu_s`):

CPU_TABLE

## Set-up

The project needs `signoff` (the sign-off command on this machine), ngspice 45 with the ASAP7 models under
`$PDK_ROOT`, Python 3.11 with venv, and Icarus Verilog 13 first on PATH for the logic and model benches (cocotb
runs the `iverilog` and `vvp` that PATH gives). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; a run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

```
make sim     # the model bench at the typical corner, with its figures (about 10 minutes)
make test    # the tests of the measurement code and the model
```

`make signoff` runs `signoff run signoff/cuyclock.toml`, and `.ci/run` does what CI does: it installs the Python
packages into `.venv`, runs the tests and the whole sign-off, and prints `signoff/pending`. Longer runs:

| Target | What it runs |
|---|---|
| `make loop CORNER=tt` | the loop bench's settling run and transistor run at one corner, about 90 minutes of CPU |
| `make model CORNER=ss` | the model bench at another corner |
| `make logic` | the logic bench and the reset test |
| `make plots` | `doc/lock_transient.png` and `doc/bands.png` from a sign-off and a loop run at tt |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, with the reason for each size beside the device; `cuyclock_top.sp` wires them |
| `rtl/` | the control logic `cuyclock_ctrl` in SystemVerilog, one module a file (`doc/logic.rst`) |
| `benches/` | ngspice decks (`osc`, `divider`, `outpath`), the command benches of the pump (`pump.py`), the drift (`drift.py`), the model (`model.py`) and the loop (`loop.py`), and the logic bench (`logic.py`, with its Icarus reset test and cocotb cases in `logic_tb/`) |
| `cuyclock/` | the measurement code of the benches and the block decks that the model and loop benches share |
| `model/` | the edge-by-edge loop model, its cocotb harness, the linear loop and the calibration target (`doc/model.rst`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes and the records of attempts |
