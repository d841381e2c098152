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

The table below is written by doc/figures.py from the values of
``signoff run signoff/ginslice.toml``, in which the drawn slice and core
are simulated from their extracted netlists (parallel fingers merged, every
extracted capacitor kept) and the other blocks from their schematics. Each
figure is marked (x) where its run held the extracted cells. The photodiode
is the bench model, out and ref carry 150 fF. The ac figures are the worst
of 0, 42 and 100 uA average photocurrent; the other benches run at 42 uA
(-10 dBm) except wakeup and pdcur, which are dark.

.. include:: figures.rst

The input noise is an estimate from .noise. The drawn slice alone, with
Magic's netlist as extracted (one device a finger), keeps 57.2 deg of phase
margin at tt and 52.2 deg at fast_cold, and the drawn core alone 625 MHz at
tt and 486 MHz at slow_hot (``signoff run signoff/ginslice_tia.toml`` and
``signoff/ginslice_core.toml``). The crossings of the ranges and the
mismatch runs are in doc/design_notes.rst. The sensitivity is a model
figure, and the model is not built yet.

Power-up: with pd held low while vdd ramps over 10 us, dark, out settles
within 5 mV of ref 0.18 us after the end of the ramp at tt and 1.88 us at
slow_cold (``signoff sim benches/outside.toml poweron``, drawn core
extracted), since the loop timers wait for both references and the rail.
pd need not be held high during the ramp.

5 Curves
========

The transimpedance at 42 uA at the five corners and the PRBS7 eye at tt are
shown below, both from the same sign-off run with the drawn slice and core
extracted (``make plots`` draws them from its data files), and then the drawn
core (``make layoutplot``).

.. image:: transimpedance.png

.. image:: eye.png

.. image:: core_layout.png

6 Open items
============

The model and its rows (sensitivity, model bandwidth) are not built, and the
dark out-ref offset misses its 2.5 mV design target at fast_hot by 0.02 mV.
signoff/pending lists each open item with its figure and reason.
