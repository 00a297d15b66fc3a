Design review
=============

The plan was reviewed before any circuit work, by reading and by arithmetic on the loop
equations, with no circuit simulation. Each finding below was fixed in the plan before the first
schematic. The last column names the bench or run that now covers it; where that bench is not
built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - critical
     - Stage 2 decides before stage 1 latches, so E1 is shaped, not cancelled. With 8 levels
       and g = 4 the ideal loop gives 59.5 dB at -6 dBFS.
     - 9-level quantizers and g = 6 (pole at -0.5). Stage 2 integrates x1 - V1, never q1 - V1.
     - ``int2`` wiring (x1 sampled, DAC1 copy subtracted); ``s2fb`` rows ``x2_step`` and
       ``q1_step``. The model rows are not built yet (pending).
   * - DR-2
     - critical
     - Two-pair comparators are exact only at equal common modes; x2 at 0.54 V against taps at
       0.60 V grows the stage-2 thresholds 1.5 to 2.2 times at 1.08 V.
     - Both OTAs hold their outputs at vcm = 0.6 V from the ladder. q1, C_x and C_v park at vcm.
       Input pairs 0.45 um long.
     - ``quant1_tp`` and ``quant2_tp`` at ss_cold, transition points within a quarter LSB;
       ``ota1_ac`` and ``ota2_ac`` print the output common-mode error.
   * - DR-3
     - critical
     - An ``.op`` leaves the switched-capacitor CMFB open, so gain and phase margin are taken at
       a wrong bias, and ``mod_dc`` inherits a rail state.
     - The OTA benches settle the operating point with a clocked transient first. RST precharges
       the CMFB capacitors, and the window opens 32 clocks after RST.
     - ``ota1_ac`` and ``ota2_ac`` row ``cm_err``; ``mod_dc`` prints ``x1cm_err_mv`` and
       ``x2cm_err_mv`` at the window start.
   * - DR-4
     - major
     - At 55 deg of phase margin, settling to 0.1% takes 9.6 time constants and int1 misses
       40 ns at ss_hot.
     - 70 deg in p2, gm 2 mS, switch resistance in the budget; 32 ns or less on the schematic at
       the slow corners.
     - ``int1_settle`` at every corner; extracted once int1 is drawn (pending).
   * - DR-5
     - major
     - A comparator offset sigma of 10 mV costs 1 to 1.5 dB of worst-seed SNDR.
     - Stage-1 offset sigma 5 mV or less; the model draws each seed's offsets.
     - ``cmp_offset`` with mismatch samples, row ``cmp_offset_sigma``. The model part is pending.
   * - DR-6
     - major
     - Eight StrongARMs take 75 to 110 fF of gate charge from the floating q1 at L1.
     - C_x of 1.2 pF, so q1's total is at least 10 times the summed gate capacitance.
     - ``quant1_tp`` rows on the transition points and on the q1 common mode at L1.
   * - DR-7
     - major
     - The locked DC points fall on DAC levels, where stage 2 idles, so a reversed stage-2 path
       passes every locked transistor row.
     - Own rows: an off-level DC point at +0.3 FS, and the sign and size of the q1 and x2 steps.
       The reversed stage-2 output is planted as a fault.
     - ``mod_dc_off`` (stage-2 code activity and mean code), ``s2fb`` step rows, the
       ``[[fault]]`` on ``quant2``. Holding +0.3 FS against the model is pending with the model.
   * - DR-8
     - major
     - A 100 uA ladder through the bench's 10 ohm moves each reference by 1 mV.
     - Ladder current 20 uA or less; the model will run on the on-chip reference levels.
     - ``mod_dc`` prints ``vref_mv``, the on-chip reference difference. ``diff_pct`` is pending
       with the model.
   * - DR-9
     - major
     - Eleven whole-modulator runs at 12 to 25 minutes each overrun CI on 2 cores.
     - Each whole-modulator run takes 12 CPU minutes or less at ss_cold; three offset samples;
       faults aim at block rows.
     - The time of ``mod_dc`` at ss_cold, recorded in the README.
   * - DR-10
     - major
     - A reset switch across Ci forces the OTA input to the output common mode, and the tail
       starves for several phases after release.
     - RST uses differential shorts; the settling step comes six clocks after release.
     - ``int1_settle`` prints ``vicm_first_p2_v``, the OTA1 input common mode in the first p2.
   * - DR-11
     - major
     - An NMOS-input OTA at 0.70 V leaves its top-plate NMOS switches off at 1.08 V.
     - PMOS-input folded cascode at 0.30 V input common mode, NMOS top-plate switches.
     - ``int1_settle`` at ss_cold.
   * - DR-12
     - minor
     - Stage 2 saturates in about 7.5% of clocks, so a flag on one saturated code fires
       constantly. A bubble correction unlike the ones count adds an unshaped error.
     - Flag after 8 saturated stage-2 codes in a row; the code is the ones count of T1.
     - ``logic_tb`` vectors, not built yet (pending). The benches count ones already.
