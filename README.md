# cuyclock

cuyclock is a 4.0 to 6.0 GHz integer-N charge-pump PLL for the PHY of a wide stacked-memory interface on the
ASAP7 predictive FinFET kit. It multiplies a 250 MHz reference by N = 4M + S (16 to 24). The oscillator is a
three-stage current-starved ring with a 4-bit capacitor band bank, the divider is a TSPC 4/5 prescaler with main
and swallow counters, and a duty-cycle corrector and a glitch-free clock gate drive the output. It is a
pre-layout design: every block is a transistor-level SPICE subcircuit under `cells/`.

```
 ref_in --50R--> [pfd] --up/dn--> [charge_pump] --icp--> [loop_filter] --vctrl--> [ring_vco] --ring--+
  (250 MHz)        ^       Icp = n x g x iunit         R, C1, C2 to vdd     V-to-I, band[3:0]       |
                   |              ^ iunit = (vdd/4)/R [bias_beta]                                   |
                   +--div-- [pulse_swallow] <--pclk/mc-- [prescaler45] <----------------------------+
                              M, S                                                                  |
   clk_out <-- [out_buffer: sync, gate, driver, rep] <-- [dcc_delay] <------------------------------+
                          | rep                               ^ code[6:0]
                          +--> [duty_detector] --> [chop_comparator] --> dec (to the duty trim)
```

The oscillator gain is negative: the V-to-I is a PMOS whose gate is vctrl, and the filter returns to vdd, so up
sinks current from the filter and dn sources it. The pump's unit current is vdd/4 across a resistor of the
filter's kind, and the pump current is N times that unit, so Icp x R / N follows only the supply. The band bank
switches tuning current together with its capacitors, which keeps Kvco in Hz/V nearly flat over the bands.

## Results

RESULTS_TABLE

## Set-up

The project needs `signoff` (the sign-off command on this machine), ngspice 45 with the ASAP7 models under
`$PDK_ROOT`, and Python 3.11 with venv. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; a
run that ends `SIGNOFF OPEN` has every failure listed in `signoff/pending`.

```
make sim     # the loop bench at the typical corner, with its figures
make test    # the tests of the measurement code
```

`make signoff` runs `signoff run signoff/cuyclock.toml`, and `.ci/run` does what CI does: it installs the Python
packages into `.venv`, runs the tests and the whole sign-off, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, with the reason for each size beside the device; `cuyclock_top.sp` wires them |
| `benches/` | ngspice decks (`osc`, `pump`, `divider`, `outpath`) and the loop bench (`loop.py`) |
| `cuyclock/` | the measurement code that the loop bench uses |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review, the design notes and the records of attempts |
