.. ==========================================================================
.. design_review.rst : review findings on the HEAL plan and their status
.. ==========================================================================

==================
HEAL design review
==================

1. First review
===============

The plan was reviewed before design work by working concrete cases through
it and recomputing its budgets. The table below gives each finding, its fix
and the bench, test or run that covers it now. Status words: *shown* (the
named run was made and holds), *open* (the run exists and misses, listed in
``signoff/pending``), *later* (the part that shows it is not built yet,
listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - One pass leaves 1.7 / 2.6 LSB INL/DNL at C2 = 0.995 C1.
     - high
     - Second pass with C1 and C2 exchanged (44 phases).
     - ``tests/test_model.py::test_one_pass_fails_and_two_pass_cancel_mismatch``
       (shown, model); ``mismatch`` bench on the schematic at typical,
       0.003 LSB against 0.25 (shown).
   * - R2
     - The paper's switch table adds OTA offset once per 1-bit.
     - high
     - Every slot meets X; a 0-bit meets it with an emptied capacitor.
     - ``tests/test_model.py::test_offset_is_code_independent`` (shown, model);
       the slot table in ``model/sequence.py`` and ``rtl/heal_seq.sv``
       (logic bench, shown).
   * - R3
     - Charge left when a share freezes reaches C3 only through 1-bits.
     - high
     - Share moved to the top plates with every bottom plate driven (section
       2 of ``doc/design.md``); antiphase dummy on the Vcm top switches.
     - Project rows ``share_residue`` and ``top_event_difference`` from the
       ``inject`` bench at every corner (shown on the schematic); the
       measured charges feeding the model: later.
   * - R4
     - A transmission gate measures 110 kohm at 0.54 V at ss, 1.08 V, -20 C.
     - high
     - Mid-rail gates (O2, C3 bottom, track-and-hold) sized at that point;
       the share no longer needs one.
     - ``switch`` bench at ss_1v08_m20: O2 gate tau 1.6 ns, C3 gate
       1.8 ns (shown, schematic).
   * - R5
     - A 200 ns slot cannot hold share, empty, transfer and reset at 1-2 tau.
     - medium
     - Half-phase slot table: reset, share, transfer or empty, settle.
     - Logic bench checks every half-phase against ``model/sequence.py``
       (shown); settling residues in the model: later.
   * - R6
     - The hold capacitor could sample while OTA1 leaves O2.
     - medium
     - Tracking capacitor freezes at the end of phase 44; no core enable
       moves in phase 45.
     - Logic bench checks the rule through ``model/sequence.py`` (shown);
       the ``convert`` waveforms at the freeze were not examined on their
       own.
   * - R7
     - O2 is OTA1's worst configuration (46 deg on a transfer-sized OTA).
     - high
     - OTA1 sized on O2 with the tracking capacitor; O2 lasts two phases.
     - ``stability`` bench, ``pm_dac_deg`` 67.6 deg at ff_1v32_105, the
       least corner (shown, with transistor stand-ins for the switches).
   * - R8
     - The raw offset is 12 Vos1, not 10 Vos1.
     - low
     - Offset budget of 4 mV systematic plus 4 sigma.
     - ``tests/test_model.py::test_offset_is_code_independent`` (12 Vos1,
       shown); ``convert`` prints ``raw_offset_lsb``.
   * - R9
     - Noise at 105 C with bcs capacitors exceeds 240 uV at Cu = 2 pF.
     - medium
     - Cu = 3 pF, C3 = 6 pF, hold capacitors 3 pF.
     - ``noise`` row of the model: later.
   * - R10
     - A flip-around hold drops OUT to Vcm while it tracks.
     - high
     - Ping-pong hold capacitors around OTA2.
     - ``convert`` prints ``swap_excursion_mv``: 13 to 24 mV over the
       corners for a few ns (measured, no limit; OUT never returns to Vcm).
   * - R11
     - CI time is not shown to fit.
     - medium
     - Measure the slowest run first; budget 8 CPU-minutes a run.
     - Measured in the README: 12.6 CPU-minutes for the slowest run and
       36 to 41 minutes for CI, both over budget (open, ``runtime`` in
       ``signoff/pending``).

2. Second review
================

Three more cases were found by reading the plan after the first circuit
was planned. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - With the share on the bottom plates, the emptied partner's
       bottom-to-Vcm gate and the wide join move the shared charge before
       the tops freeze; tens of fC against a 0.045 fC budget.
     - high
     - The share is made on the top plates through a small NMOS join
       (tops at 0.05-0.3 V), so no wide gate touches a node whose charge
       counts. The join hands back what it took, half to each side; the
       emptied partner's Vcm switch carries an antiphase half-size dummy.
     - Project rows ``share_residue`` (at most 0.0102 fC over the corners)
       and ``top_event_difference`` (0.0100 fC); ``convert`` within 1 LSB at
       every corner (fixed, shown on the schematic).
   * - S2
     - The held output droops when ``start`` is not pulsed again
       (1 LSB after 50 us at ff_1v32_105).
     - medium
     - ``heal_seq`` converts the loaded code again every 50 phases;
       ``start`` only loads a new code.
     - Logic bench: conversions repeat without a start (shown).
   * - S3
     - Injection and gain budgets that each hold still sum to 0.83 LSB DNL
       at 511/512.
     - high
     - Charge model confirms 0.25 (share, 0.045 fC), 0.41 (top event,
       0.075 fC) and 0.16 LSB (70 dB). The sum over both passes is
       budgeted to 0.5 LSB: share residue 0.02 fC, top-event difference
       0.03 fC, gain 76 dB.
     - ``tests/test_model.py::test_share_charge_acts_through_one_bits``;
       both charges meet the tightened budgets, but OTA1 gives 71.1 dB at
       ff_1v32_105 (still open, ``dnl_budget`` in ``signoff/pending``).

3. Review of the first circuit
==============================

The first circuit's netlists, benches and waveforms were read and short
decks were run. Each finding below has a run or test in the project. The
figures come from the runs named in the README's results table; state
words as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - V1
     - OTA1's margin in O1 and in the first half of O2 with the tracking
       capacitor (55 to 58 deg at ff_1v32_105) was not in the stability
       bench, whose switches were stand-ins.
     - high
     - The ``stability`` bench builds OTA1's loop from ``heal_sw``,
       ``heal_caps`` and ``heal_th`` themselves in six configurations (RE,
       transfer, share, O1, both halves of O2). OTA1's Miller capacitor
       went from 1.5 to 1.6 pF and its zero resistor from 3.7 to
       4.5 kohm: 62 deg at ff before, 69 deg after, in the first half of
       O2 (1.8 pF gave 74 deg but left the MSB transfer unsettled at ss).
     - ``pm_dac_ota`` at every corner: 74.0, 79.7 and 68.9 deg at tt,
       ss_1v08_m20 and ff_1v32_105 (shown, extracted switches and
       capacitors, OTA schematic).
   * - V2
     - The holder plate at 0.05 V lost 0.86 fC in 150 ns at ff_1v32_105
       through 12 um of off top switches.
     - high
     - Narrower top switches and a stacked t?x (a longer channel leaked
       more), then the join at 1 um (``doc/notes/holder-leak.md``).
     - ``leak`` bench, project row ``holder_leak``: 0.91 fC before,
       0.31 fC with the stacked t?x, 0.281 fC with the 1 um join (CI of
       75d4047), against 0.3: met. The 511 to 512 step at
       ff in ``convert`` is now 0.12 LSB off (+0.05 and -0.08 LSB at 511
       and 512), within the 0.5 LSB asked for (shown); at ss it is 0.83 LSB
       off, from OTA1's settling (listed as ``dnl_budget``).
   * - V3
     - An output still moving at the end of its window was given 4.99 us
       and passed.
     - high
     - The conversion time runs to the next conversion's freeze, through a
       refresh of the same code; an output outside the band there is
       counted unsettled and given the whole window (over 9 us).
     - ``tests/test_measure.py::test_drift_through_the_refresh_is_not_settled``
       and ``test_late_step_in_the_refresh_moves_the_conversion_time``
       (shown).
   * - V4
     - 13 to 27 mV on OUT at every refresh: OTA2 had no feedback while the
       wide OUT gates opened.
     - high
     - The fresh capacitor's bottom moves to OUT inside the old capacitor's
       loop, and the swap moves only the two 1 um X2 switches; the old
       bottom leaves OUT inside the new loop (``doc/design.md``, section 6).
     - ``convert`` prints ``refresh_glitch_mv`` and ``swap_glitch_mv``
       with their areas; project rows at the best values reached
       (shown: 10.7 to 13.1 mV at a refresh, 25 mV at a half-scale step
       at ss, against 13 to 27 mV before; the 1 mV aimed at is listed).
   * - V5
     - OUT followed the filtered Vcm: the core's charge dumps moved it by
       -1.8 to +2.8 LSB during the next conversion.
     - high
     - The hold stage refers OUT to its own Vcm feed (vcmh), held on a
       reference capacitor; the tracking tops sample OUT1 against the
       core's own Vcm. The held output's droop at 105 C is cancelled by
       giving Cr the hold capacitor's leakage paths
       (``doc/notes/hold-droop.md``).
     - ``convert`` and ``hold`` print ``hold_ripple_lsb`` from valid's
       rise to the next swap; project row ``hold_ripple``: 0.25 to 0.43
       LSB at the three corners (shown; 0.53 LSB at ff with one of three
       mismatch seeds).
   * - V6
     - Code 1023 read 0.39 LSB apart after 0 and after 511.
     - medium
     - As V5; the reference capacitor freezes only once OTA2 has settled
       from the swap (0.7 LSB of history at ss when it froze 50 ns after
       it; since 05488e6 it freezes 150 ns after it). The conversion
       benches run at reltol 3e-4, since at 1e-3 the swap's charge error
       read as 0.11 LSB of history (``doc/notes/history-regression.md``).
     - ``convert`` converts 512 after 0 and after 1023 and prints
       ``history_lsb``; project row ``history``: 0.010, 0.017 and 0.022 LSB at tt,
       ss_1v08_m20 and ff_1v32_105 (shown, CI of 8d3e3f3). A full-scale
       step up at ff still leaves 0.43 LSB (hold stage alone; listed).
   * - V7
     - Codes other than the five reached three times their error (a
       negative mid-code bow at ss).
     - medium
     - The worst code at each corner is found from the transistors by
       superposition of the one-bit codes (``heal/superpose.py``) and
       becomes the fifth code.
     - ``make worst-code-runs``: worst codes 31, 769 and 575 at 0.37,
       0.59 and 0.67 LSB; 575 is now the fifth code. The bow's causes
       (the MSB transfer unsettled at ss, bit weights at ff) are open and
       listed.
   * - V8
     - OUT drooped about 0.2 LSB/us at ff_1v32_105.
     - medium
     - As V5: the gate currents into the hold capacitor's top are matched
       on OTA2's other input.
     - Inside ``hold_ripple``; the hold stage alone droops 0.005 LSB/us
       at ff (shown).
   * - V9
     - The README's two commands failed on a fresh machine (no matplotlib,
       no pytest).
     - low
     - ``make test`` and ``make convert`` install the Python packages they
       use (``make deps``).
     - ``.ci/run`` on a fresh clone with an empty HOME runs ``make test``
       (shown in the CI run named in the README).
   * - V10
     - One whole-circuit transient took 12.4 CPU-minutes; CI 36 to 41
       minutes.
     - medium
     - Six-transistor switch driver (``doc/notes/driver-devices.md``).
     - Run times in the README: 9.6 to 10.7 CPU-minutes for a 55 us
       run against 6 (open, listed as ``runtime``).

