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
schematics. doc/core_layout.png shows the drawn core.

## Results

The table gives the typical figure and the worst corner of each row. Every
figure comes from `signoff run signoff/ginslice.toml` (five corners of 1.08
to 1.32 V and -40 to 125 C), in which the drawn slice and core are simulated
from their extracted netlists and the other blocks from their schematics;
the start-up rows involve only the bias, a schematic. No figure comes from
the model yet. doc/datasheet.rst has all five corners, and
doc/design_notes.rst the crossings of the ranges and the mismatch runs.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Transimpedance | at least 66 dBohm | 72.2 dBohm | 71.3 dBohm, fast_hot |
| Low cut-off | at most 1 MHz | 0.33 MHz | 0.52 MHz, fast_cold |
| -3 dB bandwidth | at least 400 MHz | 598 MHz | 451 MHz, slow_hot |
| Peaking | at most 1.5 dB | 0.78 dB | 1.06 dB, fast_cold |
| Input noise, 1 MHz to 1 GHz (.noise estimate) | at most 1.0 uA | 0.59 uA | 0.69 uA, fast_hot |
| Wake-up after a long power-down or a 0.3 to 0.7 us pulse, dark | at most 2 us | 0.90 us | 1.50 us, slow_cold |
| Power-down current | at most 20 uA | 0.04 uA | 8.96 uA, fast_hot |
| Active current at tt | at most 24 mA | 19.3 mA | |
| PRBS7 decision margin | at least 20 mV | 117.6 mV | 91.3 mV, slow_hot |
| Slice phase margin | at least 50 deg | 64.8 deg | 60.0 deg, fast_cold |
| Offset loop phase margin | at least 45 deg | 80.3 deg | 76.2 deg, fast_cold |
| Reference start-up | at most 500 ns | 72 ns | 135 ns, slow_hot |
| Sensitivity (model) | -14 dBm or better | not built | |

The drawn slice alone, with Magic's netlist of one device a finger, keeps
52.2 deg of phase margin at fast_cold (`signoff run signoff/ginslice_tia.toml`),
and the drawn core alone 486 MHz at slow_hot (`signoff/ginslice_core.toml`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. It
runs every bench at every corner and holds each figure to the locked limits
in signoff/ginslice.limits.toml. Only a last line of SIGNOFF PASS is signed
off. At present the run ends SIGNOFF OPEN: every item that fails is listed
with its reason in signoff/pending, which CI prints.

## Commands

Two commands do everything on a fresh machine with the tool image:

| Command | Action |
|---|---|
| `make eye` | the PRBS7 eye at the typical corner and its decision margin |
| `make check` | the pytest tests, the drawn cells (`make layout`), then `signoff run` on every configuration in signoff/ |

`.ci/run` installs numpy, scipy, pytest and klayout with pip and runs
`make check`. The make targets `leakage`, `rppdnoise`, `dark` and `capture`
run decks kept outside the sign-off on benches/outside.toml, which also holds
the crossing corners (doc/design_notes.rst); `plots` redraws the datasheet
plots and `layoutplot` the core picture, and `doc/figures.py` writes the
datasheet's table of the rows, each from the last sign-off run.

## Files

| Folder | Content |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | ngspice decks, the photodiode model, the PRBS7 stimulus and its generator |
| model/ | measurement code of the benches |
| signoff/ | configurations of the macro, the drawn slice and the drawn core, locked limits, pending list |
| layout/ | Magic script that draws the slice and the core |
| tests/ | pytest tests, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, plots |
