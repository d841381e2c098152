==========================================
ginslice-frontend design review findings
==========================================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation
against the specification and its limits, and was fixed as the table states.
No limit was eased. A second reading of the plan against the sign-off
requirements added case S1. The last column names the run that covers each
finding and its result on the first cut. Unless it says otherwise, a result
comes from ``signoff run signoff/ginslice.toml`` on the schematic (section 5
gives the runs), and "later" marks a run that belongs to the corner, layout or
model work.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - Resistor-loaded stages give A0 of 125 to 300, so the slice loop crosses
       over beyond its stage poles (phase margin -29 to +9 degrees).
     - serious
     - Stages 2 and 3 get rppd drain-gate shunts (A0 near 27); R_F = 5 kohm.
     - stb at five corners with the common-mode unit load: 61.4 degrees
       (fast_cold) to 81.4 degrees. The dark-transient ringing check is later.
   * - R2
     - A plain rppd adder load gives a unit gain of 0.27 to 0.37, so R_T
       falls to 62 to 64 dBohm.
     - serious
     - A PMOS share mirrored from replica units carries part of the adder
       current; the ref unit carries one eighth of it.
     - ac zt_dbohm at slow_hot 66.9 dBohm, worst 66.06 dBohm at fast_hot.
       Dark out level per corner from ``make dark`` (section 5). The table of
       unit gain per corner is later.
   * - R3
     - The low cut-off rises with the average photocurrent, so a bench at
       42 uA alone passes a part that fails at 100 uA.
     - moderate
     - Degenerated sinks; the ac bench reports the worst of 0, 42 and
       100 uA.
     - ac flow_mhz, worst of the three currents: 0.83 MHz at fast_cold,
       0.56 MHz at fast_hot.
   * - R4
     - The sinks can only fall to zero, so a capture range below the
       open-loop out-ref offset rails the loop in 7 to 22% of parts.
     - serious
     - I0 = 7.5 uA at tt (at least 4.5 uA at slow_cold), adder and ref units
       of 2.1 um2 gate area.
     - ``make capture``, 30 draws: tt 6.3 sigma, slow_cold 4.2 sigma (target
       5 sigma, open). Smallest sink current 2.43 uA at slow_cold.
   * - R5
     - An unsigned PRBS margin passes a railed or inverted eye.
     - serious
     - Signed margin after alignment; no alignment is a failed measure.
     - Unit tests of shifted, inverted and railed eyes (all negative). The
       planted fault ota_inputs_swapped rails the loop and fails
       function_tt.
   * - R6
     - A mirror-loaded NMOS pair cannot pull vsink below ref, so the loop
       rails at fast_hot.
     - serious
     - Symmetrical OTA with an NMOS output mirror.
     - ``make dark``: vsink 0.48 to 0.57 V at every corner, with 0.24 V or
       more across the NMOS output cascode and 0.53 V or more across the
       PMOS output.
   * - R7
     - Acquire starts before the bias and slews vsink up from vss, so
       wake-up takes 2.7 us or more.
     - serious
     - Preset of vsink from an eight-times copy of the vs0 diode until bgood
       and 100 ns; acquire timed from bgood.
     - wakeup at five corners: 0.52 us (slow_cold) to 1.38 us (slow_hot);
       ten mismatch draws at tt up to 1.17 us. The run with the bias start
       delayed to 0.5 us is later.
   * - R8
     - A PRBS operating point taken on the first bit leaves the eye 51 to
       70 mV off.
     - serious
     - The stimulus opens at the average photocurrent for a 10 ns lead-in.
     - prbs offset_mv (mean of out - ref over the second period): -0.03 to
       1.91 mV over the five corners.
   * - R9
     - A dead loop has no high-pass, so a defaulted low cut-off or crossover
       passes.
     - serious
     - A missing low cut-off, crossover or -3 dB point is a failed measure.
     - Unit tests of each missing point. With the OTA inputs swapped the
       adder share still gave a -3 dB point near 50 kHz, so ac now also
       requires the loop high-pass (20 dB down at 10 kHz). Under that fault
       low_cutoff and loop_phase_margin give no value, which the sign-off
       faults check does not count as a catch (listed in signoff/pending).
   * - R10
     - A start-up device that never releases, or a core that collapses after
       the kick, passes a first-crossing start-up time.
     - moderate
     - start_ns waits until the current stays within 5%; the final current
       and the start-up device current are checked.
     - startup at five corners: 61 to 102 ns. Under the planted fault
       startup_stuck_on the startup row gives no value (final current
       70.8 uA), which the sign-off faults check does not count as a catch
       (listed in signoff/pending); the unit tests of the start-up measure
       cover it.
   * - R11
     - Noise integrates with the cube of bandwidth, so the fast corners are
       the noise corners.
     - serious
     - gm1 near 11 mS, noise budgeted at fast_hot, bandwidth spread held.
     - noise at five corners: 0.48 to 0.66 uA (fast_hot) at bandwidths of
       290 to 1133 MHz, tabulated in the datasheet. The bandwidth spread
       (3.9 to 1) is open with the slow_hot bandwidth.
   * - R12
     - Off leakage of the wide adder units and slice headers exceeds 20 uA
       at fast_hot.
     - serious
     - Headers and switches sized after a one-device leakage run.
     - ``make leakage`` (section 5) and pdcur at fast_hot: 12.7 uA.
   * - R13
     - Whole-macro transients at a fine step would take 30 minutes in CI.
     - moderate
     - Each bench limits its step and saves only the nodes it measures.
     - CI wall time and the slowest bench are given with each landing.
   * - S1
     - The only configuration is of kind models, so a drawn core with a short
       or too much summing-node capacitance would pass every row.
     - serious
     - A configuration of kind analog for ginslice_core and its slice cell
       (DRC, LVS, extracted ac and stb against the same limits) comes with
       the layout.
     - Not built yet: listed in signoff/pending (layout-core, analog-config,
       fault-layout).

