=================================
ginslice-frontend design notes
=================================

1 Runs outside the sign-off
===========================

1.1 Off current of single devices
---------------------------------

Power-down was sized after a one-device leakage run (``make leakage``,
schematic, single 1 um wide devices with VGS = 0 and VDS = vdd). The table
gives the channel current in nA per um of width.

.. list-table:: Off current, nA/um
   :header-rows: 1

   * - Device
     - fast_hot (1.32 V, 125 C)
     - tt (1.2 V, 27 C)
   * - NMOS L = 0.13 um
     - 7.10
     - 0.025
   * - NMOS L = 0.3 um
     - 37.0
     - 0.153
   * - NMOS L = 1 um
     - 40.1
     - 0.275
   * - PMOS L = 0.13 um
     - 14.9
     - 0.045
   * - PMOS L = 0.26 um
     - 2.70
     - 0.008
   * - PMOS L = 1 um
     - 0.80
     - 0.002

The longer NMOS devices leak more than the minimum length, because the reverse
short-channel effect lowers their threshold. Off paths with long NMOS devices
(the bias K device, the adder units) therefore get a short-channel switch in
series, and wide PMOS headers stay at minimum length only where their drop
matters.

1.2 Power-down current at fast_hot
----------------------------------

pdcur at fast_hot in ``signoff run signoff/ginslice.toml`` (schematic) gives
12.7 uA against the 20 uA limit. It is 0.04 uA at tt. The bias block alone
draws 0.12 uA at fast_hot with pd high (plain ngspice transient of the bias
bench). The share of each other block was not measured.

1.3 Dark mismatch run of the capture range
------------------------------------------

``make capture`` runs ``signoff sim benches/outside.toml capture --schematic
--samples 30`` at each of the five corners: 30 fixed-seed mismatch draws of
the dark path, and benches/tabulate.py reads the printed figures. Each draw
takes three points, each at the end of a 5 us dark start-up: loop closed,
slice sinks on vs0 (open loop), and sinks off. The reach is the rise of out
from the open-loop point to the sinks-off point, the most that the loop can
raise out; the capture margin is the smallest reach over the open-loop
offset sigma. The runs use the schematic because the figures read the slice
sinks by device name.

.. list-table:: Capture range and closed-loop offset over 30 draws (schematic)
   :header-rows: 1

   * - Corner
     - Open-loop offset sigma
     - Smallest reach
     - Capture margin
     - Closed-loop offset mean, sigma
     - Mean plus 3 sigma
     - Smallest sink current
   * - tt
     - 24.5 mV
     - 238.8 mV
     - 9.8 sigma
     - -0.01 mV, 0.68 mV
     - 2.07 mV
     - 7.59 uA
   * - slow_hot
     - 22.2 mV
     - 223.5 mV
     - 10.1 sigma
     - 0.18 mV, 0.70 mV
     - 2.28 mV
     - 8.12 uA
   * - slow_cold
     - 22.5 mV
     - 166.0 mV
     - 7.4 sigma
     - -0.21 mV, 0.72 mV
     - 2.37 mV
     - 4.07 uA
   * - fast_hot
     - 23.8 mV
     - 289.0 mV
     - 12.1 sigma
     - 0.38 mV, 0.71 mV
     - 2.52 mV
     - 13.14 uA
   * - fast_cold
     - 26.4 mV
     - 250.6 mV
     - 9.5 sigma
     - -0.05 mV, 0.67 mV
     - 2.06 mV
     - 7.69 uA

The 5 sigma capture margin holds at every corner; the worst single draw
keeps 5.9 sigma at slow_cold. The closed-loop offset meets the 2.5 mV design
target at four corners and misses it by 0.02 mV at fast_hot, where the
systematic part is 0.38 mV. Three attempts were made on the OTA (section
4.2 and 4.5): the first-cut sizes with narrow cascodes gave 4.49 mV at tt
over 10 draws, PMOS mirrors of 16 um by 2 um and a 24 pF integrator 2.56 to
2.70 mV at tt and slow_hot over 30 draws, and the chosen sizes 2.06 to
2.52 mV. A larger PMOS mirror lowers sigma further but raises the loop
peaking at fast_cold above 1.2 dB, so the miss is listed in signoff/pending.

