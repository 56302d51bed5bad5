Design review
=============

The plan was reviewed before any circuit existed, from the requirements and the plan
alone, by reading and hand calculation. A second reading of the plan and the
specification added three cases (the last three rows). Each row gives the failing case,
its severity, the fix, and the test or run that now covers it. A row whose cover is
still missing is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - An input common mode of 1.2 V puts the top plates at 0.35 V, where an NMOS
       comparator pair is off and every decision falls to the latch offset.
     - serious
     - Input common mode specified as 0.75 V +- 0.1 V, VCM at 0.6 V (0.4 VREF), PMOS
       input pair in the preamplifier and the latch.
     - adc bench window-edge points (+0.5 of full scale at 0.65 V, -0.5 at 0.85 V) at
       every corner and both start states, rows window_edge_low and window_edge_high.
   * - A null measurement and a bit measurement each floored to whole codes leave a
       word off by up to one raw code; with 0.9 raw code of offset and eps = 0.2 the
       b8 transitions lose a code.
     - serious
     - Every calibrated bit is measured forward and reverse, the offset cancels inside
       its word, and the word is rounded once.
     - Logic bench case with offset 0.9 and eps = 0.2 (each word checked), the
       calibration_clocks row, and the model rows model_dnl, model_missing_codes and model_sndr
       over 20 mismatch seeds at tt, ss and ff.
   * - The comparator noise target applied only at ss 105 C, while the model runs at
       tt, ss -40 C and ff 105 C.
     - serious
     - The comparator's design target of 0.25 mV applies at every corner.
     - comparator_noise bench at every corner, row comparator_noise_corners.
   * - Eight conversions after calibration did not fit the 12 us transient.
     - serious
     - The run ends on the tenth VALID, at most 4 + 120 + 160 + 2 clocks.
     - adc bench at every corner and start state.
   * - A free-running pump clock ties C3 to VDD while tracking and leaves the switch
       with 0.12 V of gate drive at VIN = 1.5 V, 1.62 V.
     - serious
     - pump toggles only while sample_in is low and rests in the phase that keeps the
       recharge switch off.
     - bootstrap bench at VIN = 1.5 V (row bootstrap_overdrive), logic bench check that
       pump never moves while sample_in is high.
   * - A layout error giving eps_7 = 70 wraps delta_10 to -232 in nine bits.
     - minor
     - Words saturate and saturation sets CAL_FAULT.
     - Logic bench case eps_7 = 70.
   * - 100 pF of VREF decoupling does not fit 0.012 mm2 at 5 fF/um2.
     - minor
     - 0.02 mm2 budgeted, MIM stacked over the MOS capacitor.
     - Area report (make area): the decoupling is not drawn yet, and its estimate from
       devices is 24,000 um2, the MIM placed over the MOS capacitor.
   * - Nothing measures DAC settling. At tau = 10 ns the 64-code pair step is 3.9 codes
       short at the latch edge, raw codes 61 to 63 never occur and one output code is
       missing in each of 16 segments, while the ten DC points and the model pass.
     - serious
     - Settling of the pair and b6 to b0 steps is measured on transistors with the real
       VREF path.
     - dac_settling bench at every corner, row dac_settling (top plates at the latch
       instant, with the VREF path). The preamplifier's own recovery is in the
       comparator bench, which resolves 1 mV right after a full-scale step. Feeding the
       residue into the model is done by the model bench, which takes its settling time
       constant from this bench at the run's corner and seed.
   * - Every row passes with the calibration dead or its sign reversed, because the
       unit mismatch alone leaves only about 0.2 LSB uncorrected.
     - serious
     - Known, unequal capacitor errors of several raw codes and both signs are planted
       in b7 to b10 and the words and codes are checked.
     - Logic bench case with planted errors (words and corrected codes, and a check that
       uncorrected codes are off); adc bench with 3, 6 and 5 units added to b7, b8 and
       b10 at tt, rows calibration_planted_words and calibration_planted_line.
   * - Rounding half a raw code up turns an offset of -0.1 raw code with tau = 5 ns into
       words of 1, 2, 4 and 8 and a full-scale error of 8 LSB.
     - serious
     - The word eps_k = (v+ - v- - 1) / 2 rounds halves toward zero.
     - Logic bench rounding case (perfect capacitors, offset -0.1, tau = 5 ns, all words
       zero).

