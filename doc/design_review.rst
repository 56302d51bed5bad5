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
       calibration_clocks row, and the model rows (pending until the model is built).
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
     - Area report of the drawn block (pending: no layout yet).
   * - Nothing measures DAC settling. At tau = 10 ns the 64-code pair step is 3.9 codes
       short at the latch edge, raw codes 61 to 63 never occur and one output code is
       missing in each of 16 segments, while the ten DC points and the model pass.
     - serious
     - Settling of the pair and b6 to b0 steps is measured on transistors with the real
       VREF path.
     - dac_settling bench at every corner, row dac_settling (top plates at the latch
       instant, with the VREF path). The preamplifier's own recovery is in the
       comparator bench, which resolves 1 mV right after a full-scale step. Feeding the
       residue into the model is pending with the model.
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