1.4 Thermal noise of rppd in .noise
-----------------------------------

``make rppdnoise`` drives one 10 kohm rppd resistor and compares its .noise
density with 4kTR at the simulated resistance. It gives 12.771 nV/rtHz at tt
and 14.095 nV/rtHz at fast_hot, equal to 4kTR to four digits, so the noise
bench counts the resistor noise.

2 Design failures
=================

2.1 Slice gain collapsed with low-value shunts
----------------------------------------------

The first drain-gate shunts of stages 2 and 3 loaded each stage so much that
A0 fell to 4.6. Fix: 10 kohm shunts on 2.5 and 1.8 kohm loads hold each stage
near 3.

2.2 The adder share carried the signal
--------------------------------------

The replica units that set the PMOS share see the slice outputs, so the share
followed the data and removed half of the transimpedance below a few MHz.
Fix: a 200 kohm and 8 pF filter on the share gate (pole near 100 kHz), with a
bypass switch after power-down release so the share settles quickly. The
share was cut from three quarters to one half of the unit current, which
halves the out-ref offset that a replica mismatch gives.

2.3 Systematic out-ref offset from a wide replica
-------------------------------------------------

A single 2 um replica in the ref unit ran at a different current density from
the adder's 0.5 um replicas (narrow-width effect) and gave 30 mV of
systematic offset between out and ref. Fix: four 0.5 um replicas, equal to the
adder's.

2.4 OTA offset from subthreshold DIBL
-------------------------------------

The first symmetrical OTA held out 8.5 mV above ref. The NMOS output mirror
saw 0.58 V on its output and 0.19 V on its diode, and in weak inversion DIBL
made the output carry 27% more current, even at L = 4 um. Composite
(self-cascode) mirrors left the bottom devices in triode and 5 to 9 mV of
offset. A resistor-biased PMOS cascode starved the PMOS side at the 8 uA of
acquire (xa fell to 0.08 V and the acquire loop gain to -39 dB). Fix: a plain
cascode on the NMOS mirror, so its diode node sits near vsink and the PMOS
mirrors see equal drain voltages. The mean of out - ref over the second PRBS
period (offset_mv of prbs in ``signoff run signoff/ginslice.toml``) is now
-0.03 to 1.91 mV over the corners, the largest at fast_hot.

2.5 Closed-loop peaking near the low cut-off
--------------------------------------------

With the out low-pass at 6 MHz and slow mirror poles, the loop phase reached
-125 degrees at 2 MHz, five times the crossover, and the transimpedance rose
1.5 dB above midband at fast_cold. Fix: the low-pass moved to 15 MHz (20 kohm
and 0.2 pF) and the mirrors were made smaller.

2.6 The preset could not charge the integrator
----------------------------------------------

With vsink preset onto vs0, the 6 uA standing current had to charge the 5 pF
integrator, so vsink was still at 0.06 V when the preset ended and wake-up
missed 2 us. Fix: the preset drives vsink from an eight-times copy of the vs0
diode (vpre), which is switched off after the preset.

2.7 Preset switch leakage at fast_hot
-------------------------------------

The 2 um and 4 um preset switches leaked about 70 nA out of vsink at
fast_hot, against 0.5 uA of OTA current, and added several mV of offset.
Fix: minimum-width switches. The preset is slower, and acquire takes up the
rest.

2.8 Wake-up at the slow corners
-------------------------------

Wake-up took 2.5 us at slow_hot and 2.6 us at slow_cold. Acquire settled out
on ref, but the adder share filter was still drifting when its 0.2 us bypass
ended, and in track mode the loop lagged the drift by 5 to 6 mV. Fix: the
bypass lasts about 0.6 us, still ahead of the end of acquire. Wake-up is now
0.52 to 1.38 us.

2.9 Standing current at slow_cold
---------------------------------

The bias gives 6.09 uA at slow_cold, so the first ratio of 0.6 gave
I0 = 3.7 uA, below the 4.5 uA that the capture range needs. Fix: I0 is
0.75 of the reference, 7.5 uA at tt.