Review of the first whole circuit
---------------------------------

The converter of the first landing was reviewed from its netlists, benches, logs and
documents, with short block runs, a clean-clone run of CI and a behavioural model of the
calibration arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. At ff, 1.98 V, 105 C the bootstrap holds mp1 at 2.24 V source to drain, mn3 at
       2.04 V and mn10 at 2.06 V gate to drain, because GATE is pulled down while mp1
       still conducts and mn10's gate swings to 2 VDD.
     - serious
     - At the hold edge mp1's gate is lifted one inverter before a delayed copy of the
       track control (track_e, an RC of about 0.5 ns) pulls GATE and the bottom plate of C3
       down, GATE's pull-down is a two-device series switch behind a wide mn7, and two MIM
       capacitors divide the pump swing to about 0.8 VDD so that mn10's gate stays within
       one VDD of its drain. At IN = 1.5 V the top of C3 sits near 3.1 V, so mp1 still
       conducts while top and GATE fall together, but C3 loses no measurable charge (top
       1.674 V after the edge against 1.678 V at IN = 0, ff).
     - Row bootstrap_stress (largest voltage held 0.2 ns between drain, gate and source
       of every bootstrap device, IN at 0 and 1.5 V, both start states, at most 1.98 V at
       every corner): 1.84 V at tt, 1.98 V at ss, 1.986 V at ff, so the row stands on
       signoff/pending after three recorded attempts (doc/failures.md). Row
       bootstrap_overdrive stays met. The power-up bench adds row bootstrap_powerup_stress,
       which shows the same mechanism at a track edge with the input held at 0 V (2.00 V at
       ff) and also stands on signoff/pending.
   * - L2. Coupling in a drawn array lands on the weights that no word corrects; one
       extra unit on b5 or pair B puts the worst DNL at 0.76 LSB.
     - serious
     - The uncalibrated lines are routed between VSS shields over a grounded met3 plane,
       the top-plate mesh joins only at the core edges, and the extraction keeps its
       coupling capacitors.
     - Row uncalibrated_weights of the configuration of the drawn array (worst of b6 to
       b0 and the pair within 0.25 raw code at every corner; 0.064 at ff). Inside the
       array neighbouring columns of b6 to b3 and the pair couple up to 5.6 fF to other
       weights; the lines are driven, so the weights do not move, and the 1 fF goal is
       not met there. The model, which takes each weight of the extracted array at the run's
       seed, meets row model_dnl at every corner (worst of 60 runs 0.52 LSB at ss).
   * - L3. At ff with passives high the settling row reads 0.231 raw code that is
       leakage of the lvt top-plate switch from a plate at -0.064 V, not settling.
     - serious
     - The settling bench takes the held state's drift out of the latch-instant error and
       prints the drift separately. The top-plate switches are nfet_01v8 of 16 um (0.41 nA
       at -0.064 V and 1.6 nA at -0.106 V at ff, 105 C, against 18.6 nA and 50 nA for the
       lvt 8 um), after the first proposal, fixed load capacitors on the top plates, was
       reviewed and withdrawn (table below).
     - Row dac_settling on settling alone, row top_plate_leakage on the drift, each at
       every corner; the crossings of doc/crossings.md.
   * - L4. The comparator benches drive the comparator from ideal capacitors and an ideal
       VCM, the front-end benches leave the preamplifier off the top plates, and COMP
       drives only a bridge in the adc bench.
     - serious
     - The comparator benches take their top plates from two cdac cells and the vcm cell,
       the front-end benches load the top plates with the preamplifier and its bias, and
       COMP drives a kit flip-flop in every comparator bench and in the adc bench.
     - Rows comparator_resolve, comparator_noise, comparator_noise_corners, dac_settling,
       bootstrap_overdrive, rerun on the repaired benches.
   * - L5. The noise figure leaves out the latch.
     - minor
     - The latch's input noise is estimated from its integration phase (each input device
       integrates its channel noise for the time from tail on to regeneration, gm and that
       time from a transient of the same deck) and divided by the preamplifier gain.
     - Rows comparator_noise and comparator_noise_corners; the method is stated in the
       deck.
   * - L6. make adc prints nothing for 13 minutes and ends with a make error, a clone in
       a path with a capital fails, offset and gain error are not reported, and parts of
       the specification stand on no list.
     - serious
     - make adc follows the runs' logs and prints each word and code as it lands, names
       its table and exits with status 0 once every row of the bench is met; the logic is
       passed to d_cosim by a path
       relative to the run folder; the adc bench prints offset_lsb and gain_error_pct at
       every corner, start state and seed; signoff/pending lists every part not built.
     - make adc from a clone in a path with capitals and an empty HOME; the adc bench's
       figures; signoff/pending.
   * - L7. The MIM mismatch that signoff loads (0.47 %/sqrt(area)) leaves every word at
       zero under the mismatch seeds.
     - noted
     - Calibration is exercised by the planted units and by the drawn array's systematic
       errors (b10 -0.51 and b9 +0.76 raw code at tt).
     - Rows calibration_planted_words and calibration_planted_line; the margin run at
       the libs.ref figure (make margin, 20 seeds at each corner, recorded in the datasheet).
   * - L8. DAC steps and the latch's reset drive the preamplifier outputs below ground,
       to -0.32 V at ff with the drawn array.
     - minor
     - None for function. The SR latch was rebuilt without stacked devices, whose floating
       middle nodes held a device at VDD + 0.2 V; a load capacitor on the preamplifier
       outputs was tried and withdrawn (table below).
     - Row comparator_stress (largest voltage held 0.2 ns across any preamplifier or latch
       device after the full-scale step, at most 1.98 V at every corner).
   * - The planted-words row compared accumulated words, so one raw code of error in one
       measurement reappeared in every word above it.
     - minor
     - The adc bench holds each measured eps_k (delta_k less the words below it) against
       e_k less the planted units below it.
     - Row calibration_planted_words.

