Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Where a fix is still open, the row stands in ``signoff/pending`` as well.

Bias
----

Core PMOS without headroom
   A ``pfet_01v8`` core needed 1.15 V of Vsg at tt and 1.26 V at ss_cold
   (5 uA, W/L = 8), too much at 1.62 V. Every bias PMOS is now
   ``pfet_01v8_lvt``.

Keeper device without a model at ss
   An ``nfet_01v8`` of W = 0.42 and L = 20 stopped ngspice with "Pclm not
   positive". Two devices of L = 10 in series replace it.

vcmi from a supply divider out of range
   The replica's source and sink currents differed, which added about 33 mV at
   the tap, and the supply ratio took most of the window (0.591 V at ff_hot).
   vcmi now comes from an LVT NMOS diode near its zero-temperature point
   (0.461 to 0.550 V, no supply dependence).

Core dead on the fast ramp
   The uncascoded start-up sensor reported a running core while the cascode
   gates still sat at vdd, and the start node rose with vdd through the
   sensor's drain junction, so the latch powered up in the wrong state. The
   sensor is now cascoded, and MiM capacitors on both latch nodes with an LVT
   inverter PMOS set the power-up state.

Slow start on the 1 ms ramp
   iota1 moved 15 to 21 %/V with the supply because the NMOS mirror's drain
   followed vdd, so it reached 2% of its final value 5 to 47 us late. An NMOS
   cascode on the vcmi replica node, and a start device that pulls vbp low so
   that the cascode can turn on, bring it to 2 to 4 %/V.

Economy current too high at ff_hot
   Switching only the cascodes left 8.64 uA instead of 7.5 uA, and LVT pass
   PMOS leaked 0.3 uA. The gate and the cascode of every switched unit now
   switch together through standard-threshold pass PMOS.

Slow economy settling at ss_cold
   Standard-threshold NMOS pass devices barely conducted at 0.83 V on the
   switched gate line. They are LVT devices now.

Start-up latch leakage
   The latch inverter's LVT PMOS at L = 0.35 leaked 0.74 uA at ff_hot. L = 4
   brings it to 1 nA.

Lost vector in the start-up bench
   Vectors made before the second transient of ``bias_start`` are gone after
   ``reset``, so the design current was undefined. It is computed again after
   the second run.

Bias current 33% low at ss_cold
   The constant-gm reference with a ``res_high_po`` resistor gave 13.5 uA at
   ss_cold against 20 uA at tt, because the mobility rises at cold and the
   high-resistance corner adds to it. The whole-circuit settling ran with a
   third less OTA1 current than its AC bench had assumed. The resistor is
   now n+ diffusion, whose resistance falls at cold: 16.1 uA at ss_cold,
   18.3 uA at ss_hot, 23.0 uA at ff_hot (plain operating-point runs of the
   bias block at each corner).

vcmi follower margin of 41 deg
   The new ``vcmi_ac`` bench opened the follower loop at its high-impedance
   node and read 40.8 to 45.8 deg without the switched load (ph2) and 53 to
   57 deg with it (ph1). 30 kohm and 1 pF damped it too little. 15 kohm and
   2.9 pF give 58.2 to 65.6 deg at the four corners and 58.8 deg or more at
   the crossed ones.

OTAs
----

Input pair without headroom
   ``pfet_01v8`` has |Vth| of about 1.0 V at tt and 1.1 to 1.17 V at ss_cold
   for L >= 0.5 um, so the tail had no room at vcmi = 0.6 V. Both OTAs use an
   LVT pair. LVT mismatch is 10.9 mV.um, so OTA1's pair needs 1200 um^2 for
   sigma(Vos) = 0.44 mV and has about 3.3 pF of input capacitance, not the
   1 pF of the plan. Its feedback factor is 0.48 rather than 0.6.

Output collapse at ss_cold
   With standard PMOS cascodes the cascode bias fell to 0.1 to 0.3 V, the top
   sources went into triode and the outputs fell to 0.18 V. The PMOS cascodes
   and their bias diode are LVT devices.

Mirror ratios 15 to 20% low
   Diode channel-length modulation and narrow branches against wide
   references made the sinks outrun the top sources and half the tail, and the
   CMFB ran to the rail at ss_cold. The top-bias diode is cascoded, the
   reference fingers are 2.5 um wide, the tail has L = 3, and only part of each
   sink is under CMFB control.

First-cut gain of 54 to 58 dB
   The top sources sat near triode and the LVT cascodes had L = 0.5. L = 1
   cascodes and more voltage across the top sources give 64 to 71 dB.

OTA1 settling of 51 ns at ss_hot
   The tail went to 314 uA, the top sources to 158 uA, the CMFB sensing
   capacitors from 0.4 to 0.2 pF, and the bias branches down to 2.5 uA to stay
   within 1.2 mW: 42.5 ns in a scratch fixture.