2.10 A dead loop passed the low cut-off
---------------------------------------

With the OTA inputs swapped the loop rails, yet ac reported a low cut-off of
0.04 to 0.07 MHz and passed: below 100 kHz the adder share follows the data
and leaves a 6 dB shelf with its own -3 dB point. Fix: the ac measure also
requires the response at 10 kHz to lie at least 20 dB below midband, which a
working loop gives with a wide margin.

2.11 Bias reference
-------------------

These failures were met while the bias was designed.

- start_ns failed at tt because a pd edge coupled into the kick node. Fix: a
  buffered pd that trips above mid-rail drives every switch.
- The K device leaked 1.6 uA at fast_hot in power-down. Fix: a drain switch
  in series, which brings the block to 0.12 uA.
- The reference ran 7.2 to 19.5 uA over the corners, close to the 20 uA
  bound. Fix: the set resistor went from 6.0 to 6.6 kohm (6.09 to 17.2 uA in
  the startup bench with the loop's input diode as load).
- The first bias-good comparator always read good, because both of its sides
  carried the same branch current. Fix: it compares a degenerated copy of the
  K branch with a diode copy, both driven from gn.
- The good node reached only 0.45 V at slow_cold with narrow fingers. Fix:
  every comparator finger is 5 um wide.
- bgood rose 7 ns after release at fast_hot with no current yet. Fix: the
  slow PMOS mirror moved to the diode side, so a lag can only delay bgood.

3 Bias over corners
===================

3.1 Choice between reference-fed stages and a regulated rail
-------------------------------------------------------------

The landed slice runs each stage from vdd through an rppd load, so its
bandwidth on the slice alone (``benches/slice.sp``) spreads from 310 MHz at
slow_hot to 1298 MHz at fast_cold. Two first cuts were built on the slice
alone and simulated with ``signoff sim`` on exploration configurations that
were not committed (schematic):

- Reference-fed stages: each stage takes most of its current from PMOS
  sources mirrored from ginslice_bias, and each load ends on a level shared
  by the slices (three levels, 110 pF of cap_cmim in all).
- A regulated rail: the slice headers become the pass devices of one rail,
  regulated so that a replica of one stage-1 finger draws 5.25 times the
  reference current, and stage 1 84 times (163 pF of cap_cmim on the rail).

Both were loaded by nine real slices, with all eight signal pieces driven
together, since the shared nodes couple the slices only in common mode.

.. list-table:: Slice alone, all eight pieces driven (schematic)
   :header-rows: 1

   * - Condition
     - Reference-fed bw (MHz), peaking (dB), pm (deg)
     - Regulated rail bw (MHz), peaking (dB), pm (deg)
   * - tt
     - 641, 0.33, 66.8
     - 620, 0.62, 63.0
   * - slow_hot
     - 563, 0.21, 69.8
     - 649, 0.51, 62.1
   * - ff, 125 C, 1.08 V
     - 709, 0.30, 68.0
     - 723, 0.63, 62.4
   * - fast_cold
     - 681, 0.49, 64.8
     - 611, 0.82, 63.2
   * - fast_hot
     - 894, 0.29, 65.3
     - 763, 0.74, 61.6
   * - slow_cold
     - 416, 0.40, 68.8
     - 433, 0.47, 66.5
   * - tt at 1.08 V and 1.32 V
     - 555 and 717
     - 580 and 650

Slice current at tt is 1.56 mA (reference-fed) and 1.51 mA (rail), each with
its share of the added blocks. One slice's input noise at fast_hot is
0.258 uA and 0.255 uA. The regulator's noise reaches the eight slices
coherently and adds 1.5 to 4.5% to the whole-path estimate.

The regulated rail was chosen. Over tt, slow_hot, fast_cold, fast_hot and
ff at 125 C and 1.08 V its bandwidth spreads 1.25 to 1 against 1.59 to 1,
and with slow_cold 1.76 to 1 against 2.15 to 1. It needs no PMOS source at the stage-1 drain
(whose noise sits at 0.24 to 0.30 of gm1 in the other direction, against the
0.3 limit), and its stage transistors keep their drain levels without a
source headroom of 58 to 108 mV at slow_hot. Its peaking with all slices
lit comes from the shared rail impedance (10 to 17 ohm up to 50 MHz) and is
taken up in the slice compensation.

Both directions miss at slow_cold, where the reference falls to 6.08 uA.
The landed beta multiplier holds gm R constant for its own 1 um devices, not
for the 0.13 um stage devices: a stage-1 device fed from it in proportion
gives gm1 R1 of 3.49 at slow_cold, 4.14 at tt and 4.85 at fast_hot (an
exploration deck of the reference feeding a stage-1 replica on its load).
The rail's target therefore comes from a reference that holds the gm of a
0.13 um device.

4 The macro on the regulated rail
=================================

The slice on its rail, the slice reference, the share servo of the adder and
the reworked loop were first built as separate blocks and then joined in
ginslice_frontend. The notes below are the failures met when they were
joined, each with its cause and fix. Figures are from ``signoff sim`` on
exploration configurations (schematic) unless a note names another run.

4.1 Rail target fed five times its current
-------------------------------------------

The first joined run gave 1254 MHz and 3.4 dB of peaking at tt, with the rail
at 1.14 V and the pass gates at 0.14 V. Cause: the slice reference put one
stage-1 finger's current (50 uA) into ``is``, while the regulator's target
mirror expects 10 uA. Fix: the output device of the slice reference became
one fortieth of its unit side (10.5 uA at tt, 10.3 uA at slow_hot, 11.1 uA at
fast_cold).

4.2 Loop peaking from the enlarged OTA
--------------------------------------

With the rail in place the macro still peaked by 3.1 dB at tt and 4.2 dB at
fast_cold, at about 1.5 MHz, and freezing vsink took it to 0.3 dB, so the
loop caused it. Cause: the OTA had been enlarged against mismatch (input pair
120 um by 2 um, PMOS mirrors 16 um by 4 um, NMOS mirror 12 um by 12 um). Its
mirror poles fell to 3 to 8 MHz, and the pair's gates slowed the 20 kohm
input low-pass. The loop's phase keeps falling above its 0.75 MHz crossover,
and the high-pass response peaks at twice the crossover even with 65 deg of
margin. Fix, after the variants below (tt, 10 draws each for sigma): the
low-pass resistor cut to 5 kohm, the mirrors kept at L = 2 um for the PMOS
and 4 um for the NMOS, and the integrator raised from 12 to 28 pF.

.. list-table:: OTA variants, peaking at fast_cold and closed-loop offset sigma at tt
   :header-rows: 1

   * - Variant
     - Peaking (dB)
     - Offset sigma (mV)
   * - enlarged OTA, 12 pF
     - 4.2
     - 0.25
   * - first-cut OTA sizes with 0.5 um cascodes, 12 pF
     - 1.09
     - 1.36
   * - enlarged pair, PMOS 16 um by 2 um, NMOS 12 um by 4 um, 12 pF
     - 1.63
     - 0.32
   * - as above, PMOS 8 um by 2 um
     - 1.38
     - 0.93
   * - as above, 24 pF
     - 1.02
     - 0.78 (30 draws)
   * - PMOS 24 um by 2 um, NMOS 24 um by 4 um, 28 pF (chosen)
     - 1.07
     - 0.69 (30 draws)

Ten draws estimate sigma within about 25%, so only the 30-draw figures were
used for the choice.

4.3 Wake-up before the rail was up
----------------------------------

At slow_cold out was still 120 mV above ref 2.5 us after release. Cause: the
preset and acquire timers started from bias-good, which rises before the
rail, so acquire ended while the slices were still settling. Fix: a rail-good
comparator in ginslice_rail (a 4:1 pair that trips with the rail 40 to 70 mV
under its target), and the loop timers start only with bias-good and
rail-good both high. The wake-up at slow_cold fell to 1.34 us.

4.4 Wake-up measure cut short by the pd edge
--------------------------------------------

The wake-up bench reported every release after the first as not settled,
although out sat within 0.1 mV of ref before the next pulse. Cause: a release
was judged up to the point where pd passes 10% of the supply on its next
rise, but the 1 ns pd edge moves the supply current at once through the
header gates, so the last samples looked asleep. Fix: a release is judged up
to the last sample where pd is still at its low level; a test with a slow pd
edge covers it.

4.5 Preset and acquire with the larger integrator
-------------------------------------------------

With 28 pF the wake-up at slow_hot grew to 2.03 us and one slow_cold draw in
ten to 2.42 us. Causes: the preset switches, two 1 um NMOS devices in series
and a 1 um PMOS, left vsink at 0.38 V against 0.57 V when the preset ended;
and with 0.5 um cascodes in the NMOS mirror, xn rose near vdd with the
acquire tail, so acquire settled 20 mV off and track had to finish the job.
Fixes: preset NMOS devices 4 um and PMOS 2 um, cascodes 1.4 um by 4 um, and
the acquire timer from 3 to 4 pF. The wake-up at slow_hot fell to 0.89 us,
and the systematic closed-loop offset stays within 0.4 mV at the five
corners (0.40 mV at fast_hot, 0.25 mV at slow_cold).

4.6 Dark operating point without a solution
-------------------------------------------

Two of 30 slow_cold draws of the capture run gave no operating point with
the loop closed, and one gave a false one at -17.7 mV. With the loop opened,
the OTA output rails and the solution is lost in some draws too. Fixes in
the bench: with the loop opened, vsink is parked on a copy of vs0 through
1 kohm; with it closed, the operating point is the end of a 5 us dark
start-up from all nodes at zero. The stability benches had a similar
failure: an ideal integrator on the share gate in their adder-unit load left
that node without a DC path, and a 1 Gohm resistor now gives it one.

4.7 Bias-good that never tripped
--------------------------------

One slow_cold draw of the capture run (seed 21) settled at -17.7 mV, with
the loop still in its preset: the loop reference's bias-good comparator sat
at 0.37 V, so bias-good never rose. Its two-finger copy of the K branch ran
on 1.25 times the set resistor, and at slow_cold the copy and the diode
current were within mismatch of each other. Fix: 1.5 times the set
resistor; over the same 30 draws the comparator output is at least 0.80 V.
The wakeup_mismatch row draws seeds 1 to 10 and did not see it.

4.8 Extracted core too slow to simulate
---------------------------------------

Magic extracts each finger as a device, so the drawn core held 1,324 MOS
instances against 83 in the schematic, and one wake-up run of the macro took
19 minutes. layout/merge_fingers.py merges the fingers that share all four
nets, model and length, adding widths, finger counts and junction areas, and
keeps every extracted capacitor; signoff simulates that netlist through the
``extracted`` key of the two drawn cells in signoff/ginslice.toml. At tt
the macro bandwidth is 597.8 MHz with it and 600.3 MHz with Magic's netlist.
The two differ in the slice's phase margin: in the kit's PSP model sixteen
one-finger 5 um devices carry 47% more gate-drain capacitance than one
sixteen-finger 80 um device (fast_cold, 1 GHz, an exploration deck of the
two), and the stage-1 Miller capacitance is where it shows. The drawn
devices are multi-finger devices with shared drains, as the merged netlist
and the schematic model them. At fast_cold the slice phase margin is
60.0 deg with the merged netlist and 52.2 deg with Magic's;
signoff/ginslice_tia.toml keeps Magic's netlist, so the slice's own row is
held on the more pessimistic of the two. The wake-up
bench's largest time step went from 1 to 5 ns and its relative tolerance
from 1e-4 to 1e-3, which moved the wake-up at slow_cold by 3 ns and cut its
run time by more than half. With a 10 ns largest step one tt draw stopped on
a time step too small at a pd release, and 5 ns was kept.

4.9 Rail wake-up bench lost its current probe
---------------------------------------------

benches/railwake.sp stopped with no vector i(vis) after the slice reference
took the place of the loop reference's output: the 0 V source that read the
rail target current went with the old link. It now sits between the bias's
``is`` output and the regulator again; at tt the rail settles 0.40 us after
release (``signoff sim benches/outside.toml railwake --corner tt``, drawn
slice extracted).

4.10 A pd glitch restarted the preset but not acquire
-----------------------------------------------------

A pd pulse of 5 to 20 ns from steady operation discharged the preset delay
(0.7 pF) but left the acquire timer (4 pF, reset by the same 0.5 um device)
near its threshold, so the preset ran again and the loop then settled from
the preset level in track mode alone: 1.90 us at slow_cold after a 10 ns
pulse, and over 2 us in 3 of 10 mismatch draws. Fix: the acquire timer is
held at zero while the preset runs (XMarp), so every preset is followed by a
whole acquire, and its resistor is 10% shorter (324 kohm), since acquire now
counts from the end of the preset. The wakeup bench gained a 10 ns pulse.
At slow_cold the five releases take 1.68 to 1.69 us and 0.79 us after the
glitch, and the ten mismatch draws at most 1.71 us (``signoff sim
signoff/ginslice.toml wakeup --corner slow_cold``, drawn core extracted).

4.11 Current density and wire resistance of the drawn cells
-----------------------------------------------------------

The first drawing carried each slice's stage-1 current (1.24 mA at
fast_hot) through single Via2 to Via4 cuts (0.4 mA a cut) and 0.42 um
tracks, and was extracted with capacitance only. The vias and tracks were
sized by current to half the kit's limits, and the drawn cells' own rows
moved to netlists with wire resistance. On those the core gave 341.6 MHz at
slow_hot against its 400 MHz row: the series resistance from the input pins
to the stage-1 gates was 79 ohm, and the sources of every stage returned
through a resistive vss network (shorting every vss piece of the netlist gave
about 440 MHz). Fix: 3 um input tracks with via arrays (9.8 ohm), a supply
bar pin every micron so that each source row meets its strap as one plate,
5 um slice vss straps, 4.2 um TopMetal2 bars at 10 um pitch, 12 um spines,
and wider Via1 coverage of the fingers. The core then gives 411.4 MHz at
slow_hot and 522.3 MHz at tt, and the slice 54.2 deg at fast_cold
(``signoff run signoff/ginslice_core.toml`` and
``signoff/ginslice_tia.toml``). The capacitance-only netlists give
453.5 MHz for the same core at slow_hot, so the macro benches, which use
them, read about 9% high in bandwidth. The whole macro with the resistance
of both drawn cells gives 388.8 MHz at slow_hot (``signoff sim
benches/rc.toml ac --corner slow_hot``), against 427.6 MHz in the sign-off
run: the bandwidth row is missed there, and stands open in signoff/pending.
At tt it gives 497.2 MHz against 563.6 MHz; the other corners were not run.