Reviews of changes to the plan
------------------------------

Each change to the architecture was reviewed from the specification, the plan and the
change alone, with concrete cases worked by hand calculation and by runs of single kit
devices and small circuits built from the change's description.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Fixed MIM load capacitors on the top plates (about 1.5 pF) lower the attenuation to
       0.63 at ff with passives low; at the comparator's 0.25 mV target the word noise is
       0.192 raw code and the worst DNL of 60 runs 0.77 LSB against 0.75.
     - serious
     - The load capacitors and the smaller divider were withdrawn; the top-plate switches
       are standard-threshold devices instead (row L3 above).
     - Rows top_plate_leakage and comparator_noise_corners; the model's DNL rows.
   * - The same proposal used two top-plate parasitics (0.47 pF and 0.82 pF), so its floor
       of +0.07 V holds only on one of them.
     - minor
     - None needed after the withdrawal.
     - Row top_plate_leakage on the extracted array.
   * - The plan's power row of 40 uW for DAC and divider is below the divider's own
       56 uW (50 uA from VREF for a 30 kohm divider is 75 uW).
     - minor
     - The power figures come from the power bench, not from the plan's table.
     - The power bench by block, row power (total_uw with the flow's logic power).
   * - A 0.1 pF MIM load on each preamplifier output gives an output pole of 4.3 ns at tt
       and 5.6 ns at ss, 105 C, passives high, which with a 5 ns DAC leaves 1.1 to 1.9 raw
       codes at the latch instant and turns a 0.25 raw code decision after a 64-code step.
     - serious
     - The load capacitor was removed.
     - Row comparator_resolve, whose bench checks the sign of the 1 mV decision after a
       full-scale decision of the other sign with the bottom plates driven through 500
       ohm (3 ns).
   * - A stress figure filtered by duration alone (0.5 ns) passes a 0.3 ns overlap at the
       bootstrap's hold edge of 3.48 V.
     - serious
     - The window is 0.2 ns, longer than the logic's edge overshoot (about 0.1 ns) and
       shorter than such an overlap, and the peak is printed beside the figure.
     - Rows bootstrap_stress and comparator_stress.
   * - The stress figure has no margin at ff, where a device across the rails reads the
       supply, 1.98 V, so a harmless excursion of a few millivolts fails it.
     - minor
     - The figure is given in 10 mV steps and its unrounded value is printed.
     - Rows bootstrap_stress and comparator_stress at ff.
   * - Thick-oxide bootstrap. At the hold edge with IN at 1.5 V, track_e releases mn5 and
       mn6 together while mp1 still conducts, so the bottom of C3 can fall faster than
       GATE; a rebuild from the change's description (mn2 2 um, a 150 um switch bank,
       C3 1 pF) put 2.06 V across mn2 at ff, -40 C.
     - minor
     - None needed in the circuit. The bootstrap bench at ff, -40 C, 1.98 V reads 1.825 V
       on the 1.8 V devices (mn2 among them) and 1.836 V over the power-up, because the
       real switch bank is 34 um and C3 1.5 pF.
     - Row bootstrap_stress_fast_cold (ff, -40 C, IN at 0 and 1.5 V over hold edges);
       bootstrap_powerup_stress run at ff, -40 C once (build/lead/pu_ff_cold).
   * - The thick devices' thresholds do not follow the thin corners (thick PMOS 1.02 V at
       ff, -40 C against 0.76 V at 105 C), and the power-up had been run at ff on an early
       version only.
     - noted
     - The fast corner is run cold as well, and the power-up bench on the final circuit.
     - Row bootstrap_stress_fast_cold; bootstrap_powerup_stress and
       bootstrap_powerup_thick_stress at tt, ss and ff; the bootstrap crossings
       (doc/crossings.md).
   * - At the hold edge with IN at 0 the input switches' turn-off charge leaves the
       floating bottom plates about 35 mV below ground for half a clock, so a floating
       pull-up with its gate at VDD holds 2.015 V at ff whatever the bench's order.
     - noted
     - None in the bootstrap. The drivers must take the bottom plates as the input
       switches open, or the pull-ups must be thick oxide.
     - Row driver_stress at every corner, on signoff/pending.
   * - Holding the bottom of C3 until the boost settles draws its charge through the input:
       5.2 pC more a conversion at IN = 1.5 V and ss, -40 C, still 1.9 mV low 50 ns after
       the track edge, and a source with a filter capacitor would keep a nonlinear error.
     - noted
     - The datasheet states the input network (500 ohm, no external capacitor) and the
       input current at the track edge.
     - The adc bench drives each side through 500 ohm into the 1.8 pF pin capacitor.
   * - The stress rule counts drain, gate and source only, while mn2's gate reaches
       IN + 0.8 VDD and mn10's about 3.8 V above VSS.
     - noted
     - Stated in benches/stress.py: the bulk is left out because a gate above VDD inverts
       its channel, which shields the oxide from the bulk. No check of the inversion was
       added.
     - None.
   * - mp1's on-resistance was quoted as 1.7 kohm, its value at ss, 105 C; at ss, -40 C
       it is 2.72 kohm.
     - noted
     - The comment names its corner.
     - Bootstrap bench at ss (tracking gate drive 1.41 V).
   * - Drivers, latch and track edge. The latch as changed (an equalizer between lp and
       ln gated by clki, a grounded shield and 1.68 um output-inverter pmos) still holds
       2.0071 V at ff by its own figure. The equalizer adds its own clock feedthrough onto
       lp and ln at the falling clki edge, which is where they are kicked to -0.12 V.
     - serious
     - The change lowers the figure from 2.0290 V and lands, and comparator_stress stays on
       signoff/pending. Dropping the equalizer and delaying the release of the lp and ln
       reset switches until the tail is on, so that the tail lifts them, is the next remedy
       and has not been tried.
     - Row comparator_stress at every corner, on signoff/pending.
   * - The change did not say which supply sample_n runs on. A 1.8 V inverter on VDD holds
       the whole 1.98 V at ff, and a gate at VDD on the dummy's weak pull-down would hold
       2.0 to 2.03 V when the top plate steps to -0.065 V (a rebuild at ff, 105 C, with top
       plate time constants of 0.5 to 2 ns).
     - serious
     - The dummy's pull-down gate comes from the driver's thick LO inverter on VREF, like
       every other pull-down. sample_n is now a thick-oxide inverter, since the 1.8 V one
       held 1.98135 V at ff over the power-up.
     - Rows driver_stress (the dummy driver is one of the 14 a side) and
       bootstrap_powerup_sample_n_thick_stress at every corner.
   * - The plan's budget still gives tau under 5 ns for every weight, while the change
       accepts 6.77 ns for b7. At 28 ns that leaves about 2 raw codes, which the pair
       absorbs in conversion and in calibration.
     - noted
     - The driver bank states tau under 7 ns for b10 to b7 (4 tau in 28 ns) and under 5 ns
       for the pair and b6 to b0.
     - Row dac_settling at every corner.
   * - Comparator noise at ss, 105 C was not given for the changed latch.
     - minor
     - It reads 0.147 mV on the extracted comparator.
     - Row comparator_noise.
   * - The output constraint of 3 ns does not show that the drivers release before the
       bootstraps close the input switches, which takes about 0.5 ns at ff.
     - serious
     - The bootstrap bench measures the order at the track edge for b10, whose pull-down is
       the largest, and found the switch closing 0.05 to 0.13 ns before the release at ss
       and ff. The bootstrap now takes TRACK through a delay pair (next rows).
     - Row release_lead at every corner.
   * - Track delay in the bootstrap. The delays are larger than first estimated and the hold
       edge is the shorter one: in a rebuild from the change's description the track edge
       waits 1.33 ns (ff, -40 C) to 4.26 ns (ss, 105 C) and the hold edge 0.97 to 3.32 ns.
       The bottom plates then float for this delay and the bootstrap's own, up to about
       6 ns at ss, not the 0.5 to 2 ns that the plan gives.
     - noted
     - The bootstrap's comment gives the measured range. The plates float against top
       plates that VCM already holds.
     - Row release_lead (1.53 ns at ff, 4.18 ns at ss) and the conversion rows.
   * - At the hold edge sample_n is not delayed, so the dummy's weak pull-down joins the pin
       to ground through the still closed dummy switch for 1 to 3.3 ns, drawing 8 to 12.5 uA
       with the plate 18 to 21 mV below the pin.
     - noted
     - None, because it comes 31 ns after the sampling instant. The dummy driver is one of
       the drivers that the stress figure covers.
     - Row driver_stress at every corner and both start states.
   * - A start state with the delay's capacitor node at ground would pulse track_i at t = 0.
     - noted
     - The adc and bootstrap benches start from an operating point with sample_in low,
       which puts that node at VDD, and the power-up bench ramps every supply from 0 V,
       where a rebuild showed track_i peaking at 0.32 to 0.38 V.
     - Rows bootstrap_powerup_stress and bootstrap_powerup_thick_stress.