2 Review of the bias change
===========================

The bias change of doc/corner_bias.rst (a regulated slice rail, a share
servo in the reference unit) was read before the macro was changed by one
reviewer who had no part in it, with the specification, the plan, the
first-cut netlists of the rail and the exploration run logs. The review ran
no simulation. The table gives each finding and the change made to the
plan. The last column names the run that covers it, and its result once
that run is made.

.. list-table:: Findings on the bias change
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - B1
     - The slice reference that holds the 0.13 um gm is not built, and a
       plain beta multiplier of 0.13 um devices sees vdd - V_SG on its
       second NMOS, so its current moves 12 to 22% from 1.08 to 1.32 V and
       the slice bandwidth about 30%. With the 1.26 to 1 spread of rppd
       sheet resistance this leaves about 1.64 to 1 against 1.8.
     - serious
     - The core's NMOS drains are held at equal voltage (cascode or
       matched drains); the current must stay within 3% over the supply.
     - Slice reference bench at tt, slow_cold and fast_hot at 1.08 and
       1.32 V: the reference current rises 2.4, 2.6 and 3.1% from 1.08 to
       1.32 V, fast_hot 0.1% over the 3% aim; gm1 R1 of the test finger
       stays at 1.29 to 1.34 over the corners and supplies.
   * - B2
     - A second self-biased core with no start-up of its own can rest at
       zero: vg stays at vdd, every pass device is off and the macro never
       wakes, while the startup row, which times the first core only,
       passes.
     - serious
     - The slice reference gets its own start-up, released by its own
       current sense; bias-good waits for both currents; the startup
       bench prints the figures of both.
     - startup at five corners and the crossings with both currents:
       start-up 72 to 138 ns, slice reference 7.8 to 14.9 uA, start-up
       device shares under 0.25%.
   * - B3
     - The replica's current comparison (one 5 um finger against its copy)
       is common to all nine slices: 4.95% sigma of stage-1 current and
       10.4% sigma of bandwidth over ten draws at tt. Four fingers only
       halve it, so -3 sigma falls below 400 MHz.
     - serious
     - The regulator forces the target current into a replica finger on
       sixteen times the stage-1 load and holds the rail equal to that node
       with a long-L error amplifier, so only the replica's threshold
       mismatch remains (about 1% sigma).
     - slice and stb with ``--samples 10`` at tt, slow_cold and fast_hot:
       slice bandwidth sigma 4.9, 6.1 and 3.6%, lowest phase margin 63.5,
       63.5 and 62.2 deg.
   * - B4
     - The loop is unchanged, so the closed-loop offset at fast_hot stays at
       1.62 mV mean and 1.37 mV sigma (5.7 mV at mean plus 3 sigma) against
       the 2.5 mV target.
     - serious
     - Preset switches held at zero drain-source voltage after the preset,
       the pd pull-down on vsink stacked, the track tail and the integrator
       doubled together, the OTA pair and mirrors made larger.
     - ``make capture`` at five corners: sigma 0.67 to 0.72 mV, mean plus
       3 sigma 2.06 to 2.52 mV (fast_hot 0.02 mV over the target, listed
       in signoff/pending); wakeup_mismatch at tt, slow_cold and fast_hot
       met. The loop OTA was reworked again (doc/design_notes.rst,
       section 4).
   * - B5
     - A stability bench with one slice probed reads 5 degrees more margin
       than with all eight probed, and the regulator and the share servo,
       two new feedback loops, have no row.
     - moderate
     - stb probes every signal slice at once with the rail, the regulator
       and the replica present; the regulator and the servo get loop-gain
       benches and rows of the project.
     - stb, regulator and servo loop gain at five corners and the
       crossings, rows rail_regulator_margin and share_servo_margin: the
       regulator keeps 98 to 111 deg and the servo 74 to 84 deg.
   * - B6
     - At slow_hot with bcs passives the rail must reach about 0.98 V; the
       header and pass device leave too little drop, the target sink leaves
       saturation and the regulator drops out.
     - moderate
     - Header and pass device widened, wiring drop counted.
     - Slice levels, regulator loop gain and slice bench at slow_hot_bcs
       and at ff, 125 C, 1.08 V: rail 0.917 and 0.872 V in regulation,
       slice 650 and 700 MHz, regulator 105 and 109 deg.
   * - B7
     - 163 pF of rail decoupling is 2 to 3.5 times a slice's area, so the
       slice pitch and the slice-to-unit wires grow beyond the 15 fF wire
       estimate, and the peaking depends on the decoupling.
     - moderate
     - The core is floorplanned with the decoupling before the wire loads
       are fixed; the extracted core carries them.
     - Extracted core bandwidth (corebw): 625 MHz at tt and 486 MHz at
       slow_hot; the macro ac with the drawn core: 451 to 761 MHz (main
       run). The decaps sit in a row of their own beside each slice.