The worst uses of the current limits at fast_hot, from the new GDS and the
schematic operating point: stage-1 drain and d1 track 48%, the slice header
and pass device 58% if one section carried all, the adder header 47%, the
``out`` track 47%; the adder unit's shared source strip of Metal1 (two
fingers, 0.3 um) carries 0.29 mA against 0.36 mA (80%), which four fingers
in the unit would halve.

5 Crossings of the ranges
=========================

Each block's shortest bench ran once at the crossings, with ``signoff sim
benches/outside.toml BENCH --corner C``: slow_cold_high (ss, -40 C, 1.32 V,
wcs passives), fast_hot_low (ff, 125 C, 1.08 V, bcs passives), and passives
against transistors, slow_hot_bcs (ss devices, bcs passives, 125 C,
1.08 V) and fast_cold_wcs (ff devices, wcs passives, -40 C, 1.32 V). The
drawn slice and core are simulated extracted, with their fingers merged
(section 4.8). Since ac holds at every crossing, prbs was not run there.

.. list-table:: Crossings (extracted slice and core, other blocks schematic)
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_hot_bcs
     - fast_cold_wcs
   * - ac: R_T (dBohm)
     - 73.8
     - 70.2
     - 70.1
     - 73.9
   * - ac: bandwidth (MHz)
     - 608.7
     - 563.6
     - 500.9
     - 627.8
   * - ac: peaking (dB)
     - 0.79
     - 0.64
     - 0.61
     - 0.91
   * - ac: low cut-off (MHz)
     - 0.32
     - 0.29
     - 0.27
     - 0.38
   * - stb: slice phase margin (deg)
     - 61.2
     - 65.7
     - 69.6
     - 61.3
   * - loopstb: loop phase margin (deg)
     - 80.0
     - 81.7
     - 82.6
     - 78.7
   * - loopstb: loop gain at 1 kHz (dB)
     - 50.3
     - 46.8
     - 47.5
     - 51.9
   * - startup: start-up (ns)
     - 91.8
     - 137.7
     - 137.1
     - 85.2
   * - startup: reference current (uA)
     - 7.67
     - 15.9
     - 15.4
     - 7.99
   * - regstb: rail regulator phase margin (deg)
     - 102.4
     - 108.6
     - 105.3
     - 99.7
   * - servostb: share servo phase margin (deg)
     - 78.8
     - 82.0
     - 84.1
     - 76.1

