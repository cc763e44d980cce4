Crossed corners
===============

The locked corners are tt, ss_hot (1.62 V, 125 C, slow passives), ss_cold
(1.62 V, -40 C, slow passives) and ff_hot (1.98 V, 125 C, fast passives).
The specification's ranges also allow their crossings, so each block's
shortest bench was run once, outside CI, at seven more corners with
``make crossed`` (configuration ``crossed/crossed.toml``, schematic
netlists, no mismatch). The limits are those of the rows the benches carry
in the sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low R, low C
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 125 C
     - low R, low C
   * - ff_hot_low_supply_rc_high
     - ff
     - 1.62 V
     - 125 C
     - high R, high C
   * - ff_cold_high_supply
     - ff
     - 1.98 V
     - -40 C
     - low R, low C
   * - ss_hot_high_supply_rc_low
     - ss
     - 1.98 V
     - 125 C
     - low R, low C
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - high R, high C
   * - fs_hot
     - fs
     - 1.62 V
     - 125 C
     - high R, high C

Results
-------

Every figure below is the worst over the seven corners (and both modes
where the row has them), from ``signoff sim crossed/crossed.toml BENCH``
run on the circuits of commit e260234 (the fs_hot rerun of ``ota1_ac`` on
those of 10cba8b), before the OTA1 layout was merged.

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Row
     - Worst figure
     - Where
     - Limit
   * - ota1, ``ota1_ac``
     - ota1_gain
     - 61.5 dB
     - fs_hot, fast mode
     - 60 dB
   * - ota1, ``ota1_ac``
     - ota1_stability
     - 79.9 deg
     - ff_hot_low_supply, economy
     - 60 deg
   * - ota1, ``ota1_ac``
     - ota1_cm_stability
     - 82.3 deg
     - ff_cold_high_supply, economy
     - 45 deg
   * - ota2, ``ota2_ac``
     - ota2_stability
     - 85.7 deg
     - sf_cold, fast mode
     - 60 deg
   * - ota2, ``ota2_ac``
     - ota2_cm_stability
     - 74.3 deg
     - sf_cold, fast mode
     - 45 deg
   * - ota2, ``ota2_ac``
     - ota2_booster_stability
     - 63.8 deg
     - ff_cold_high_supply, economy
     - 45 deg
   * - bias, ``vcmi_ac``
     - vcmi_stability
     - 58.8 deg
     - sf_cold
     - 45 deg
   * - bias, ``bias_start``
     - bias_startup
     - 0 us (current within 2% before the supply reaches 90%)
     - every corner, both modes, both ramps
     - 10 us
   * - switches, ``switch_ron``
     - switch_ron
     - 281 ohm
     - fs_hot
     - 1000 ohm
   * - caparray, ``capratio``
     - cap_ratio
     - 0.0138%
     - every corner
     - 0.5%

The whole-circuit settling run (``ota1_settle``, the shortest bench that
exercises the comparators, the clock generator, both stages and both OTAs)
ran on the circuits of commit 4190d75, with the schematic core:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 settling
     - OTA2 ph1 residual
     - OTA2 ph2 residual
     - v2 high, low
     - v2 common mode
   * - ss_cold_rc_low
     - 26.7 ns
     - 0.053%
     - 0.004%
     - 1.367, 0.621 V
     - 175 mV
   * - ff_hot_low_supply
     - 35.2 ns
     - 0.555%
     - 0.025%
     - 1.235, 0.606 V
     - 63 mV
   * - ff_hot_low_supply_rc_high
     - 47.9 ns
     - 0.345%
     - 0.058%
     - 1.249, 0.594 V
     - 52 mV
   * - ff_cold_high_supply
     - 24.5 ns
     - 0.011%
     - 0.002%
     - 1.246, 0.559 V
     - 28 mV
   * - ss_hot_high_supply_rc_low
     - 30.4 ns
     - 0.073%
     - 0.010%
     - 1.198, 0.579 V
     - -35 mV
   * - sf_cold
     - 40.8 ns
     - 0.031%
     - 0.003%
     - 1.237, 0.581 V
     - 23 mV
   * - fs_hot
     - 48.7 ns
     - 0.169%
     - 0.056%
     - 1.182, 0.613 V
     - -20 mV

Against the rows of the sign-off (45 ns, 0.1%, 0.1%, 0.45 to 1.30 V,
40 mV) the crossings fail where the locked corners already fail, and in
two places more. OTA1 misses 45 ns at fs_hot and at ff_hot with slow
passives, as it does at ss_cold and ss_hot; those rows stand in
``signoff/pending``. OTA2 misses its phase-1 residual at ff_hot with a
1.62 V supply (0.555%), where the locked ff_hot corner has 1.98 V, and v2's
upper side reaches 1.37 V and its common mode 175 mV at ss_cold with fast
passives: both belong to the open OTA2 rows (its CMFB recovery and its
phase-1 load), and the low-supply fast corner is one more case for them.