Pair wider than the model bins
   A single ``pfet`` instance wider than about 1000 um has no model ("could
   not find a valid modelname"). OTA1's pair is one instance of W = 1000,
   nf = 50, and OTA2's wide top sources are split into two instances.

OTA2 missed settling and gain at 0.9 mW
   At its first budget OTA2 settled in 67.6 ns in ph1 and 98.9 ns in ph2 at
   ss_hot, with 55.7 to 63.7 dB of gain. With a feedback factor of 0.1 in ph2 a
   gain of 60 dB leaves about 1% of static error, which moves the stage-2 pole
   and costs about 5 dB of SQNR. Its budget was raised (the total stays within
   the power limits) and native gain boosters were added on the NMOS cascodes:
   43.5 ns in ph2 at ss_hot and at least 66 dB everywhere.

OTA2 boosters in economy mode
   The native booster sets the folding node at its own Vgs, which falls with
   the quartered current, so at ff_hot in economy mode the node sat at 0.1 V,
   the CMFB devices left saturation and the common-mode loop had no gain. The
   AC bench still printed a phase margin of 269.8 deg. The boosters now take
   their current from a resistor reference, the same in both modes, which
   holds the folding nodes at 0.29 to 0.32 V everywhere, and both AC benches
   print the low-frequency loop gains beside the margins.

OTA2 phase-1 settling of 41 to 45 ns
   While the pair slewed, the folding node rose to 1.1 V and the booster pulled
   the cascode gate to 0.04 V, from which it recovered slowly. Clamp followers
   on the booster outputs and a 136 uA output branch give 27 ns at ss_hot and
   31 ns at ss_cold. The first clamp conducted in normal operation at ff_hot
   and cut the gain to 66.8 dB; a lower clamp level restored 72.4 dB.

CMFB control switches leak at 125 C
   The native switches on the CMFB control side leak at 125 C and form a kHz
   high-pass with the sensing capacitors, so the common-mode loop gain at
   10 Hz fell to -0.6 dB (OTA1) and 4.3 dB (OTA2) at ff_hot. They are
   thin-oxide devices now (LVT in OTA1, whose control node sits near 0.9 V,
   where a standard-threshold switch barely conducts at ss_cold).

CMFB reference off by up to 65 mV
   In the switched-capacitor loop the output common mode settles at vcm plus
   the difference between the control voltage it needs and the reference
   vbr. A fixed diode for vbr left it 50 mV high at ff_hot and 60 mV low at
   ss_cold. vbr now comes from a cascoded 1/40 copy of the folding node, and a
   ph2-clocked dummy takes the control switches' charge. The output common
   mode lands within 11 mV of 0.9 V in every start-up run.

OTA1 offset at the limit
   With 80 mismatch samples instead of 20, sigma(Vos) of OTA1 is 0.513 mV
   against the 0.5 mV budget (0.536 mV before the CMFB rework). It is left
   open: meeting it needs a larger input pair, whose capacitance costs
   settling. The whole-circuit offset row is the figure that counts.

OTA2 with the extracted array: phase-2 residual and common mode
   With the drawn array OTA2 left 0.73% of v2 unsettled at the end of ph2 at
   ss_hot and 0.42% at the end of ph1 at ss_cold, and v2's common mode rose
   by 148 mV at ss_cold, taking its upper side to 1.34 V. At ss_cold the
   CMFB control switches (standard threshold, near 0.78 V) barely conducted,
   so the refresh capacitors never shared their charge. They are LVT now,
   and the common-mode loop gain at 10 Hz is still 60 dB at ff_hot. The
   input pair went from 160 to 640 um (4.4 mS instead of 2.85 mS at ss_hot),
   with 11% more tail current in two equal halves, at 3.90 mW in all in fast
   mode. Tried on the way and dropped: 30% more top-source current (ph1 at
   ss_hot 0.37 to 0.34%, ph2 0.73 to 0.85%, 0.15 mW more); a 960 um pair
   (ph1 0.30% against 0.16%, its gate capacitance lowers the ph1 feedback
   factor); doubled refresh capacitors (ph1 0.33 to 0.54% at ss_cold); a
   half-size CMFB control device (its 1/40 replica misses the control
   voltage by -11 to +15 mV); a 990 plus 100 um tail split, whose
   operating point failed to converge at ff_cold_high_supply. The phase-1
   residual is still open (0.32% at ss_cold, 0.36% at ff_hot): OTA2 settles
   to 0.03% of v2, and the rest is a fixed step that the floating second
   summing nodes take just before ph1, which the schematic core does not
   show (0.034% at ff_hot). The reset run's common-mode figure, 110.6 mV
   at ss_cold before, reads 16.7 mV with this OTA2: the first summing nodes
   had stood away from vcmi because v2's common mode reached them through
   the feedback capacitors.
   The rest of the phase-1 residual came from the array (see Layout).

NMOS-input OTA1 under 60 dB at crossed corners (open)
   The OTA1 with the LVT NMOS pair holds 62.0 dB at the locked corners
   (ss_hot, fast mode, extracted), but ``make crossed`` on the schematic
   (``ota1_ac``, commit b457324) read 58.9 dB at fs_hot and 59.9 dB at
   both fast, hot, 1.62 V crossings in fast mode, where the previous PMOS-input
   OTA read 61.5 dB at worst. All three misses are at 125 C with a 1.62 V
   supply. Not attempted; the case stands in ``signoff/pending`` as
   ``crossed_ota1_gain``.

OTA1's crossed gain listed with an ideal reference
   The 59.9 dB listed at ff_hot_low_supply came from ``ota1_ac``, which feeds
   the OTA an ideal 20 uA. The ``bias`` cell gives it 22.9 uA there, and
   fed by the cell the extracted OTA reads 57.2 dB against 60.2 dB with the
   ideal source (commit d5ad77b, fast mode, output common mode servoed to
   vcm in both). Which devices lose the gain at the higher current was not
   read. The pending list, the datasheet and the crossed-corner record now
   give the 57.2 dB with its conditions.

Comparator and clock generator
------------------------------

Comparator memory
   With the NAND SR latch wired straight to the StrongARM outputs the load
   depended on the held decision, and every +-2 mV decision repeated the last
   one. Inverters between the StrongARM and a NOR SR latch bring the memory
   to 0.05 mV.

Comparator offset
   A 16/0.5 input pair gave sigma 2.0 mV, at the limit. A 28/0.5 pair gives
   1.44 mV.

Comparator at low common mode
   At ss_cold with an input common mode of 0.75 V the decision takes 2.7 ns,
   because the pair runs below threshold. The adders reset the inputs to vcm
   (0.9 V), where it takes 1.0 ns, but kickback pulls the common mode down by
   about 0.1 V during the decision. Not changed; the DAC windows start at
   least 2 ns after the strobes.

DAC windows outlasted ph2
   dac1 and dac2 ended on the same tap as ph2 and were still high after ph2
   fell. They now end one tap earlier.

Gaps and phase lengths at the corners
   The table's 1 ns and 2 ns spacing left 1.31 ns between ph1d and ph2 at tt,
   heading under 1.1 ns at ff_hot, and phase 1 was 36.2 ns at ss_hot because
   the RC cells' rising delay grows 1.34 times there. The ph2 delay cell was
   lengthened (ph2 starts 3.2 ns after clk falls at tt) and two cells
   shortened (phase 1 is 37.1 ns at ss_hot).

Whole circuit
-------------

Gain error of -0.54% from the DAC switches
   The first whole-circuit DC step at tt read -0.49731 and +0.49731 FS, a
   gain error of -0.54%. The DAC windows ended 0.5 ns before ph2, so the DAC
   switches opened while C_s1's top plate still sat on the summing node, and
   their channel charge, which depends on the level (PMOS to vrefp, NMOS to
   vrefn), went into C_I1 as a DAC scale error. A stage-1 run with forced codes
   showed the DAC charge 0.605% above the input charge. The windows now end
   0.3 ns (ff_hot) to 1.6 ns (ss_hot) after ph2 and at least 0.97 ns before
   ph1d; the same run gives -0.008%.

OTA1 settling of 50.5 ns at the slow corners
   In the whole circuit the largest v1 step settles to 0.1% in 50.5 ns at
   ss_cold and 49.0 ns at ss_hot, against 45 ns (37.4 ns at tt). The scratch
   fixture of the OTA had given 42.9 ns, because it started at the step; in
   the circuit the time runs from the start of ph2, the DAC-1 window opens
   5.8 ns later at the slow corners, and the linear settling constant there
   is 6.2 ns. This was the first attempt.

   Second attempt. Traces of the largest step at ss_cold showed three parts:
   the wait for DAC 1, a wrong-way kick of about 0.2 V through C_I1 followed
   by slewing, and a linear tail of 5 to 6 ns. The bias current at ss_cold
   was a third low (see the bias entry). The changes, each run as a
   whole-circuit ``ota1_settle`` at ss_cold and ss_hot: the feedback bottom
   plates now move with dac1, so every stage-1 charge arrives in one step;
   DAC 1 opens 1 ns earlier; the OTA1 currents rose by 30% (3.74 mW in fast
   mode at tt); the bias resistor is n+ diffusion. Together they gave 45.0 ns
   at ss_cold and 46.8 ns at ss_hot on the schematic. A 20% shorter input
   pair (L = 1.0) gained 0.2 ns and was not kept, because it costs offset.
   The row stays in ``signoff/pending``; the third attempt is an NMOS input
   pair, whose offset needs about a tenth of the area and so a third of the
   input capacitance.

   Third attempt. On the schematic at ss_hot the largest step spent 4 ns
   waiting for DAC 1, 8 ns kicked and slewing, and 33 ns in a linear tail of
   5.1 ns (``run_ota1c/base_sch_ss_hot``, 45.6 ns in all), and the LVT PMOS
   pair's 3.3 pF held beta at 0.48. OTA1 now has an LVT NMOS pair of
   360/0.8 um whose inputs sit at vcm, so the stage-1 top plates and their
   switches (natives now) moved from vcmi to vcm and the bias block stays
   as it is. We kept vcm rather than a new 1.05 V reference, because the
   LVT pair still leaves the NMOS tail 0.29 V at ss_cold. At the same
   fast-mode current the tail constant is 3.1 ns. The largest step settles
   in 31.0 ns at ss_hot and 21.2 ns at ss_cold on the schematic
   (``run_ota1c/n8_sch_*``), and with the extracted core and the second
   drawing of the array in 36.4, 25.8, 25.7 and 24.2 ns at ss_hot,
   ss_cold, tt and ff_hot (``run_ota1c/m_ext_*``), so the row is closed.

   The PMOS folding side first left 58.6 dB of gain at ss_hot. Wider top
   sources and PMOS cascodes, a CMFB device out of triode and a pair of
   L = 0.8 rather than 0.5 bring it to 62.0 dB on the extracted OTA
   (``run_ota1c/ota1_signoff2``). The extracted OTA found no operating point
   in ``ota1_ac`` at ff_hot in economy mode until the bench started its
   outputs near vcm with a nodeset. With the first drawing of the array the
   whole-circuit offset reads 4.03 mV at worst of six samples (-1.81 to
   4.03, ``run_ota1c/n8_ext_offset``) against 3.64 mV before, and OTA2's
   phase-1 residual rose to 0.70% at ff_hot. With the second drawing that
   residual is 0.071% at worst (ss_cold).

Gain boosting OTA1 slowed its settling
   Native boosters on OTA1's NMOS cascodes, as in OTA2, gave 73.8 to 85 dB
   at every corner and mode, but the booster output was pulled away while
   the pair slewed and recovered in a plateau about 20 ns into ph2, which
   added 1.5 ns to the largest step at ss_cold. The boosters were dropped.
   The gain is 65.3 dB at worst (ss_hot, fast mode) against the 70 dB aimed
   at, with the CMFB control device widened to 54/2 um so that it stays
   saturated in economy mode at ff_hot, where the first cut read 62.5 dB.

Reset row read the switching kick
   ``reset_common_mode`` first took the peak of the summing nodes' common
   mode around the reset, 74.8 mV at ss_cold, which includes the kick at the
   start of every ph2. The bench now judges the settled common mode at the
   clock edges and prints both measures before and around the reset: 68.3 and
   74.8 mV of peak, 38.6 and 40.7 mV settled. The reset itself adds about
   2 mV; the rest is the standing offset of the summing nodes from vcmi.

Output common mode at the rail after the operating point
   The switched-capacitor CMFB has no DC path, so ngspice's operating point
   leaves both OTA output common modes near 1.7 V. They converge in about 15
   cycles, and on the way the first summing nodes fell to -0.2 V, because the
   common-mode step couples through C_I1. Every whole-circuit bench now holds
   ``rst`` for 20 cycles at power-up and starts its record after it.

CPU per cycle
   The first whole-circuit run took 8.2 s of CPU per 100 ns cycle at tt, three
   times the plan's estimate, with 5 to 7 Newton iterations per time point.
   The clock generator alone took 40% of it. A 2 ns step limit instead of
   0.5 ns saves 20% with the same codes up to the point where the chaotic loop
   diverges numerically.

Stage-2 charge arrived before DAC 2
   C_v2 and C_h gave their charge at the start of ph2, DAC 2 about 13 ns
   later, so v2's sides reached 0.30 and 1.58 V with a 0.9 FS input at
   ss_cold. The top plates of C_v2 and C_h now close with the DAC-2 window
   (ph2l), their bottom plates stay on vcm until it ends (ph2w), C_x2 takes
   its DAC-1 level from a second decoder in the same window, and the
   quantiser-2 adders' x capacitors have a bottom node of their own. v2 now
   stays within 0.66 to 1.26 V at ss_cold.

Comparator reset kicked v2 late in ph2
   With the new charge order v2 was still 0.27% short at the end of ph2 at
   tt, because the comparators reset on the clk rise, 7 ns before ph2 ended,
   and kicked vcm by 6 mV through the adders. The strobes now end with the
   DAC windows, after ph2; the residual fell to 0.0067%.

v2's common mode 108 mV above vcm at ss_cold (open)
   The new ``v2_common_mode`` row reads -22 mV at tt, 25 mV at ff_hot and
   108 mV at ss_cold, against 40 mV. It follows the size of v2 in the cycle
   before, which points at OTA2's switched-capacitor CMFB recovering after
   it slews in ph1; the first cut showed the same 9 to 152 mV. The swing
   rows still hold (v2 within 0.62 to 1.26 V). First attempt; the row stands
   in ``signoff/pending``.

Two gates with one name after a merge
   The stage-2 phases and the feedback phases were added to the clock
   generator side by side, both as ``xg10`` to ``xg12``, and ngspice stopped
   with "device already exists". The feedback gates are ``xg12`` to
   ``xg14`` now.

CPU of the DC step
   The one-transient ``dcstep`` took 1987 s of CPU at tt with seven other
   simulations on the machine, 5.7 s a cycle, so the DC benches alone would
   take more than two core-hours at every corner and sample. At reltol =
   1e-3 on the schematic at tt (3e-4: 2365 s, levels -0.499969 and 0.499939
   FS; 1e-3: 1444 s, -0.50018 and 0.50009 FS) the readings moved by 0.17 and
   0.12 mV, and the sine at 1e-3 read 42.9 dB on this round's circuit (the
   first cut read 67.7 dB at 3e-4), so the sine kept 3e-4.