Review of the built converter
-----------------------------

The converter as landed with its model, flow and datasheet was reviewed from its
netlists, benches, logs and documents, with a clean-clone run of CI, `make adc` from a
path with capitals, block runs at ff and a second configuration at one corner. Each row
gives the finding, its severity, what was done, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1. The stress rows judged a figure rounded to 10 mV, so 1.9807 V passed a limit of
       1.98 V.
     - serious
     - Every stress row reads stress_unrounded_v, printed at full precision. The
       comparator's row then misses and stands on signoff/pending.
     - Rows comparator_stress, bootstrap_stress, bootstrap_powerup_stress and driver_stress
       at every corner, and bootstrap_stress_fast_cold at ff, -40 C.
   * - M2. The bootstrap sat at its device limit at ff, the bench's shared source decided
       the verdict, and the driver pull-ups were not counted.
     - serious
     - Every bootstrap device that holds a whole supply is thick oxide (reviewed in the
       table above), each side of each converter has its own 500 ohm source, each input
       pin carries a 1.8 pF capacitor inside the IP, and the drivers have a stress figure
       of their own.
     - Rows bootstrap_stress, bootstrap_powerup_stress and their thick-oxide rows at every
       corner and at the crossings; row driver_stress, now taken from the whole-converter
       runs (N1 below).
   * - M3. The model's 20 seeds exercise almost no capacitor error, and model_agreement
       cannot fail on the words.
     - serious
     - Rows of the project's own run the model at the 2.8 %/sqrt(area) mismatch of the
       kit's reference model file in CI, and a planted-error case compares the model's
       words and codes with the transistors' at every corner.
     - Rows model_dnl_reference_mismatch, model_missing_codes_reference_mismatch,
       model_sndr_reference_mismatch and model_agreement_planted; the planted model fault
       model_planted_b10_dropped, caught by model_agreement_planted and not by
       model_agreement.
   * - M4. Whole raw-code words lose half a code at the b9 and b10 transitions.
     - minor
     - Not taken, because the change measured worse. Words kept in half raw codes with the
       sum rounded once (14-bit sum, 5 more flops, 0 failures in the logic bench with an
       odd planted error) gave a worst model DNL of 0.5454 LSB over 60 runs (ff, seed 19)
       against 0.518 LSB with whole-code words, and put model_agreement at 2 LSB at ss.
       At the kit's mismatch many measurements land on an exact tie (v+ - v- = 2) from a
       pair-against-b6 balance, which rounding toward zero drops and a half code keeps as
       0.5, four times over in the b10 word. The sequencer keeps whole-code words.
     - Stretch row model_dnl_tight (0.4446 LSB and met in the sign-off of af0575d); the half-code runs
       were made outside CI on a patched copy (model rows at 0.41 % and 2.8 %, 20 seeds).
   * - M5. A 'tool:' row that signoff can serve.
     - serious
     - signoff/sar_adc_crossing.toml holds the crossing (ff, 105 C, 1.62 V, resistors
       high) as its one corner, and CI runs every configuration in signoff/.
     - Row preamp_gain_ff_passives_high of that configuration.
   * - M6. The pending list lost cdac_area and cdac_coupling and misnamed a cause.
     - serious
     - Both rows are back with their figures, and the cause of model_dnl_tight names the
       b9 word at code 768.
     - signoff/pending as CI prints it.
   * - M7. Install and error paths fail as a user meets them.
     - serious
     - .ci/run installs numpy through apt for the system python or through pip, the
       benches run in the project's environment, make adc ends every run on an interrupt
       and replaces its last complete results only when a run completes, a missing tool or
       kit stops the run with one line, and the model stops on a short or garbled
       parameter file.
     - tests/test_setup_errors.py (PDK_ROOT unset, PDK_ROOT without the kit, ngspice and
       signoff off PATH) and tests/test_model_parameters.py; an interrupt of make adc
       after ngspice had started, run by hand, left no run behind.
   * - M8. Most of the power is spent where nothing is converted.
     - noted
     - The preamplifier runs on a third of its current with a half-width pair (23.6 uW
       against 71.7 uW), which brings the total at tt from 394.8 to 354.6 uW. Clock gating
       of the calibration registers and a leaner VCM divider are not done.
     - Row power.