The reviewer also noted that the spread figures in section 3.1 of the design
notes leave out slow_cold, that one replica finger draws 5.25 times the
reference (stage 1 draws 84 times), and that the current budget of the
regulator and the adder servo was not given. The notes and
doc/corner_bias.rst were corrected.

3 Review of the first cut and of the plan change
================================================

The first cut was reviewed from its netlists, waveforms and single bench
runs (Q1 to Q8), and the first draft of the plan's bias change by hand
calculation (P1 to P5). The table gives each finding with the run that now
covers it and its result. "Main run" is ``signoff run
signoff/ginslice.toml``, with the drawn slice and core extracted; the
crossing and mismatch runs are ``signoff sim`` on benches/outside.toml
(section 5 of doc/design_notes.rst).

.. list-table:: Findings on the first cut and the plan change
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Failing case
     - Fix
     - Test or run, result
   * - Q1
     - Gain and bandwidth follow supply and temperature; ff, 125 C, 1.08 V
       missed R_T and bandwidth.
     - Regulated slice rail set by a reference that holds the gm of a
       0.13 um device; share servo on the adder.
     - Main run at five corners, crossings, rows at fast_hot with
       vdd = 1.08: R_T, bandwidth and peaking hold at every corner and crossing, bandwidth 451 to 761 MHz (1.69 to 1, main run) and 501 to 628 MHz at the crossings; the slice alone spreads 577 to 1020 MHz.
   * - Q2
     - R_T at fast_hot 66.06 dBohm against 66 on the schematic.
     - 67 dBohm on the schematic at every corner and crossing.
     - Main run, extracted core: R_T at least 70.1 dBohm at every corner and crossing.
   * - Q3
     - The adder's bypass timer had no reset, so a short pd pulse broke the
       wake-up.
     - Timer and filter removed with the share servo; every loop timer is
       reset in power-down and starts from bias-good and rail-good.
     - wakeup row, worst of a long power-down and pulses of 0.3, 0.5 and
       0.7 us: met at five corners, worst 1.50 us at slow_cold (main run), worst draw 1.76 us.
   * - Q4
     - A 10 us supply ramp with pd low left the loop unsettled.
     - Timers held until both references and the rail are good.
     - benches/poweron.sp at tt and slow_cold: out within 5 mV of ref 0.18 us after the ramp at tt and 1.88 us at slow_cold; the timers wait for both references and the rail.
   * - Q5
     - Closed-loop offset 5.7 mV at mean plus 3 sigma at fast_hot.
     - Narrow NMOS mirror cascodes level xn with vsink, larger OTA mirrors,
       28 pF integrator, preset switches at zero drain-source voltage.
     - ``make capture`` (30 draws at five corners) and wakeup_mismatch at
       three corners: mean plus 3 sigma 2.06 to 2.37 mV at four corners and 2.52 mV at fast_hot (listed in signoff/pending), capture margin 7.4 to 12.1 sigma; wakeup_mismatch met at three corners (at most 1.76 us, slow_cold), and with the bias released 0.5 us late 1.19 to 1.48 us over 10 draws at tt.
   * - Q6
     - Planted faults listed as tool faults.
     - Range checks printed as figures with rows of the project.
     - The faults check of the main run: the three planted circuit faults are caught by loop_high_pass, loop_gain_low and reference_current (and function_tt); the tool: rows are gone from signoff/pending.
   * - Q7
     - A home-made runner beside the sign-off tool.
     - Outside runs through ``signoff sim`` on benches/outside.toml; a
       short script only tabulates.
     - ``make capture`` and the crossing runs: benches/outside.py removed; both run through signoff sim, and benches/tabulate.py reads the printed figures.
   * - Q8
     - Single-device headers leak 12.7 uA at fast_hot.
     - Header lengths 0.26 um, stacked pull-downs, drain switches on the
       long-L stacks of the new blocks.
     - pdcur at fast_hot: 8.96 uA at fast_hot (main run).
   * - P1
     - A stage-1 source raises the loop gain and lowers the d1 pole.
     - No stage-1 source: the rail sets the stage currents; R_F kept.
     - stb at five corners and the crossings: slice phase margin 60.0 to 69.1 deg at five corners (main run), 61.2 deg at worst at the crossings, 62.2 deg at worst over ten draws at tt, slow_cold and fast_hot.
   * - P2
     - Noise of a stage-1 source at the fastest corner.
     - No source; bandwidth spread kept within 1.8.
     - noise at five corners: 0.49 to 0.69 uA at five corners (main run), bandwidth spread within 1.8.
   * - P3
     - out's dark level follows I_ref R.
     - Only gm comes from the reference; the share servo holds the
       reference unit's drain at 0.62 of vdd.
     - ``make dark`` levels: dark out 0.66 to 0.83 V and ref within 0.4 mV of it at the five corners (make capture, closed loop).
   * - P4
     - A degenerated adder unit has no room under its gate.
     - Undegenerated 14 um / 0.13 um units on 450 ohm.
     - ac at five corners: R_T and bandwidth met at five corners (main run).
   * - P5
     - Ratio-set gains of stages 2 and 3 do not fit 1.08 V.
     - gm R gains of all three stages held by the rail.
     - stb and ac at five corners and the crossings: stb and ac met at five corners and the crossings.