Gain error of -0.81% with the extracted core at reltol 1e-3
   The first sign-off run with the drawn core read a gain error of -0.81% at
   ss_hot and +0.16% at tt. The same step on the schematic at 1e-3 read
   -0.040% at ss_hot, and on the extracted core at 3e-4 -0.003%. The looser
   tolerance looked not good enough for the extracted netlists, so ``dcstep``
   and ``offset`` went back to 3e-4 (the cause was found later, see the
   comparator latches below); ``power`` and ``reset_release`` keep
   1e-3. On the way the array's substrate was found floating in the
   extraction (no tap in the cell); it is tied to vss by a row of substrate
   contacts below the array now, which did not move the gain (-0.98% at
   1e-3 afterwards).

Comparator latches flipped by the simulator at the end of ph2
   The gain row read +0.85% at ff_hot with the extracted core (-0.009 to
   -0.003% at the other corners). Six of the eight sinc3 words of the
   -0.5 FS level read -0.500 FS and two read -0.527 and -0.539, which a
   difference-equation run reproduces with a single cycle in which DAC 1
   gives one level more than the code. Rerun with the same .spiceinit as
   the sign-off (ngbehavior hsa), the deck gave the same codes and showed the
   low comparator of quantiser 1 changing its decision 52 ns after its
   strobe, 1.4 ns before ph2 ended, twice within the level, so the DAC-1
   switches moved too late for OTA1 to follow. Many more latches changed
   state exactly at the end of ph2, where they opened the DAC switches
   together with the top plates. Each change happened in one time step of
   0.9 to 1.7 ns that straddled a clock edge, with the output overshooting
   the supply by 0.15 V. With trtol = 1, or with the time step held to
   0.5 ns, the same cycles keep their decisions, so the integrator jumped to
   the latch's other state and the circuit did not. The DC-step, offset,
   sine and power decks had allowed 2 ns; the DC-step and offset decks now
   hold 0.5 ns, as the settling and reset decks already did, and the power
   deck, whose 400 ns economy cycles would take 800 points each at 0.5 ns,
   keeps 2 ns with trtol = 7, which left one flip in its 48 fast-mode
   cycles. The sine kept 2 ns and trtol = 12 at first, because at
   0.5 ns its record ran for more than 100 minutes of CPU in CI. With device
   bypass (below) it holds 0.5 ns. The ff_hot step
   then reads +0.003% with no latch changing state while its strobe is
   high in 340 cycles (2947 s of CPU against 2258 s), and trtol = 7 instead
   cost 36% on a 13-cycle run. The -0.98% at ss_hot at reltol 1e-3 was the
   same fault: with the 0.5 ns step that run reads -0.034%, so ``dcstep``
   and ``offset`` now run at 1e-3.

