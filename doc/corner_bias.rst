==================================
ginslice-frontend bias over corners
==================================

1 Design
========

The slices run from one regulated rail, ``rail``, instead of from vdd. Each
slice's power-down header is followed by a PMOS pass device, and the nine
pass gates (eight signal slices and the replica) share one gate line ``vg``
driven by the rail regulator, ginslice_rail. The regulator forces a target
current into a replica of the stage-1 transistor on sixteen times its load,
and an error amplifier holds the rail equal to the replica's top node, so
only the replica's threshold mismatch reaches the slices. The target comes from a slice reference whose current holds the gm
of a 0.13 um NMOS constant against an rppd resistor, so gm R of every stage
follows the resistor ratio instead of vdd less a threshold. The rail falls
at the fast corners and rises at the slow ones, and the signal path keeps
its three common-source stages and its rppd loads.

The adder's PMOS share is set by a servo that holds the reference unit's
drain at a fixed fraction of vdd. The reference unit's gate sits on the
replica slice output, which carries no data, so the share gate needs no
data filter and no bypass timer. The adder units stay undegenerated.

The offset loop keeps its structure. Every timer is reset while pd is high.
The beta multiplier stays the source of the loop currents and of the
start-up and bias-good functions.

2 Blocks
========

The blocks that change are listed in the table below.

.. list-table:: Changed blocks
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Change
   * - ginslice_tia
     - new ports ``vg`` and ``rail``; pd header in series with a pass
       device, both wide enough to keep the regulator out of dropout at
       slow_hot with bcs passives (about 40 mV more than the 160 um pair
       leaves); 18 pF cap_cmim from rail to vss;
       stages of 80, 28 and 40 um on 370 ohm, 1.06 kohm and 740 ohm;
       drain-gate shunts of 30 kohm; R_F of 5 kohm, with a small cap_cmim
       across it if the peaking with all slices lit needs it
   * - ginslice_rail (new)
     - target current from the slice reference, forced into a replica of
       stage-1 fingers on sixteen times the stage-1 load per finger; a
       long-L error amplifier compares the replica's top node with the rail
       and drives ``vg``; cap_cmim on ``vg`` as the dominant pole; ``vg``
       pulled to vdd in power-down, every wide off path stacked
   * - ginslice_bias
     - second output for the slice reference, from a constant-gm core
       whose devices are 0.13 um NMOS at the stage-1 current density, with
       their drains held at equal voltage so the current stays within 3%
       from 1.08 to 1.32 V; its own start-up; bias-good waits for both
       currents
   * - ginslice_adder
     - eight undegenerated units on an rppd load, PMOS share device whose
       gate ``pbias`` comes from the servo; the replica units, the 200 kohm
       filter and the bypass timer are removed
   * - ginslice_refunit
     - one unit on eight times the load with one eighth of the share; the
       servo amplifier compares its drain with an rppd divider of vdd and
       drives ``pbias`` for itself and the adder; ``pbias`` decoupled to
       vdd with cap_cmim
   * - ginslice_loop
     - unchanged structure; acquire and preset timers reset in pd and start
       only after bias-good; preset switches held at zero drain-source
       voltage after the preset, the vsink pull-down stacked, track tail and
       integrator doubled together, larger OTA pair and mirrors, so the
       closed-loop offset stays within 2.5 mV at mean plus 3 sigma
   * - ginslice_core, ginslice_frontend
     - carry ``vg``, ``rail`` and ``pbias`` between the blocks

3 DC levels and headroom at 1.08 V
==================================

The rail sits between 0.77 V (fast_cold) and 0.93 V (slow_hot). The slice
nodes (in, d1, d2, out) sit at 0.44 to 0.58 V over the corners, at the
stage-1 V_GS, and the slice output feeds the adder unit gates directly.

At slow_hot the header drops 32 mV and the pass device 121 mV, so the pass
device leaves saturation and the regulator's loop gain falls to about
10 dB. The rail's impedance there is the triode pass device in parallel with
the decoupling, and the stage currents follow the supply by the
pass device's small-signal resistance only. At slow_cold the pass device
drops 0.27 V in saturation.

``out`` and ``ref`` sit dark at about 0.62 vdd (0.67 V at 1.08 V, 0.82 V at
1.32 V), so the 0.5 to 0.9 V window holds, 0.4 V of upward swing is left at
1.08 V, and the offset loop's input pair keeps about 0.1 V across its tail
at slow_cold. The adder units see the slice level at their gates and 0.6 V
or more across them.

4 Currents
==========

The supply current at tt is budgeted as follows.

.. list-table:: Supply current at tt
   :header-rows: 1

   * - Block
     - Current (mA)
   * - Nine slices, 1.49 mA each
     - 13.4
   * - Rail regulator and slice reference
     - 0.7
   * - Adder with its share
     - 2.4
   * - Reference unit and servo
     - 0.35
   * - Loop and bias
     - 0.2
   * - Total
     - 17.1

The slice current follows the slice reference, from about 1.0 mA a slice at
slow_cold to 2.5 mA at fast_hot, so the active current at fast_hot is about
26 mA. Only the typical figure is bound by the specification (24 mA).

5 Noise
=======

Stage 1 keeps about 13 mS at slow_hot and the input capacitance of the
80 um device. One slice's input noise is 0.16 to 0.26 uA over the corners,
so the whole path is near sqrt(8) times that, 0.74 uA at fast_hot before the
adder and the reference path. The regulator's noise reaches all eight
slices in the same phase. With the 1 MHz filter on its target and the rail
decoupling, it adds 8 to 23 nA per slice, 1.5 to 4.5% on the whole-path
figure. The share servo's noise reaches ``out`` through the share device
and ``ref`` through the reference unit's low-pass, and is filtered by the
decoupling of ``pbias``.

6 Known risks
=============

- With all eight pieces lit, the stage currents of every slice flow through
  the one rail impedance, which adds 0.5 to 0.8 dB of peaking and costs 4
  to 6 degrees of slice phase margin with 163 pF of decoupling. The stb
  bench probes every signal slice at once, with the rail, the regulator
  and the replica present, and the regulator and the share servo get
  loop-gain benches of their own.
- The rail settles within 5 mV 1.35 us after pd release at tt (1.65 us at
  slow_hot) in the first cut, because of the 1 MHz target filter and the
  2 pF pole. Both out and ref follow the rail, so the wake-up figure sees
  only what the offset loop must correct, which the wakeup bench shows.
- The replica sets the current of all nine slices, so its mismatch is
  common to them. A single 5 um finger compared with its copy gave a
  bandwidth sigma of 10.4% at tt, which is why the regulator compares
  voltages instead.
- The decoupling takes about 109,000 um2 of cap_cmim, two to three times the
  area of each slice, so the core is floorplanned with it before the wire
  loads are set, and the rail wiring carries 14 to 23 mA.
