Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through its loop equations and budgets, and a second time later by reading
the plan and the specification. This table keeps what each review found, the
fix, and the test or run that now covers it. Findings whose part is not built
yet say so, and their rows stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a three-level quantiser 2 the second stage runs away inside full
       scale (an in-band sine between -2 and -1 dBFS, or DC inputs above
       0.5 FS with 4% threshold spread), because its own pole sits at 1.977.
     - serious
     - Quantiser 2 has five levels from four comparators, and DAC 2 is two
       three-level halves.
     - Built in transistors and exercised by ``sine``, ``dcstep`` and the
       0.9 FS sine of ``ota1_settle``. The model's records (``make records``,
       ``doc/records.rst``): no reset in any sine up to 0 dBFS at three
       frequencies, nor in a DC sweep to 0.98 FS with the offsets of eight
       mismatch samples, in either mode.
   * - R2
     - The noise budget counted each feedback capacitor once, so the stretch
       goal was missed by design.
     - serious
     - a2 = 3/2, C_fb = 4/3 C_s1, C_s1 = 1.8 pF.
     - The model's noise per cycle, from kT/C of the sampling capacitors
       and ``.noise`` of each OTA in its integrating phase, at every corner
       and sample of ``sndr_fast`` and ``sndr_economy``.
   * - R3
     - The ratio equalities named C_x2, which moves nothing, instead of
       C_dac2/C_I2 with C_s1/C_fb and C_v2/C_dac2.
     - minor
     - The equalities now read C_fb/C_s1 = C_I2/(d C_dac2),
       C_v2/C_dac2 = d/a1, (C_I2 + C_h)/C_I2 = p.
     - ``capratio`` prints every ratio with eight mismatch samples, and the
       rows ``fb_trio_match``, ``fb_s1_match``, ``dac2_i2_match`` and
       ``cap_ratio`` hold them on the extracted array, and the model takes
       its coefficients from the same charge measurement.
   * - R4
     - OTA2's phase-1 load (about 5.5 pF per side) was not budgeted.
     - serious
     - OTA2 is sized for that load and ends near OTA1's bias.
     - ``ota1_settle`` measures the residual of v2 at the end of ph1 in the
       whole circuit (row ``ota2_ph1_settling``), and the model takes the
       residual of its own settling deck (``settle2``).
   * - R5
     - LVT transmission gates do not conduct between about 0.74 and 0.96 V at
       ss_cold and 1.62 V.
     - serious
     - Every switch that sees 0.5 to 1.3 V is a native ``nfet_03v3_nvt``.
     - ``switch_ron`` at ss_cold (row ``switch_ron``), and ``gain`` at
       ss_cold.
   * - R6
     - Offset and settling could not both hold, because the large input pair
       was left out of the settling budget.
     - serious
     - a2 = 3/2 lowers the offset multiplier to 3.7, and the pair's
       capacitance enters the feedback factor.
     - ``offset`` with six mismatch samples, ``ota1_settling`` at ss_hot and
       ss_cold.
   * - R7
     - OTA1 settling had no margin at the slow corners.
     - serious
     - gm budgeted at the worst corner, bias type chosen for it.
     - ``ota1_settling`` at every corner; extraction once drawn.
   * - R8
     - A reset switch across each C_I destroys its common-mode charge.
     - medium
     - ``rst`` shorts the two input-side plates together and the two
       output-side plates together.
     - ``reset_release`` at ss_cold (rows ``reset_common_mode``,
       ``reset_empties_v1``, ``reset_empties_v2``). The model's overload
       record: overloads of 1.2 and 1.5 FS of both signs set off resets and
       the loop reads the returned level within 0.015% FS.
   * - R9
     - The CI run did not fit its time.
     - serious
     - Gain and model agreement in fast mode only, 170-cycle DC levels, a
       544-cycle sine with its own time limit.
     - The CPU per whole-circuit cycle and CI's wall time, in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``bias_start`` timed the current to 2% of its own final value, so a
       reference stuck at zero current passed at once.
     - serious
     - The bench prints the whole run length unless the final current is
       within a factor of two of its design value, in both modes, and it
       repeats the check on a 1 ms ramp. Without its start-up devices the
       reference stays dead on the 10 us ramp at tt, ss_hot and ss_cold.
     - ``bias_start`` (rows ``bias_startup`` and, for the 1 ms ramp,
       ``bias_startup_slow``, both modes).
   * - S2
     - No bench measured the match of the three feedback capacitors, which
       the plan calls its most sensitive ratio.
     - serious
     - ``capratio`` measures every ratio of the sensitivity table with
       mismatch, and own rows fail at the plan's matching budgets.
     - ``capratio`` on the extracted array, as charge delivered to the
       summing nodes (rows ``fb_trio_match``, ``fb_s1_match``,
       ``dac2_i2_match``, ``v2_dac2_match``, ``cap_ratio``). The model's use
       of these values is not built yet and stands in ``signoff/pending``.
   * - S3
     - Economy mode was never shown to convert on transistors.
     - serious
     - The economy run of ``power`` lasts 170 cycles with a 0.3 FS DC input,
       and its reading is held within 0.3% FS of the input until the model
       can stand in.
     - ``power`` (row ``economy_conversion``). The comparison with the
       model and the model's economy settling are not built yet.