Where the latch flips come from
   A listing of the ff_hot record around one flip shows it. One step of
   0.89 ns, from 1105.9 to 1106.8 ns, held the whole fall of ph2. In that
   step the StrongARM of quantiser 1, whose strobe stayed high and whose
   inputs moved by 7 mV, went from its held outputs (0 and 1.98 V) to 0.96
   and 0.70 V, so both inverters drove the SR latch's inputs high, and in the
   next step the latch settled the other way. Nothing in the circuit drives
   those nodes then. With so long a step the node capacitances hold the pair
   far less than its transistors do, and the Newton iterations across the
   many edges of ph2 carried it into the other state. The edge comes from the
   clock generator's own delays, not from a source breakpoint, so only a
   limit on the whole record keeps the step short there.

   Short runs at ff_hot (41 cycles, old netlists, 2 ns steps) show how
   erratic it is: no flip at trtol 12, 13 at trtol 7, 7 with Gear
   integration and 24 with trapezoidal damping (xmu 0.4). The sine record
   at tt with 2 ns steps had 14 flips at reltol 3e-4 (65.3 dB) and 25 at
   1e-3 (32.9 dB), which is also what read 42.9 dB in "CPU of the DC step"
   above. At 0.5 ns no record had a flip, the sine's included (64.5 dB at
   3e-4, 58.4 dB at 1e-3, so it keeps 3e-4). The sine deck now holds
   0.5 ns too. These runs used the core of commit 196bc21 with the
   sign-off's start-up file, seven other simulations sharing the machine.

