Design review
=============

The plan was reviewed before any circuit work, by reading and by arithmetic on the loop
equations, with no circuit simulation. Each finding in the first table was fixed in the plan before
the first schematic. The second table holds what the review of the first transistor cut found
(short block runs at the corner that matters, and a second reading of the plan), fixed in the
second cut. The last column names the bench or run that now covers it; where that bench is not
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
       ``q1_step``; ``model_sndr`` (the loop model on each corner's block simulations).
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
     - The OTA benches settle the operating point with a clocked transient first. The clocked
       CMFB settles the common mode during reset, and the window opens 16 clocks after RST
       (the plan's 32 clocks were cut to keep the run within its CPU budget, DR-27).
     - ``ota1_ac`` and ``ota2_ac`` row ``cm_err``; ``mod_dc`` prints ``x1cm_err_mv`` and
       ``x2cm_err_mv`` at the window start.
   * - DR-4
     - major
     - At 55 deg of phase margin, settling to 0.1% takes 9.6 time constants and int1 misses
       40 ns at ss_hot.
     - 70 deg in p2, gm 2 mS, switch resistance in the budget; 32 ns or less on the schematic at
       the slow corners.
     - ``int1_settle`` at every corner; extracted in ``signoff/int1.toml`` (open while its bench's neighbours are undrawn).
   * - DR-5
     - major
     - A comparator offset sigma of 10 mV costs 1 to 1.5 dB of worst-seed SNDR.
     - Stage-1 offset sigma 5 mV or less; the model draws each seed's offsets.
     - ``cmp_offset`` with mismatch samples, row ``cmp_offset_sigma``; ``model_sndr_seeds`` takes each seed's 16 offsets from a comparator search with that seed's mismatch.
   * - DR-6
     - major
     - Eight StrongARMs take 75 to 110 fF of gate charge from the floating q1 at L1.
     - C_x of 2.4 pF. Since the second cut the gates sit behind a track-and-hold and no longer
       draw from q1 at L1 (DR-13).
     - ``quant1_tp`` rows on the transition points and on the q1 common mode at L1.
   * - DR-7
     - major
     - The locked DC points fall on DAC levels, where stage 2 idles, so a reversed stage-2 path
       passes every locked transistor row.
     - Own rows: an off-level DC point at +0.3 FS, and the sign and size of the q1 and x2 steps.
       The reversed stage-2 output is planted as a fault.
     - ``mod_dc`` at +0.3 FS (``dc_off_level``, ``dc_off_stage2``, ``dc_off_loop``), ``s2fb``
       step rows, the faults ``reversed_stage2`` and ``swapped_x2``. The model's agreement is held at
       the locked -0.5 and +0.5 FS points (``model_agree``), not at +0.3 FS.
   * - DR-8
     - major
     - A 100 uA ladder through the bench's 10 ohm moves each reference by 1 mV.
     - Ladder current 20 uA or less; the model will run on the on-chip reference levels.
     - ``mod_dc`` prints ``vref_mv``, the on-chip reference difference; the model takes the
       ladder's taps and references from its block simulation; ``mod_dc`` prints ``diff_pct``.
   * - DR-9
     - major
     - Eleven whole-modulator runs at 12 to 25 minutes each overrun CI on 2 cores.
     - Each whole-modulator run takes 12 CPU minutes or less at ss_cold (since amended to 15,
       DR-19); three offset samples; faults aim at block rows.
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
     - ``logic_tb``: 6- and 7-clock saturation bursts must not flag, 8- and 10-clock bursts must; the fault ``late_overload``.


Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR-13
     - critical
     - At ff_cold the stage-2 strobe pulls x2 down 120 mV in common mode and 70 mV differentially,
       because the bare input pairs draw about 390 fF while they evaluate. The top comparator then
       misses a 1.5 FS input (q1 step 0.746 of ideal).
     - An input isolation stage in every comparator, so the strobe moves its driving node by
       under 5 mV.
     - Track-and-hold in every comparator (``cmp``). Rows ``cmp_strobe_kick``, ``s2fb_q1_step`` and ``s2fb_t2_step`` at every corner, ``quant2_tp`` and ``quant2_cm`` at every corner with the real int2 and ``clkgen``.
   * - DR-14
     - critical
     - q1's common mode at the stage-1 strobe sits 29 to 49 mV above the taps' with the real clock
       generator. The comparator reset lands on the floating q1, the NMOS park switch is 41 kOhm at
       ss_cold, and vcm swings 60 mV each clock.
     - Comparator reset finished before q1 is released, transmission-gate park switches, a stiff
       vcm.
     - Track switches that close only while q1 is parked, l1 as a pulse ending before they close, transmission-gate parks. Rows ``quant1_cm``, ``quant1_tp``, ``quant1_vcm`` and ``clkgen_l1_reset`` at every corner.
   * - DR-15
     - major
     - int1 settles in 45.2 ns at ss_cold. The bias falls to 62% of its typical current, the tail
       current overruns a fold-node sink of 148 uA, and the cascode turns off while x1 slews.
     - Bias currents that hold the settling at ss_cold, and every OTA sink at least its tail
       current.
     - Bias with a threshold-referenced share, sinks at 7/6 of the tail. Rows ``int1_settle``, ``int1_settle_slow``, ``bias_ib1_min`` to ``bias_ib2_max``, ``ota1_sink`` and ``ota2_sink``.
   * - DR-16
     - major
     - x2p and x2n swapped between int2 and quant2 in the top level pass every short row, because
       the short benches wired their own copies of stage 2.
     - One ``stage2`` subcircuit used by the top level and the short benches, every clock of the
       +0.3 FS run held to the loop equations, and the swap planted as a fault.
     - ``spice/stage2.spice`` in ``smash_top`` and ``s2fb`` alike; row ``dc_off_loop`` on the +0.3 FS run; fault ``swapped_x2`` aimed at ``s2fb_q1_step``.
   * - DR-17
     - major
     - The input common mode was not stated. OTA1's input settles at 0.30 + 0.60 - Vicm V, so a
       0.40 V source leaves 0.58 V for the input pair's Vgs and the tail at 1.08 V.
     - Input common mode 0.6 V +/- 50 mV in the port table; the input benches run at both ends.
     - Port table and operating range in the datasheet; rows ``int1_settle_vicm``, ``int1_step_vicm``, ``ota1_gain_vicm``, ``ota1_pm_vicm`` and ``ota1_cmfb_pm_vicm`` at 0.55 and 0.65 V, every corner.
   * - DR-18
     - major
     - Both ff_cold whole-modulator runs stall with "timestep too small" in the isolated-well
       diode, whose series resistors leave an internal node without capacitance.
     - A cure on the simulation side that keeps the circuit, checked on every corner and input.
     - Not cured. abstol 1e-10 A and vntol 10 uV in ``benches/mod_bench.inc`` ran the first case through, but most runs still stop at a clock edge. Simulation copies of rppd (contact resistances outside the r3_cmc device) and of the isolbox (no series resistors in its well diodes), made by ``benches/sim_copies.py`` and tested against the kit's devices, removed the r3_cmc failures, but five of the eight DC runs still stop 2.6 ns after a rising clock edge, as the bootstraps turn on (doc/failures.md). ``dc_corners`` and the other whole-modulator rows stand in ``signoff/pending``.
   * - DR-19
     - major
     - A whole-modulator run cost 19 CPU minutes at ss_cold, and twelve of them made CI 62 to
       73 minutes on 8 cores.
     - 8 reset, at most 16 settling and 128 window clocks, KLU, 15 CPU minutes a run.
     - ``mod_dc`` prints Newton iterations and CPU seconds per clock; the README records each run and the CI time.
   * - DR-20
     - major
     - Benches stood in for neighbours: x1 and x2 from ideal sources, grounded capacitors as the
       integrator's load, ideal DAC codes and tt-timed phases. Each hid a case above.
     - Real previous and next stages in every bench, phases from ``clkgen``.
     - ``s2fb`` on the real int1 and stage 2, ``quant2_tp`` on the real int2, ``int1_settle`` on the real quantizer, stage 2, latches and select, quantizer benches on ``clkgen``, ``clkgen_timing`` on the real gate loads.
   * - DR-21
     - major
     - Four mutations of the measurement code passed all tests, and ``bias_startup`` passed with
       the OTA1 reference at 0.007 uA.
     - Known-answer tests of every post script on synthetic tables, and rows on the bias currents.
     - tests/test_int1_post.py, test_s2fb_post.py, test_modulator.py, test_measure.py and test_mod_dc.py; bias current rows.
   * - DR-22
     - minor
     - The supply power was an average over raw time points and read 5e15 mW in one run.
     - Charge counted over each clock, with impossible clocks refused.
     - ``modulator.clock_power`` and its tests; row ``power``.
   * - DR-23
     - minor
     - The latches drove the DAC select directly, and a slow edge shorted vrefp to vrefn for up
       to 1.2 mA.
     - A buffer after each latch.
     - Two-inverter buffer after each latch in ``cmp``; ``mod_dc`` prints ``vref_mv``.
   * - DR-24
     - minor
     - In reset the OTAs tied their outputs to vcm, which sagged to 0.52 V and was still 0.58 V
       six clocks after release.
     - A reset that does not load vcm.
     - Reset by differential shorts alone, the pulls to vcm removed from ``ota1`` and ``ota2``. Rows ``int1_vcm_reset``, ``int1_x1_cm_release`` and ``mod_vcm_move``.
   * - DR-25
     - major
     - A preamplifier with its input at 0.6 V leaves 0.36 V of Vsg for a PMOS pair at 1.08 V.
     - A sampled input with one pair, which leaves q1 before L1 and returns only while q1 is
       parked.
     - Track-and-hold in front of the two-pair StrongARM (the one-pair sampled front end missed its decision time at ss_cold, see doc/failures.md). Rows ``cmp_tdec``, ``cmp_offset_sigma`` and ``cmp_hyst``.
   * - DR-26
     - major
     - Each input pin spans 0.35 to 0.85 V at full scale, so the boosted gate reaches about 2.0 to
       2.17 V at 1.32 V, and at 0.55 V of input common mode OTA1's gates sit at 0.35 V.
     - The port table states 0.35 to 0.85 V, ``swboot_stress`` covers that range, and OTA1's tail
       holds with its gates at 0.35 V.
     - ``swboot_stress`` over 0.35 to 0.85 V at ff_cold (still open at 1.328 V), the ``*_vicm`` rows at 0.55 V.
   * - DR-27
     - major
     - The window still opened 32 clocks after RST (168 clocks, 15.4 CPU minutes even at the
       first cut's cost per clock).
     - The window opens at most 16 clocks after RST, and the cost per clock is measured.
     - 8 reset, 16 settling and 128 window clocks in ``benches/modulator.py``; cost per clock printed by ``mod_dc``.
   * - DR-28
     - minor
     - Twelve 15-minute runs fill 180 of the 240 CPU minutes.
     - CI aims at 30 minutes; 40 minutes and 240 CPU minutes remain the limit.
     - The CI time and CPU minutes in the README.
   * - DR-29
     - major
     - From reset the ideal loop sits still at +/-0.5 FS, and at +0.3 FS its period-5 cycle passes
       within 5 and 11 mV of a threshold, so a clock-by-clock code comparison can fail a sound
       circuit.
     - Hold the measured x1 and x2 steps to the equations, and T2 to Q9(x2) only where x2 is more
       than a quarter LSB from a threshold.
     - Row ``dc_off_loop`` counts the clocks of the +0.3 FS window that break the loop equations on the measured x1 and x2.
   * - R2-1
     - major
     - With x2p and x2n swapped between int2 and quant2, V2 sticks at a rail and stage 1 runs as
       a first-order loop. Its mean stays within 0.2% FS at +0.3 and +/-0.5 FS, so the DC rows
       pass while the real converter gives about 45 dB.
     - The same as DR-16: every clock of the +0.3 FS run is held to the loop equations.
     - As DR-16.
   * - R2-2
     - major
     - The input common mode sets OTA1's input common mode (0.30 + 0.60 - Vicm V), so a user's
       half-supply input (0.54 V at 1.08 V) starves the PMOS pair's tail.
     - The same as DR-17.
     - As DR-17.


Review of the fourth cut's documents
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R4-1
     - minor
     - int1 settling read against x1 0.2 ns before p2 opens, which x1 still approaches; model SNDR omits two pending effects; input drive unstated.
     - Documents name the reference, the omissions and a 100 ohm source.
     - Datasheet, README.