Found while building
--------------------

These faults of the plan came out of the first transistor runs. The plan is
not changed by them; the circuit is built as described here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The timing table ends the DAC windows with ph2. Opening the DAC
       switches while C_s1's top plate is still on the summing node puts
       their level-dependent channel charge into C_I1: -0.54% of gain at tt.
     - serious
     - The DAC windows end 0.3 to 1.6 ns after ph2 and at least 0.97 ns
       before ph1d.
     - ``gain`` at every corner (-0.003 to -0.027%).
   * - B2
     - The input pair of OTA1 needs LVT devices for headroom at ss_cold, and
       their mismatch (10.9 mV.um) makes the pair about 3.3 pF, not 1 pF, so
       the feedback factor is 0.48, and the largest step settles in 50.5 ns
       at ss_cold.
     - serious
     - Open: more OTA1 current within the power limit and an earlier DAC-1
       window.
     - ``ota1_settling`` (pending).
   * - B3
     - OTA2's budget of 0.9 mW gives 99 ns of ph2 settling at a feedback
       factor of 0.1 and 56 to 64 dB of gain, which moves the stage-2 pole.
     - serious
     - OTA2 takes 1.68 mW with gain boosting; the total is 3.43 mW.
     - ``ota2_ph1_settling``, ``power_fast``, ``power_economy``.
   * - B4
     - A switched-capacitor CMFB has no DC path, so the operating point
       leaves the outputs near a rail, and the first summing nodes fell to
       -0.2 V while the common mode converged.
     - medium
     - Every whole-circuit bench starts its operating point at the typical
       steady state and holds ``rst`` for 8 cycles (20 before C1).
     - All whole-circuit benches.
   * - B5
     - At ngspice's default reltol of 1e-3 each cycle leaves about 0.5 mV rms
       on v1, about 4 mV rms at the input, which alone would cost the sine
       row its margin.
     - serious
     - reltol = 3e-4 and trtol = 12 for every bench whose figure needs it
       (0.05 mV); only ``power`` and ``reset_release`` run at 1e-3 (C1).
     - A stage-1 run with forced codes against reltol = 1e-4; ``dcstep`` at
       tt at both tolerances.
   * - B6
     - A whole-circuit cycle costs 8.7 s of CPU at tt, not 2 to 3 s, so the
       sign-off run takes 85 minutes, not 31.
     - medium
     - See C1.
     - The CPU per bench and CI's wall time in the README.

Review of the first cut
-----------------------