The flip counter missed flips
   ``run_prof/late.py`` counted a code change only while its strobe was
   still above 0.99 V. With 2 ns steps the step that flips a latch often
   holds the strobe's fall as well, so the code crosses after the strobe is
   low: on a 31-cycle DC step at tt with 2 ns steps it found none of three
   flips. A counter that takes every code change outside the 5 ns after a
   strobe rises found the three. The statements above that 0.5 ns records
   had no flip rest on the old counter. With the new one, the same 31-cycle
   record at 0.5 ns and the full DC steps at ff_hot and ss_hot at 0.5 ns
   with the second strobe variant below had none; the full sign-off records
   at 0.5 ns were not recounted.

Strobes ended early, to allow 2 ns steps
   2 ns steps would cut the DC step's CPU by 37 to 45% (74.5 against 127 s
   on 31 cycles at tt, 984 against 1559 s on the whole record at ff_hot).
   Two clock-generator changes were tried so that no StrongARM sits
   regenerated under the edges at the end of ph2. Ending both strobes when
   clk rises, 7 ns before ph2 ends, still gave a flip at ff_hot in 31
   cycles, in the middle of the DAC-2 window with the strobe high, where the
   held StrongARM outputs rang by 50 mV from step to step and then jumped.
   Ending each strobe when its DAC window opens gave no flip in 31 cycles,
   but over whole records at 2 ns one event at ff_hot and two at ss_hot
   (the NOR SR latches themselves flipped in the step that held the end of
   ph2, with the StrongARMs precharged; the ss_hot gain read -3.1%) and one
   in the tt sine. At 0.5 ns that variant read +0.20% gain at ff_hot
   against +0.003%, because dac2 rises only 2.2 to 2.7 ns after stb2 there
   and the strobe's end cut slow quantiser-2 decisions short. Both were
   reverted, and every whole-circuit deck keeps 0.5 ns. Untried: latches
   isolated from the decoders' kick at the end of ph2, and bench-only
   breakpoints that force short steps around the end of ph2.