Every crossing meets every row with margin. The supply crossing of the first
cut, ff at 125 C and 1.08 V, is kept as the rows transimpedance_low_supply,
bandwidth_low_supply and function_low_supply of signoff/ginslice.toml
(fast_hot with vdd = 1.08).

6 The link model
================

6.1 Model bandwidth 11% above the path without the core's wiring
----------------------------------------------------------------

The first composition put the path at 590 MHz at slow_cold against 531 MHz
for the transistor path, an error of 11.2% (``signoff sim
signoff/ginslice.toml model --corner slow_cold``, slice and core
extracted). Probing the slice outputs inside the extracted core showed both
blocks slower there than in their benches: the slice 634 against 678 MHz and
the adder unit 942 against 1172 MHz. The adder bench had no wire on ``out``,
where the drawn core adds 120 fF, and the slice bench carried a 15 fF
estimate on each slice output where the core adds 3.9 fF over the slice's
own. Fix: the model reads both from the extracted core netlist and passes
them to the slice and adder benches, the ``out`` wire also into the share of
the adder load on each slice's unit. The error fell to 1.8% at slow_cold.

6.2 Mismatch operating points through the transient solver
----------------------------------------------------------

Each dark operating point of the whole path at slow_cold failed its gmin and
source stepping and was found by ngspice's transient operating point, 25 s a
draw, or 13 minutes for 30 draws at one corner. Fix: the model solves the
corner's nominal operating point once and starts each draw from it with
.nodeset on every node; a draw then takes 1.3 s and gives the same offset
within 0.2 uV (three draws compared at slow_cold).