The first transistor cut was read as a designer would, with its netlists,
its sign-off run and a 0.9 FS whole-circuit run at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A whole-circuit cycle cost 8.7 s of CPU and CI ran 78 minutes on 8
       cores, about 9 core-hours, with the drawn core, the model and more
       faults still to come.
     - serious
     - KLU in every transient deck; 8-cycle power-up from a set operating
       point instead of 20 cycles; both DC levels in one transient; one run
       for every settling figure; reltol 1e-3 for the power, reset, DC-step
       and offset runs (the last two once a 0.5 ns time step had stopped the
       simulator flipping comparator latches); fewer fingers in the drawn
       OTA. The sign-off run still takes several core-hours, so this stays
       open.
     - The CPU per bench and CI's wall time in the README.
   * - C2
     - C_v2 and C_h gave their charge before DAC 2, so v2 came within 40 mV
       of the supply at ss_cold with a 0.9 FS input.
     - serious
     - Every stage-2 charge reaches C_I2 in the DAC-2 window (ph2l, ph2w and
       a second DAC-1 decoder for C_x2).
     - ``ota1_settle`` at every corner (rows ``v2_swing_high``,
       ``v2_swing_low``, ``v2_ph2_settling``, ``v2_common_mode``).
   * - C3
     - OTA1 settled in 50.5 ns at ss_cold and 49.0 ns at ss_hot against
       45 ns.
     - serious
     - Stage-1 charge in one step, DAC 1 earlier, 30% more OTA1 current,
       a bias resistor that holds the current at cold. This gave 45.0 and
       46.8 ns on the schematic and 50.4 and 51.3 ns with the extracted
       core. The plan is wrong here: with the LVT PMOS pair that its offset
       budget asks for (3.3 pF), 45 ns at the slow corners does not fit the
       4 mW. The third attempt, an LVT NMOS input pair at vcm with the
       stage-1 top plates at vcm, settles in 36.4 ns at worst (ss_hot) with
       the extracted core at the same current.
     - ``ota1_settling`` at every corner, ``ota1_gain`` on the extracted
       OTA.
   * - C4
     - OTA1 gain 62.5 dB at ff_hot in economy mode.
     - medium
     - A wider CMFB control device: 65.3 dB at worst. Boosting reached 74 dB
       but cost settling. The NMOS-input OTA1 of C3 has 62.0 dB at worst
       (ss_hot, fast mode), so the 70 dB aimed at is not reached, and at
       three crossed corners in fast mode it is under 60 dB (listed).
     - ``ota1_gain`` on the extracted OTA.
   * - C5
     - Bench output was committed and the tests left run folders in the
       tree.
     - medium
     - Run folders removed and ignored, tests in a temporary folder.
     - The before-stop check of committed run output.
   * - C6
     - The feedback trio matched to 0.044% on the schematic, leaving almost
       nothing for wiring.
     - medium
     - Rows of one summing node each, partner straps, vss between rows
       (see D3).
     - ``fb_trio_match`` on the extracted array.
   * - C7
     - The vcmi follower and OTA2's boosters had no stability figure.
     - medium
     - ``vcmi_ac`` and a booster loop in ``ota2_ac``, both by a replica that
       opens the loop at a high-impedance node. The follower read 40.8 deg
       and was damped again.
     - ``vcmi_stability``, ``ota2_booster_stability``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - C_x2 had no workable timing: floating, its top plate went below
       ground; connected early, v2 left its range.
     - serious
     - C_x2's top plate stays on the summing node through ph2 and its
       bottom plate takes the DAC-1 level in the DAC-2 window; the adders'
       x capacitors have their own bottom node.
     - ``v2_swing_low``, ``v2_swing_high`` at every corner.
   * - D2
     - The CPU budget missed on the plan's own cycle counts.
     - serious
     - As C1.
     - The README's CPU table.
   * - D3
     - C_s1's straps crossing trio bottom plates split the trio.
     - serious
     - C_s1 in rows of its own between dummy rows; no strap crosses a
       bottom plate of the other summing node.
     - ``capratio`` on the extracted array, ``fb_trio_match``.
   * - D4
     - Crossings between C_h and C_I2's opposite plate pull p down.
     - serious
     - One capacitor side a row, rows alternating between summing nodes,
       vss between them.
     - ``cap_ratio`` on the extracted array.
   * - D5
     - C_v2 and C_h bottom-plate switches opening before their top plates
       put a common-mode step into C_I2.
     - minor
     - Bottom plates on ph2w, which ends after the top plates' ph2l.
     - The order was checked in the waveforms at ss_cold and ff_hot.
       Planted, the fault moved v2's common mode by less than 1 mV and the
       summing nodes' by 18 mV a cycle, so ``v2_common_mode`` does not catch
       it; no row holds it yet.

Found while building the model, and later
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The plan takes each OTA's gain from ``ota1_ac`` and ``ota2_ac``.
       Those fixtures are open at DC, so under a mismatch sample the offset
       drives the outputs into a rail, and OTA2 read 28.8 to 34.6 dB in half
       of the samples at tt, which took the model's SNDR to 32 dB.
     - serious
     - The model's gains come from fixtures that return each output to the
       opposite input through 1e12 H (``ota1_offset``, ``ota2_gain``).
     - ``sndr_fast`` and ``sndr_economy`` with eight samples at four
       corners.
   * - E2
     - The plan takes the noise from ``.noise`` of each OTA. Its output
       noise in the integrating phase holds the OTA's input noise on the
       summing node too, which the integrating capacitor does not keep
       (115 against 53.6 uV at tt), so the input-referred noise per cycle
       was overstated by about 6 dB at tt.
     - minor
     - The model takes the noise across C_I1 and C_I2.
     - The noise deck prints both; the SNDR rows.
   * - E3
     - The plan's budget of OTA2 for ph1 (0.1% at the end of ph1) is read
       as 0.17% at ff_hot by the model's settling deck, which holds the
       slowest timing at every corner, against 0.034% in the whole circuit.
     - minor
     - None in the circuit. The model takes the pessimistic figure, which
       costs well under 0.7 dB.
     - ``ota2_ph1_settling`` in the whole circuit, the SNDR rows.
   * - E4
     - The plan shows only the bias cell's start-up. From a dead supply the
       CMFB needs 134 cycles at ss_cold before the codes are right.
     - medium
     - A wait before ``reset_n`` rises, in the README and datasheet.
     - ``power_up``, outside CI.