No wait given after power-up
   The documents gave 15 to 20 cycles for the common modes to recover, read
   from ngspice's operating point, and every whole-circuit bench starts from
   a set operating point, so none started from a dead supply and no wait
   before ``reset_n`` was given. From a dead supply at ss_cold (``power_up``,
   commit ebda6e4) the switched-capacitor CMFB brings v2's common mode within
   50 mV of its final value only at cycle 134 in fast mode, and sinc3 words
   miss the input by over 1% FS until cycle 132, while ``over_range`` flags
   only the words near a reset. The README, the datasheet and the design
   note now ask for 134 cycles of ``clk`` with ``reset_n`` low.

Device bypass
   By default ngspice evaluates every transistor at every Newton iteration.
   With ``option bypass=1`` a transistor whose terminal voltages moved less
   than the tolerances keeps its last evaluation. A 20-cycle run at tt took
   62.2 s instead of 94.5 s, and the 0.5 ns sine 4095 s instead of 6308 s
   in the last CI run. The DC-step at ff_hot and ss_hot took 1411 and 1486 s
   (2527 s at most before), with the levels moved by 0.024% of full scale
   at most (ss_hot upper level 0.499695 to 0.499939 FS) and no flip. It is
   on in the DC-step, offset, power, reset and sine decks. It stays off in
   the settling deck: at ss_hot it took OTA2's phase-2 residual from 0.044%
   to 0.239%, because a slow settling tail is exactly what bypass freezes.

Measurement code
----------------

nan read as a zero code
   The code reader took any string that Tcl reads as a double, so a ``nan``
   level gave a 0 bit and passed silently. It now accepts finite numbers only
   (test ``codes-4``).
``ota1_ac`` found another operating point at fs_hot
   At the crossed corner fs_hot in economy mode, with signoff's
   ``ngbehavior=hsa``, the second AC run of ``ota1_ac`` read a loop gain of
   34 dB and a margin of -1048 deg, while a plain rerun read 61.9 dB and
   82 deg. The operating point of the current-injection run had found
   another solution. On the extracted OTA the operating point failed
   outright at tt in economy mode with the default solver. With KLU for the
   operating point both runs agree at every corner (61.9 dB and 82 deg at
   fs_hot). A nodeset of the outputs also mended fs_hot, but on the
   extracted OTA with KLU it made the operating point fail, so it was
   dropped.

Model
-----

Model parameters not read in Icarus
   The first DC step of the model with measured parameters read +0.264 FS
   for an input of -0.5 FS. The parameter task compared a string variable in
   a ``case`` statement, which this Icarus runs with "%cmp/u operand width
   mismatch" errors, so no parameter was set as written. Names are now read
   into a plain vector and compared with ``==``, and an unknown name stops the
   run. The ideal and the measured model then read -0.49997 and -0.49857 FS.
