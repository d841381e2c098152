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
comes from ``signoff run signoff/ginslice.toml`` on the schematic (section 2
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
       Dark out level per corner from ``make dark`` (section 2). The table of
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
     - ``make leakage`` (section 2) and pdcur at fast_hot: 12.7 uA.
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

2 Runs
======

The runs named above are listed below. The first is part of CI; the others are
make targets kept outside it.

.. list-table:: Runs
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Content
   * - ``signoff run signoff/ginslice.toml``
     - every bench at five corners on the schematic, ten mismatch draws of
       wakeup at tt, the planted faults
   * - ``make leakage``
     - off current of single sg13_lv devices at fast_hot and tt
   * - ``make rppdnoise``
     - thermal noise of one rppd resistor in .noise against 4kTR
   * - ``make dark``
     - dark closed-loop operating point at five corners
   * - ``make capture``
     - 30 fixed-seed mismatch draws of the dark path at tt and slow_cold