Review of the stress work and the drawn comparator
--------------------------------------------------

The landing with the thick-oxide bootstrap, the leaner drawn comparator and the model at
the reference mismatch was reviewed from its netlists, benches, sequencer and documents,
with a clean-clone run of CI, a clone in a path with a space and the sequencer's edges
against the front-end benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1. The front-end benches did not run the converter's sequence. The bootstrap bench
       raised TRACK with the drivers' release, ran its pump on clocks 3 to 13 and converted
       from VDD while VCM settled, and a whole converter at ff showed the DAC steps kicking
       held plates to -0.09 V against pull-ups at VDD (2.07 V).
     - serious
     - The drivers hold the last code until sample_in rises and are released by it. Every
       front-end bench takes the sequencer's edges, and the bootstrap bench starts with the
       clocks of calibration. The driver gates swing between ground and VREF through
       thick-oxide inverters (reviewed above), and the driver stress is taken from the
       whole-converter runs.
     - tests/test_bench_edges.py (each bench's control edges against an Icarus run of the
       sequencer, within a quarter of a half clock); rows driver_stress,
       driver_thick_stress and release_lead at every corner, both start states for the
       first two.
   * - N2. Closing the input switches before the top-plate switches moves each top plate
       by a times the input's change, past both rails.
     - serious
     - The top-plate switches close on the rising edge of clock 0 and the input switches
       half a clock later, with the drivers holding the plates until then.
     - The sequencer's testbench (clock 0 holds the last code, tracking from the rise of
       sample_in), the edge test, and the stress rows of the preamplifier and VCM over the
       power-up.
   * - N3. The input tracks for 1.5 clocks, so the whole input network needs tau under
       10 ns, not 15 ns.
     - serious
     - The datasheet states the input network and its limit. The bootstrap bench measures
       the network's time constant from the decay of the tracking error: 7.09 ns at ss
       with the array at cap high, 5.32 ns at tt and 4.92 ns at ff.
     - The conversion rows, which sample full-scale steps at every corner; the bootstrap
       bench's input_tau_ns.
   * - N4. The stress rows left out the drivers, VCM, preamplifier, bias and sample_n
       inverter of the power-up bench, and the first conversion of the bootstrap bench.
     - serious
     - The power-up bench judges every device of its deck in groups named by block, and
       the bootstrap bench judges from the first conversion after calibration on. The
       sample_n inverter, which held 1.98135 V at ff, is thick oxide.
     - Rows bootstrap_powerup_driver_stress, _vcm_stress, _preamp_stress, _bias_stress,
       _decap_stress and _sample_n_thick_stress at every corner.
   * - N5. comparator_stress was called out of reach without the remedies that the drawn
       latch allows.
     - serious
     - An equalizer between lp and ln, a grounded shield between their wires and
       thick-oxide output inverters were each drawn and run at ff (2.0122, 2.0224 and
       2.0237 V). The latch keeps the equalizer and the shield with wider output-inverter
       pmos (2.0071 V). The row stays on signoff/pending with what was tried.
     - Row comparator_stress at every corner, on signoff/pending; the attempts in the
       design failures.
   * - N6. The sign-off took 3210 s on 8 cores, about 300 CPU minutes.
     - serious
     - The model is built once by make, its block runs simulate only what each parameter
       needs, the model run itself is faster, the planted model fault is aimed at a
       calibration-only model run, and .ci/run prints the wall and CPU time of each
       configuration. The measured times are in the README.
     - .ci/run's printed times on a clean clone.
   * - N7. A checkout path with a space failed late with a false message.
     - minor
     - The layout scripts brace their paths for Magic and stop when no GDS was written.
       The set-up check stops with one line on a checkout path that holds whitespace,
       because the stock OpenROAD flow cannot take it.
     - tests/test_setup_errors.py (a checkout under a folder whose name holds a space).
   * - N8. Power-down held at reset release would calibrate on a stopped latch.
     - serious
     - Belongs to the power-down input, which is not built yet. The sequencer must wait
       while PD is high and ignore CAL then.
     - None yet.
   * - N9. Smaller faults of the documents.
     - minor
     - The M1, M2, M4 and M6 rows name the corners and figures of the sign-off, the
       README names the source of each figure (the array, preamplifier and latch
       extracted, the other blocks schematic), and the design failures say that the
       progress follower is ended by its process id. The crossings are rerun, the
       power-up bench among them. AVG_VALID and AVG_DATA belong to the averaging output,
       which is not built yet.
     - The documents read against signoff/pending; doc/crossings.md.