The two OTA2 cases were run again on commit bac37e1, after OTA2 got LVT
switches on its CMFB control side, a 640 um input pair and 11% more tail
current (same configuration, schematic core):

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 settling
     - OTA2 ph1 residual
     - OTA2 ph2 residual
     - v2 high, low
     - v2 common mode
   * - ss_cold_rc_low
     - 27.7 ns
     - 0.077%
     - 0.002%
     - 1.203, 0.576 V
     - -25 mV
   * - ff_hot_low_supply
     - 35.1 ns
     - 0.558%
     - 0.025%
     - 1.232, 0.606 V
     - 75 mV

The common mode and swing at ss_cold with fast passives are mended. At
ff_hot with a 1.62 V supply the phase-1 residual is unchanged and v2's
common mode is now 75 mV above vcm (63 mV before), against 40 mV. Both
stand in ``signoff/pending`` under ``crossed_ota2``; on the schematic core
the locked ff_hot corner reads 0.034%, so this residual comes from the low
supply, not from the array.

Among the block benches nothing failed a row. Two things were found and
mended or noted:

- At fs_hot in economy mode the second AC run of ``ota1_ac`` found another
  operating point and read a margin of -1048 deg. With KLU for its
  operating point the bench reads 82.3 deg there (listed in the design
  failures).
- The lowest OTA1 gain of all is at fs_hot in fast mode, 61.5 dB, below the
  65.3 dB of the locked corners: a fast PMOS pair and slow NMOS folding
  devices at 125 C leave the folding node low. It meets the specification's
  60 dB, and it is the corner to watch when the gain is raised towards
  70 dB.

The bias current of OTA1 spans 14.7 uA (sf_cold) to 24.0 uA
(ss_hot_high_supply_rc_low) over these corners, against 20 uA at tt.

NMOS-input OTA1 and the second array drawing
--------------------------------------------

After OTA1 got its LVT NMOS input pair, the benches it touches were run
again at the seven crossings on commit b457324 (``make crossed`` for
``ota1_ac``, ``vcmi_ac``, ``switch_ron``, ``bias_start`` and
``ota1_settle``, schematic netlists, no mismatch). The bias, the mid-rail
switches and the ``vcmi`` buffer still meet their rows (``vcmi_stability``
58.8 deg at sf_cold, ``switch_ron`` 281 ohm at fs_hot, ``bias_startup``
0 us everywhere). OTA1's margins hold (70.7 deg differential at
ss_cold_rc_low in economy mode, 89.5 deg common mode), but its gain in fast
mode is under 60 dB at three crossings. ``ota1_ac`` feeds the OTA an ideal
20 uA reference and servoes its output common mode to vcm; so run, on the
schematic, it read 58.9 dB at fs_hot and 59.9 dB at ff_hot_low_supply_rc_high.
At ff_hot_low_supply the figure is 57.2 dB, from the extracted OTA fed by the
``bias`` cell, which gives it 22.9 uA there: a copy of ``ota1_ac`` whose three
ideal references were replaced by a ``bias`` cell each (second output into
the diode load of ``bias_start``, ``vcmi`` into 20 pF), fast mode, output
common mode still servoed to vcm, run with ``signoff sim`` on the circuits
of commit d5ad77b. The unchanged deck on the same extracted OTA read
60.2 dB there. The switched-capacitor CMFB's own equilibrium, which
leaves the output common mode above vcm, was not run. The locked corners
read 62.0 dB at worst (ss_hot, extracted, ideal reference). This is listed
as ``crossed_ota1_gain``.

The settling run:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 settling
     - OTA2 ph1 residual
     - OTA2 ph2 residual
     - v2 high, low
     - v2 common mode
   * - ss_cold_rc_low
     - 17.7 ns
     - 0.081%
     - 0.001%
     - 1.200, 0.590 V
     - -25 mV
   * - ff_hot_low_supply
     - 21.8 ns
     - 0.546%
     - 0.053%
     - 1.229, 0.594 V
     - 74 mV
   * - ff_hot_low_supply_rc_high
     - 31.4 ns
     - 0.356%
     - 0.022%
     - 1.246, 0.609 V
     - 60 mV
   * - ff_cold_high_supply
     - 16.1 ns
     - 0.144%
     - 0.002%
     - 1.208, 0.604 V
     - 31 mV
   * - ss_hot_high_supply_rc_low
     - 21.3 ns
     - 0.431%
     - 0.007%
     - 1.213, 0.572 V
     - -30 mV
   * - sf_cold
     - 25.7 ns
     - 0.094%
     - 0.002%
     - 1.253, 0.575 V
     - 32 mV
   * - fs_hot
     - 29.0 ns
     - 0.204%
     - 0.003%
     - 1.208, 0.595 V
     - 22 mV

OTA1 now settles within 45 ns at every crossing (31.4 ns at worst, where
the PMOS-input OTA1 took 48.7 ns at fs_hot). OTA2's phase-1 residual
misses 0.1% at five crossings, two more than on commit 4190d75
(ss_hot_high_supply_rc_low went from 0.073 to 0.431% and
ff_cold_high_supply from 0.011 to 0.144%), and v2's common mode misses
40 mV at both fast, hot, 1.62 V crossings. The cause of the new misses is
not shown yet; all of them stand under ``crossed_ota2``.