4. Review of the drawn core, the model and the noise
====================================================

The drawn core, the model and the noise estimate were reviewed at commit
c18f902: the noise estimate re-derived, ``.noise`` variants run at
ff_1v32_105, 105 C, and the circuit converted on codes it was never tuned
on. Findings W1 to W8; W9 was found later in the whole circuit, W10
at the crossings of the ranges and W11 after a full-scale step. State words as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - W1
     - Held-output noise 541, 499 and 574 uVrms at tt, ss_1v08_m20 and
       ff_1v32_105 (105 C) against 240; the bias string is the largest
       noise group in every state.
     - high
     - Bias diodes behind 100 kohm rppd with 2 pF on ib and u; OTA1's
       first stage at 100 uA with a 5.2 pF Miller capacitor, sinks and
       mirror at low gm/Id; OTA1's offset flipped by a chopper (W2); a
       15 kohm band limit on the tracking capacitor's Vcm, bypassed
       until O2's last phase; OUT's band limit at 1.4 kohm and 9 pF.
       Each step's figure is in ``doc/notes/ota-noise.md``.
     - ``model`` bench, ``model.noise_uvrms`` at 105 C: 239.6, 220.6 and 258.1 uVrms at tt, ss_1v08_m20 and
       ff_1v32_105 with the extracted OTA (CI of 75d4047; 237.5, 219.0
       and 255.7 with the schematic OTA, CI of fa08e82), from 541, 499
       and 574. Missed at ff_1v32_105 by 18.1 uVrms; pending with its best
       figure and attempts (``signoff/pending``, ``heal:spec:noise``).
   * - W2
     - An offset-storing OTA1 would sample its wideband noise at gain 12;
       the raw offset was -37.7, -16.1 and -70.2 LSB (CI 8d3e3f3).
     - high
     - Chopper switches in ``heal_ota`` (input pair and the mirror's
       diode side exchanged) driven by the sequencer's ``cs`` and ``cx``:
       crossed from 26.1 to 48.1, offset weights 12 to about -0.1. No
       offset storage. The toggles come at the same place in every
       conversion.
     - ``tests/test_model.py`` and ``tests/test_noise.py`` (weights,
       a wrong sign or slot fails); logic bench against
       ``model/sequence.py``. Flicker part 59.1, 60.6 and 58.1 uV at tt, ss_1v08_m20 and ff_1v32_105, 105 C (unchopped
       151.0, 155.0 and 147.4). Raw offset on the transistors -39.4, -17.4 and -75.9 LSB (CI of
       75d4047, extracted OTA); the model, with the systematic offset that the chopper
       leaves, +6.1, -3.5 and +23.3 (``raw_offset_bound``, +-10 LSB):
       missed: at code 0 OUT1 falls 0.4 to 1.5 mV a slot, a
       code-independent charge into X that the model lacks (pending,
       ``heal:spec:raw_offset_bound``). Error and history rows (CI of
       75d4047): ``convert`` 0.26 to 0.49 LSB with three mismatch
       samples (limit 1), ``held`` history 0.051, 0.045 and 0.003 LSB.
   * - W3
     - 255 to 256 and 767 to 768 step 0.28 and 0.31 LSB at ff (DNL -0.72
       and -0.69), a per-bit charge the model lacks.
     - high
     - Not yet removed. Runs made: the one-bit codes superposed on the
       chopper OTA and fitted to a per-bit charge (``make
       worst-code-runs`` on commit 402e22d's circuit: about +0.13 LSB a
       1-bit at ff, +0.07 at tt, the MSB 0.2 to 0.5 LSB above the fit);
       a scratch transfer fixture with X on OTA1 and an empty T (0.061
       and 0.083 fC at tt and ff, about half of that; -0.56 fC at ss,
       not borne out by the one-bit runs); the one-bit runs at ff and
       27 C, where the small bits keep some 80 % of their excess, so it
       is not leakage; the one-bit runs with a 6.7 MHz phase clock
       (scratch copy of the bench, 402e22d's circuit), where bits 1 to
       8 at ff do not move and the ss deficit shrinks by some 0.06 LSB:
       injection at tt and ff, partly settling at ss, the MSB a term of
       its own; an empty-T fixture with its own feeds, 0.060, 0.002
       and 0.065 fC a 1-bit at tt, ss and ff, too small to close the
       agreement and not put into the model
       (``doc/notes/per-bit-charge.md``).
     - open; ``dnl_budget`` and ``code_bow`` in ``signoff/pending``
       (superposed DNL 0.28, 1.02 and 0.76 LSB at tt, ss_1v08_m20 and
       ff_1v32_105).
       With the chopper OTA (CI of fa08e82) the core's OUT1 reads +0.36
       LSB at code 575 at tt and +0.52 at ff, where the model gives
       -0.06 and +0.35: ``model_agreement`` misses at tt (0.42) and ff
       (0.36) and is listed as a regression. With the extracted OTA (CI
       of 75d4047) the transistors read +0.27, +0.04 and +0.65 LSB at
       575 and the model -0.17, -0.19 and +0.23: 0.45, 0.24 and 0.42.
   * - W4
     - OUT's 1.4 kohm band limit sits outside OTA2's loop: a 10 fC
       kickback steps OUT by 3.1 mV.
     - medium
     - Kept outside the loop, as a capacitive load with a kickback limit
       in the datasheet (section 5): up to 10 fC a kick, OUT back within
       0.5 LSB within 100 ns. The 9 pF turns 10 fC into about 1.1 mV and
       the 1.4 kohm drains it with 13 ns.
     - ``kickback`` bench (``benches/kickback.sp``, ``heal.kickback``,
       ``tests/test_kickback.py``): heal_th holds 512 and a 1 V, 0.1 ns
       step through 100 ohm and an 11.7 fF kit MIM capacitor kicks OUT
       up, then down. Rows ``kickback_recovery`` (at most 100 ns) and
       ``kickback_charge`` (at least 10 fC), every corner. CI of 75d4047
       (hold stage schematic, OTA2 extracted): 11.5, 12.7 and 10.5 fC
       step OUT by 1.27 mV, back within 0.5 LSB after 21.7, 25.7 and
       18.9 ns at tt, ss_1v08_m20 and ff_1v32_105: met.
   * - W5
     - valid rose before OUT was right after a full-scale step (2.5 LSB
       off at ss after 1022 to 0).
     - high
     - valid now rises two phases after the swap (200 ns); the ``held``
       bench carries the held-output rows, without full-scale steps in
       both directions yet.
     - partly: ``held`` (0, 512, 1023, 512 refreshed) ripple 0.05, 0.07 and 0.18 LSB, history
       0.051, 0.045 and 0.003 LSB (CI of 75d4047, extracted OTA);
       full-scale steps not yet in a bench.
   * - W6
     - The hold remembers a full-scale step up at ff (0.43 LSB).
     - medium
     - Not yet addressed beyond the listed attempts. ``agree``'s hold
       step up, CI of 75d4047 with the extracted OTA: +77, +78 and
       -121 uV (0.16, 0.16 and 0.25 LSB) at tt, ss_1v08_m20 and
       ff_1v32_105 (-164 uV at ff with the schematic OTA); the
       extracted OTA's output capacitance adds a memory of its own
       (``doc/notes/hold-memory-extracted-ota.md``).
     - open; ``full_step_history`` in ``signoff/pending``.
   * - W7
     - The drawn OTA is not in the whole-circuit runs.
     - high
     - The OTA is drawn anew for the chopper and signed off alone
       (``signoff/heal_ota.toml``, SIGNOFF PASS). ``make extracted-ota``
       has signoff extract it with Magic and ``layout/merge_fingers.py``
       merge each device's fingers into one instance of ng fingers (201
       fingers into 37 devices, all 325 wiring capacitors kept);
       ``signoff/heal.toml`` takes that netlist as heal_ota's
       ``extracted`` view, so every whole-circuit bench, ``stability``
       included, runs the drawn OTA, switches and capacitors extracted.
       ``stability`` reaches its operating point by Newton, without
       ngspice's transient fallback (``doc/notes/stability-op.md``).
     - ``tests/test_merge_fingers.py`` (flipped fingers, garbled input);
       CI of 75d4047: ``pm_dac_ota`` 72.6, 77.6 and 63.9 deg,
       ``pm_hold_ota`` 66.9, 65.5 and 62.1 deg at tt, ss_1v08_m20 and
       ff_1v32_105; ``convert`` 0.25, 0.38 and 0.47 LSB; signoff notes
       only heal_drv as simulated from its netlist. Done.
   * - W8
     - CI 47.6 minutes on 8 cores, 298 CPU-minutes.
     - medium
     - The held-output cases moved from ``convert`` to ``held`` (six
       conversions each); ``stability``'s operating point by Newton (about
       10 to 1 minute a run at ss_1v08_m20); the model's OTA deck sweeps
       1 uV steps only around each offset (48 to 8 s a model run).
     - open; ``ci_time`` in ``signoff/pending``: the CI of 75d4047 took
       50.8 minutes on 8 cores and 264 CPU-minutes, that of 64531a8 41.3
       minutes and 230 CPU-minutes (per bench in the README, section
       2.5).
   * - W9
     - First result after reset and a long idle held 63 to 105 LSB low.
     - high
     - First start swaps hold capacitors; Cr samples two more phases; old
       holder floats.
     - ``idle`` rows met, 0.13 to 0.29 LSB (CI a9d4fa1).
   * - W10
     - Hold loop 54 deg, slow transistors with bcs passives.
     - high
     - X2 switches 1 to 4 um: their resistance was a pole in OTA2's loop.
     - ``crossings`` row ``pm_hold_ota_crossings`` met, 63.2 deg least
       (CI a9d4fa1).
   * - W11
     - First 992 after 0 held 1.09 LSB off at ff.
     - high
     - OTA2's crossed input pair tied across its own on switches.
     - ``step`` rows met, 0.82 and 0.83 LSB at ff (CI 3941b6b).
