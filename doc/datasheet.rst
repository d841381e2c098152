================================================
ginslice-frontend optical receiver front end
================================================

1 Description
=============

ginslice-frontend is the optical receiver front end of an automotive
plastic-optical-fibre transceiver, a hard macro in IHP SG13G2 on sg13_lv MOS,
rppd resistors and cap_cmim capacitors. It reads a 14 pF, 0.42 A/W photodiode
split into eight 1.75 pF pieces. Each piece drives its own shunt-feedback TIA
(a slice), and a common-source adder whose input device is split into eight
units sums the slices into ``out``. The slices run from one rail, which a
regulator holds where a replica stage-1 finger draws a current set by a
reference of 0.13 um devices, so each stage keeps its gm R over supply,
temperature and process. A replica slice with no photocurrent drives four
adder units on twice the load and gives the dark level as ``ref``; a servo
sets the adder's PMOS current share so that this dark level stays at 0.62 of
vdd. An offset-cancellation loop sinks the average photocurrent at the
slice inputs, so that ``ref`` lies at mid-eye, and a beta-multiplier
reference biases the loop. ``pd`` turns every block off.

A one lies above ``ref``: photocurrent lowers each slice output, and the
inverting adder raises ``out``.

2 Pins
======

The pins are listed in the table below.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - in1 .. in8
     - analog in
     - slice inputs, one 1.75 pF photodiode piece each (anode)
   * - out
     - analog out
     - summed output, rises with light
   * - ref
     - analog out
     - filtered dark level, the decision threshold
   * - pd
     - digital in
     - power-down, active high
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - substrate and ground

3 Blocks
========

Each block is one subcircuit in ``cells/``, as listed below.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Content
   * - ginslice_tia
     - three NMOS common-source stages on rppd loads (390, 750 and
       1400 ohm) from the slice rail, stages 2 and 3 with 23 kohm drain-gate
       shunts, 5 kohm rppd feedback, 0.14 pF rail cancellation into the
       input, degenerated sink, PMOS power-down header and pass device,
       four 4.5 pF rail decaps
   * - ginslice_rail
     - rail regulator: the slice reference's current, mirrored 10.5 times
       into two stage-1 fingers on 16 times the stage-1 load, sets the rail
       through a folded-cascode error amplifier on the nine pass devices;
       rail-good comparator
   * - ginslice_adder
     - eight 14 um / 0.13 um units on a 450 ohm rppd load, eight PMOS share
       devices on pbias
   * - ginslice_core
     - eight slices on one rail and the adder (drawn)
   * - ginslice_refunit
     - four units on twice the adder load with four share devices, gate
       RC filter, 20 kohm and 1.6 pF low-pass to ref
   * - ginslice_share
     - servo of the adder current share: holds the reference unit's drain
       at 0.62 of vdd through pbias, 20 pF on pbias
   * - ginslice_loop
     - 25 MHz low-pass on out, symmetrical OTA with a cascoded NMOS
       mirror, 28 pF integrator on vsink, vs0 diode at I0 = 0.75 of the
       reference, preset from an eight-times vs0 copy, acquire with a
       four-times tail, timers started by bias-good and rail-good
   * - ginslice_bias
     - loop reference (beta multiplier on a 5.6 kohm rppd), slice
       reference of 0.13 um devices that holds the gm of a stage-1 finger,
       a start-up for each, bias-good from both
   * - ginslice_frontend
     - top level: core, rail regulator, replica slice with a 1.75 pF
       cap_cmim dummy input, reference unit, share servo, loop, bias

4 Electrical characteristics
============================

The figures below come from ``signoff run signoff/ginslice.toml`` on the
schematic, with the photodiode bench model, 150 fF on out and ref and the
estimated wire loads. No layout has been drawn or extracted yet. The ac
figures are the worst of 0, 42 and 100 uA average photocurrent; the other
benches run at 42 uA (-10 dBm) except wakeup and pdcur, which are dark.

.. list-table:: Figures at the five corners (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
   * - Transimpedance (dBohm)
     - >= 66
     - 68.7
     - 66.9
     - 70.1
     - 66.1
     - 69.5
   * - Low cut-off (MHz)
     - <= 1
     - 0.49
     - 0.27
     - 0.30
     - 0.56
     - 0.83
   * - Bandwidth (MHz)
     - >= 400
     - 643
     - 290 (miss)
     - 508
     - 618
     - 1133
   * - Peaking (dB)
     - <= 1.5
     - 0.76
     - 0.51
     - 0.63
     - 0.67
     - 1.07
   * - Input noise, 1 MHz to 1 GHz (uA)
     - <= 1.0
     - 0.59
     - 0.50
     - 0.48
     - 0.66
     - 0.61
   * - Wake-up, dark (us)
     - <= 2
     - 1.07
     - 1.38
     - 0.52
     - 1.07
     - 0.85
   * - Power-down current (uA)
     - <= 20
     - 0.04
     - 0.48
     - 0.0001
     - 12.7
     - 0.01
   * - Supply current (mA)
     - <= 24 at tt
     - 17.4
     - 12.5
     - 11.9
     - 23.8
     - 23.8
   * - PRBS7 decision margin (mV)
     - >= 20
     - 84.8
     - 30.6
     - 84.4
     - 59.4
     - 99.4
   * - Slice phase margin (deg)
     - >= 50
     - 71.3
     - 81.4
     - 73.4
     - 73.8
     - 61.4
   * - Offset loop phase margin (deg)
     - >= 45
     - 77.5
     - 83.6
     - 75.6
     - 79.6
     - 70.8
   * - Reference start-up (ns)
     - <= 500
     - 61
     - 102
     - 90
     - 83
     - 61
   * - Reference current (uA)
     - 5 to 20
     - 10.2
     - 11.4
     - 6.09
     - 17.2
     - 9.76

The input noise is an estimate from .noise. Over ten fixed-seed mismatch
draws at tt, wake-up stays within 0.20 to 1.17 us (same run). The
sensitivity is a model figure, and the model is not built yet.

5 Curves
========

The transimpedance at 42 uA and the PRBS7 eye at tt are shown below, both
from the same run on the schematic (``make plots`` draws them from its data
files).

.. image:: transimpedance.png

.. image:: eye.png

6 Open items
============

The slow_hot bandwidth misses its limit, and the model, the layout and its
configuration of kind analog are not built. signoff/pending lists each open
item with its figure and reason.
