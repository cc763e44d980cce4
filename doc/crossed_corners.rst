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

Nothing failed a row. Two things were found and mended:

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
