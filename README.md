# ginslice-frontend

ginslice-frontend is the optical receiver front end of an automotive
plastic-optical-fibre transceiver: a hard IHP SG13G2 macro specified for 400 MHz and
66 dBohm on a 14 pF, 0.42 A/W photodiode. The diode is split into eight
1.75 pF pieces, each read by its own shunt-feedback TIA, and a split
common-source adder sums the eight slices. A replica slice gives the dark
level as the decision threshold `ref`, an offset-cancellation loop centres
`out` on it, and a beta-multiplier reference with start-up biases the macro.
Circuits are hand-written SPICE on sg13_lv MOS, rppd and cap_cmim.

```
piece k 1.75 pF -> in_k -+- slice k (3 CS stages on the rail) -- s_k -> adder unit k -+-> out
(k = 1 .. 8)             +- sink k <- vsink                                          |  share <- pbias
1.75 pF cap_cmim -> in_r -- replica slice -- s_r -> ref unit (4 units, 2 x load) -+-> ref
                            sink r <- vs0                                          +-> share servo -> pbias
rail regulator (replica stage-1 finger, error amplifier, 9 pass devices) -> rail, rail-good
out, ref -> loop (low-pass, symmetrical OTA, integrator, preset, acquire) -> vsink, vs0
bias (loop reference, slice reference, start-ups, bias-good) -> loop, servo, rail;   pd -> every block
```

ginslice_tia and ginslice_core are drawn in Magic (layout/ginslice.tcl,
`make layout` writes the GDS into build/layout) and every macro bench
simulates them extracted; the other blocks are simulated from their
schematics. doc/core_layout.png shows the drawn core. The macro holds no
clocked logic, so it has no logic bench, no OpenROAD flow and no logic
fault.

A link model (model/link.py, the command bench `model`) fits rational
transfer functions to the slice and adder-unit responses of each corner,
composes the path, takes the out-ref offset from 30 mismatch draws of the
whole path, and computes the sensitivity of the PRBS7 eye at BER 1e-12
(doc/datasheet.rst, section 4.2).

## Results

The table gives the typical figure and the worst corner of each row, from
the CI run of `signoff run signoff/ginslice.toml` (five corners of 1.08 to
1.32 V and -40 to 125 C). The rows hold with the light spread evenly over
the eight pieces and for average photocurrents from dark to 100 uA
(-6.2 dBm), as doc/datasheet.rst section 4.1 states. The transistor rows
simulate the drawn slice and core from their extracted netlists
(capacitance only, fingers merged) and the other blocks from their
schematics; the start-up row involves only the bias, a schematic. The two
model rows come from the link model, fitted to block runs of the same corner
with the drawn cells extracted. doc/datasheet.rst has all five corners, and
doc/design_notes.rst the crossings of the ranges and the mismatch runs.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Transimpedance | at least 66 dBohm | 72.2 dBohm | 71.3 dBohm, fast_hot |
| Low cut-off | at most 1 MHz | 0.33 MHz | 0.52 MHz, fast_cold |
| -3 dB bandwidth | at least 400 MHz | 564 MHz | 428 MHz, slow_hot |
| Peaking | at most 1.5 dB | 0.77 dB | 1.05 dB, fast_cold |
| Input noise, 1 MHz to 1 GHz (.noise estimate) | at most 1.0 uA | 0.57 uA | 0.67 uA, fast_hot |
| Wake-up after a long power-down, a 0.3 to 0.7 us pulse or a 10 ns glitch, dark | at most 2 us | 0.90 us | 1.69 us, slow_cold (1.70 us over ten mismatch draws) |
| Power-down current | at most 20 uA | 0.04 uA | 8.96 uA, fast_hot |
| Active current at tt | at most 24 mA | 19.3 mA | |
| PRBS7 decision margin | at least 20 mV | 111.6 mV | 85.9 mV, slow_hot |
| Slice phase margin | at least 50 deg | 65.4 deg | 60.9 deg, fast_cold |
| Offset loop phase margin | at least 45 deg | 80.3 deg | 76.3 deg, fast_cold |
| Reference start-up | at most 500 ns | 72 ns | 135 ns, slow_hot |
| Sensitivity, BER 1e-12 (model) | -14 dBm or better | -17.5 dBm | -16.6 dBm, slow_hot |
| Model bandwidth against the transistor path (model) | at most 10% | 3.1% | 4.2%, fast_cold |

With wire resistance extracted, the drawn slice alone keeps 54.2 deg of
phase margin at fast_cold (`signoff run signoff/ginslice_tia.toml`) and the
drawn core alone 411.4 MHz at slow_hot (`signoff run
signoff/ginslice_core.toml`), 9% below its capacitance-only figure. The
whole macro with that resistance gives 388.8 MHz at slow_hot (`signoff sim
benches/rc.toml ac --corner slow_hot`), below the 400 MHz limit: the sign-off
run, with capacitance only, does not show this miss, which stands open in
signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. It
runs every bench at every corner and holds each figure to the locked limits
in signoff/ginslice.limits.toml. Only a last line of SIGNOFF PASS is signed
off. In the last CI run all three configurations end SIGNOFF PASS.
signoff/pending, which CI prints, lists the open items that the sign-off
does not judge, each with its figure and reason; among them is the
bandwidth at slow_hot with wire resistance, which misses its limit.

Four slips are planted as patches in tests/faults/, and each must be caught:
the loop OTA's inputs swapped (caught by the PRBS margin at tt, the loop
high-pass depth and the loop gain), the bias start-up device stuck on (the
reference current), the loop's output mirror netlisted at a quarter of its
width (the model's sensitivity, through the offset it leaves), and the adder
unit drains left off `out` in the drawn core (LVS).

## Commands

Two commands do everything on a fresh machine with the tool image:

| Command | Action |
|---|---|
| `make eye` | the PRBS7 eye at the typical corner: prints its decision margin and draws it in build/eye.png |
| `make check` | the pytest tests, the drawn cells (`make layout`), then `signoff run` on every configuration in signoff/ |

Both first run `make setup`, which installs the Python packages that the
model, the tests and the plots import (numpy, scipy, pytest, klayout and
matplotlib) with pip. `.ci/run` installs make where it is missing and runs
`make check`. The make targets `leakage`, `rppdnoise`, `dark` and `capture`
run decks kept outside the sign-off on benches/outside.toml, which also holds
the crossing corners (doc/design_notes.rst), and benches/rc.toml runs the
macro's ac bench on the netlists with wire resistance that `signoff run
signoff/ginslice_core.toml` extracts; `plots` generates the datasheet
plots and the core picture, and `doc/figures.py` the datasheet's tables,
each from the last sign-off run.

## Files

| Folder | Content |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | ngspice decks, the photodiode model, the PRBS7 stimulus and its generator |
| model/ | measurement code of the benches and the link model |
| signoff/ | configurations of the macro, the drawn slice and the drawn core, locked limits, pending list |
| layout/ | Magic script that draws the slice and the core |
| tests/ | pytest tests, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, plots |