ngspice errors never failed a block run
   The log scan looked for ``Error\b``, and in a Tcl regular expression
   ``\b`` is a backspace, so no ngspice error line ever matched. It is now
   ``\y``. With it, a failed measure in ``ota2_ac`` (the booster's unity
   crossing under a mismatch sample) stopped the model run, which is how the
   next entry came out.
OTA gains of 29 to 62 dB under mismatch
   The model first took each OTA's gain from ``ota1_ac`` and ``ota2_ac``.
   Their fixtures are open at DC, so a mismatch sample's offset drives the
   outputs into a rail: at tt OTA2 read 28.8 to 34.6 dB and OTA1 48.0 to
   62.7 dB in four of eight samples, against 80.1 and 72.1 dB nominal, and
   the SNDR fell to 32 dB. The model's gains now come from fixtures whose
   outputs return to the opposite inputs through 1e12 H (a short at DC,
   open at 10 Hz), ``ota1_offset`` and ``ota2_gain``. The sign-off rows of
   ``ota1_ac`` and ``ota2_ac`` run without mismatch and are not affected.
A false operating point of the first gain fixture
   The first DC-fed fixture held OTA1's summing nodes with a behavioural
   source that followed the outputs. At ss_cold, sample 6, economy mode, the
   operating point put both outputs at 0.13 V, the CMFB control node at
   -4.8 V and vbr at -0.92 V, and the gain read 36.5 dB. The servo had
   driven the control node below ground, which turned on a CMFB switch and
   pulled vbr down. A clamp on the servo, a nodeset of the bias nodes, other
   stepping options and a second instance did not help. The inductor-fed
   offset fixture found the right solution at all 32 runs, so OTA1's gain is
   now taken there (71.4 dB for that sample).
An invalid code before the model's first decision
   Until the first fall of ``clk`` the model's outputs stood at a pattern
   with y2_0 low and y2_1 high, which no thermometer code has. Nothing read
   it, because the testbenches and the logic take codes only after a fall,
   but a bench that did would have decoded y2 = -1 from a broken code. The
   outputs now start at the mid codes (y1 = 0, y2 = 0), and the model sets
   each comparison once for both its output bit and its DAC level.
Stale layouts in the working tree
   In the first model runs at the four corners OTA1's settling deck failed
   its operating-point check at every ss_cold run and read a residual of
   0.7% at ss_cold and 4.4e-4 at ff_hot. The GDS in ``build/layout`` was an
   older drawing than the scripts. Rebuilt, the same decks read 9.2e-6 and
   -2.2e-6. ``make spectrum`` and ``make records`` now depend on
   ``make layout``, and CI always draws from the scripts.
Output noise overstated the noise that the integrator keeps
   The noise estimate first took each OTA's differential output noise in
   its integrating phase, 115 uV rms at tt in fast mode for OTA1. The OTA's
   own input noise sits on the summing node as well, so the output shows it
   but the integrating capacitor does not keep it: across C_I1 the noise is
   53.6 uV. The model takes the noise across C_I1 and C_I2.
Native switches with negative noise
   The kit gives a conducting ``nfet_03v3_nvt`` channel noise of -0.08 of
   4kT gds at tt, as the tool notes report for the 5 V device, so the
   switches on the summing nodes took noise away. Each conducting native in
   the noise deck gets 4kT gds of its operating point added in parallel by a
   resistor set to 1/gds, whose noise current is copied across the switch.
   The switches then give 12.4% of OTA1's kept noise.
OTA2's phase-1 residual in the block deck
   The model's settling deck reads OTA2's phase-1 residual as 0.17% at
   ff_hot (0.14 to 0.18% with mismatch), against the 0.1% that every
   capacitor sampling v2 needs and against 0.034% in the whole circuit at
   the same corner. The deck holds the ss_cold delays and the shortest ph1
   at every corner and feeds OTA2 from a 20 uA bench reference, so it is
   pessimistic at the fast corner. The model takes it as measured, which by
   the plan's sensitivity table costs well under 0.7 dB.

Logic
-----

Unknown outputs counted where there were none
   The reset test read 12394 unknown bits with every output known, because
   in this Icarus ``$isunknown`` of a concatenation returns 1. The bench now
   reduces the outputs by XOR and compares the result with ``1'bx``.
An in-range word loaded during a reset was not flagged
   A sweep of single overload pulses over the decimation phase found a word
   that was loaded on the edge where ``modulator_reset`` was already high,
   which the RTL did not flag, because its counter saw the pulse only from
   the next edge. ``modulator_reset`` itself now counts as a disturbance.

Layout
------

Capacitor ratios off by up to 0.25% in the first drawing
   A metal5 top-plate strap over a unit's bottom contact couples about
   0.24 fF, and neighbouring rows coupled too: fb/s1 read 0.22%, dac2/i2
   0.25% and the trio -0.036%. Each row now holds only units whose top plates
   join one summing node in ph2, rows alternate between the nodes, vss lines
   run between rows, and every capacitor has exactly half its units under a
   partner strap that transfers with it. The trio now reads within 0.004% of
   the schematic.