6.3 No low cut-off for a weak loop
----------------------------------

With the loop's output mirror at a quarter of its width (the planted fault
loop_mirror_finger_width) the path's low cut-off fell below 100 kHz, where
the path run's AC sweep began, and the model stopped with no figure, which
sign-off counts as no catch. Fix: the AC sweep of benches/noise.sp starts at
10 kHz. The fault then gives a -58 mV offset and a sensitivity of -12.0 dBm
at tt on the schematic (``signoff sim signoff/ginslice.toml model --corner
tt --schematic`` on a patched copy).

6.4 Fit orders
--------------

A slice fitted with one zero and three poles misses its response by 59%
over 1 MHz to 10 GHz; two zeros and four poles meet it within 1.4% at
slow_cold, and one more pole adds a cancelling pair that may land in the
right half-plane, which the fit refuses. The adder unit needs its low
doublet (a 2.4% step near 8 MHz from the share servo): two zeros and four
poles meet it within 1%.

6.5 Faults of the slice that the sensitivity does not reach
-----------------------------------------------------------

Two slips of the slice were simulated as candidates for the model's planted
fault, each on the schematic at tt with the model bench: the feedback
resistor at half its length gave -15.4 dBm (R_T 65.3 dBohm, noise
0.93 uA), and the stage-1 device at a quarter of its width -16.1 dBm
(bandwidth 321 MHz), against -17.7 dBm for the unchanged schematic. Neither
crosses the -14 dBm limit, so the planted fault is a slip in the offset loop
instead, whose offset moves the threshold.