4 Review of the drawn macro
===========================

After the corner and layout work, the drawn and extracted macro was read
again by a reviewer with no part in it, from its cells, layout script,
benches, configurations and results, with 15 single-corner ``signoff sim``
runs of its own and geometry read from the GDS. It reported three faults
with failing cases and no others; its other checks (wake-up spread over 30
draws, all light on two pieces, supply and ground drop and the ``out``
track's resistance by hand, symmetry of the extracted pieces and slice
outputs) found no failing case. The blocks that are not drawn (reference
unit, replica, regulator, loop, bias) could not be read for matching
against the drawn adder.

.. list-table:: Findings on the drawn macro
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - L1
     - Current density at fast_hot: each slice's stage-1 current (1.24 mA)
       through single Via2 to Via4 cuts (0.4 mA a cut) and 0.42 um tracks
       (0.84 mA), stage 2 (0.79 mA) and each adder unit drain (0.52 mA)
       through single cuts, the adder load current (1.12 mA) along a
       0.42 um ``out`` track.
     - serious
     - Via arrays and tracks sized by current at fast_hot to half the
       kit's limits (layout/ginslice.tcl): Rd1 heads 27 Via1 and 18 Via2
       cuts, d1 and drain bars 1.3 um, d2 1.1 um, ``out`` 1.6 um, unit
       drains 9 Via3 and Via4 cuts, vss straps 5 um and spines 12 um.
     - A table of every DC path from the new GDS against the limits (design
       notes 4.11): 48% at most, except the adder unit's two-finger source
       strip of Metal1 at 80%, which needs four fingers in the unit (open).
   * - L2
     - Wire and via resistance is not extracted; six single cuts in series
       with each stage load (about 61 ohm on Rd1) take the slice phase
       margin on Magic's netlist at fast_cold from 52.2 to 49.6 deg (46.6
       deg at 20 ohm a cut). The merged netlist's gate-drain capacitance is
       that of one multi-finger device (25 fF for stage 1) where Magic's
       per-finger netlist gives 40 fF.
     - serious
     - The rows of the drawn slice and core are judged on netlists with
       wire resistance (``parasitics = "rc"``); the core's input tracks,
       source connections and vss network were widened until its bandwidth
       met its row. The macro benches keep the capacitance-only netlists
       with merged fingers, for run time.
     - ``signoff run signoff/ginslice_tia.toml``: 54.2 deg at fast_cold,
       58.9 deg at tt. ``signoff run signoff/ginslice_core.toml``:
       411.4 MHz at slow_hot, 522.3 MHz at tt (341.6 MHz before the vss and
       input changes). The whole macro with resistance:
       388.8 MHz at slow_hot (``signoff sim benches/rc.toml ac``), below
       the 400 MHz limit; open in signoff/pending.
   * - L3
     - A 5 to 20 ns pd pulse discharges the preset delay but not the 4 pF
       acquire timer, so the preset reruns without acquire: 1.90 us at
       slow_cold after 10 ns, over 2 us in 3 of 10 draws.
     - serious
     - The acquire timer is held at zero while the preset runs, its
       resistor 10% shorter; the wakeup bench gains a 10 ns pulse.
     - wakeup at slow_cold: 0.79 us after the glitch, 1.69 us at most
       over the five releases, 1.71 us over ten draws (design notes 4.10);
       main run: wakeup and wakeup_mismatch rows.

5 Runs
======

The runs named above are listed below. The first three are part of CI; the
others are kept outside it.

.. list-table:: Runs
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Content
   * - ``signoff run signoff/ginslice.toml``
     - every bench at five corners with the drawn slice and core extracted,
       ten mismatch draws of wakeup at tt, slow_cold and fast_hot, the
       supply crossing rows, the planted faults
   * - ``signoff run signoff/ginslice_tia.toml``
     - DRC, LVS and extraction of the drawn slice, its phase margin at tt
       and fast_cold
   * - ``signoff run signoff/ginslice_core.toml``
     - DRC, LVS and extraction of the drawn core, its bandwidth at tt and
       slow_hot, the planted layout fault
   * - ``make leakage``
     - off current of single sg13_lv devices at fast_hot and tt
   * - ``make rppdnoise``
     - thermal noise of one rppd resistor in .noise against 4kTR
   * - ``make dark``
     - dark operating point at five corners
   * - ``make capture``
     - 30 fixed-seed mismatch draws of the dark path at five corners
   * - ``signoff sim benches/outside.toml BENCH --corner C``
     - the crossings, the slice reference over supply (``--at``), the
       slice and stb over ten draws (``--samples``), the power-on, the
       wake-up with the bias released 0.5 us late