MiM contact and via4
   Magic refused via4 stacked on the MiM contact (5004 errors). Each
   top-plate via4 sits on a metal4 pad beside the patch, which took the
   column pitch to 11 um (U1) and 6.1 um (U2).

Wide metal4 and metal5 ends
   The vss mesh counts as wide metal4 and needs 0.4 um spacing, and the vss
   metal5 ends were short around their vias. 0.5 um spacing from the mesh
   and longer metal5 ends fixed both. Dummies inside partial rows are kept
   0.5 um clear of the column shields (met4.5a).

Unit sizes off the grid
   6.921 and 2.086 um are not on the 5 nm grid, so the units are drawn at
   6.92 and 2.09 um, and the schematic says so.

OTA1 guard rings and vias
   Units that shared a guard ring overlapped their side contacts (licon.2,
   157 errors): the rings are drawn without side contacts and tied through
   their top and bottom contacts. Via1 drawn 0.26 um square lacked its end
   enclosure (via.5a, m2.5): it is 0.26 x 0.32 um now. Lone gate pads of the
   switches were under minimum area (m1.6): a metal1 bar joins them. Abutted
   native switches broke hvntm.2: they are 2 um apart. A dummy's gate via2
   sat 0.1 um from a stripe's via2 (m2.2): moved to 0.55 um.

Odd finger count of the top sources
   35 fingers cannot be split into equal common-centroid units, so the
   schematic took an even count.

One device per finger in the extracted OTA
   Magic extracts one transistor per finger and the extracted netlist is
   simulated as it is, so the first drawing of OTA1 had 527 MOSFETs against
   43 in the schematic, and one ``ota1_ac`` run took 82 s instead of 1.6 s.
   The schematic's finger counts went down (the input pair to ten 100 um
   fingers a side), because the model bins go by total width up to 1 mm.

Stage-2 plates coupled unevenly to the floating summing nodes
   With the extracted array v2 at the end of ph1 missed the value it held by
   0.32% at ss_cold and 0.36% at ff_hot, against 0.034% on the schematic
   core. Traces of the stage-2 nodes split the error in two. A kick of about
   +1.1 mV at ff_hot and -0.85 mV at ss_cold reached v2 when ph2w fell, 1 ns
   before the held value is read, and went back out in ph1, and the rest
   followed v1 at 1.4 mV per volt. From the end of ph2 to the end of ph1 s2p
   and s2n float while the other stage-2 plates step, so any coupling that
   is not the same for both nodes ends up in v2. The extracted netlist held
   three such couplings. The C_I2 top bus of s2n ran beside the C_h top bus
   (27.5 fF from hn_t, none from hp_t), the C_I2 bottom bus of v2p ran beside
   the C_h bottom bus (27 fF from hn_b, 7 fF on v2n), and the rows next to
   C_I2 coupled their top plates by about 5.5 fF and their bottom plates by
   0.17 to 0.27 fF to one summing node only. Because the rows alternate
   between the nodes, a C_v2 row beside C_I2 always couples its n bottom
   plate to s2n and its p bottom plate to s2p, so v1 reaches v2 when those
   plates take v1 in ph1 (0.5 to 0.8 fF over 473 fF, 1.2 to 1.7 mV per
   volt).

   Shielding the top buses and placing C_v2 on both sides of every C_I2 slot
   took ss_cold to 0.18% and ff_hot to 0.48%, and shielding the bottom buses
   as well to 0.089% and 0.17%, where the v1 term was left. Turning the C_v2
   slot below C_I2 so that its n row borders both C_I2 rows removed it
   (0.048% at ff_hot), but broke the alternation, and dac2_i2_match read
   -0.36% with 8 samples at tt. The drawing now has vss shield lines on both
   sides of the C_I2 top and bottom buses and a dummy row without a strap
   above and below every pair of C_I2 rows and at both ends of the block
   (29.6 um more height). The end dummy rows carried C_I2 straps before; with
   them, the first and last C_v2 rows coupled v1 into the summing nodes as
   well. In ``ota1_settle`` runs of this drawing the residual reads 0.079% at
   ss_cold, 0.078% at ss_hot, 0.034% at ff_hot and 0.039% at tt, and
   ``capratio`` with 8 samples at tt gives dac2_i2_match -0.17% and
   cap_ratio -0.072%. What is left at ss_cold is OTA2's own tail in ph1
   (about 0.06% of v2 still to come) and a constant kick of 0.25 mV. The
   phase-2 residual at ss_hot reads 0.073% (0.044% before). The shield also removed 4.3 fF between the v1n and
   v2n bottom buses. OTA1's settle_ns at ss_hot now reads 52.3 ns instead of
   51.3 ns because the record holds a -484 mV step where the largest was
   -349 mV before. Steps of the same size settle as before (about 51 ns for
   -350 to +310 mV, and 50.0 against 50.1 ns for -483 and -477 mV at
   ss_cold).
