Crossing runs
=============

The specification's four corners pair the supply, temperature and passive corners in one way each. The runs below cover the crossings that the ranges allow and the corners miss, and two split corners in which the resistor and the MIM move apart. All figures are from the schematic.

1. Crossings
------------

The crossings are defined in signoff/crossings.toml as follows.

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - res, cap
   * - ff_hot
     - ff
     - 1.62 V
     - 105 C
     - high, high
   * - ss_hot_rlow
     - ss
     - 1.62 V
     - 105 C
     - low, low
   * - ss_cold_rhigh
     - ss
     - 1.62 V
     - -40 C
     - high, high
   * - ff_cold_rlow
     - ff
     - 1.98 V
     - -40 C
     - low, low
   * - ss_hot_split
     - ss
     - 1.62 V
     - 105 C
     - high, low
   * - ff_cold_split
     - ff
     - 1.98 V
     - -40 C
     - low, high

2. Gain, headroom and loopback
------------------------------

Conversion gain, M3's least drain-source voltage, the LO swing and the loopback coupling are rows of signoff/crossings.toml and run in CI. The table gives them from ``signoff run signoff/crossings.toml`` on 2026-12-24, which passed. The loopback at tt is -24.01 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - M3 Vds (V)
     - LO swing (V)
     - Loopback (dB)
   * - ff_hot
     - 16.62
     - 0.43
     - 0.96
     - -22.85
   * - ss_hot_rlow
     - 16.18
     - 0.42
     - 0.90
     - -25.54
   * - ss_cold_rhigh
     - 18.63
     - 0.50
     - 0.93
     - -22.49
   * - ff_cold_rlow
     - 18.67
     - 0.83
     - 0.94
     - -25.92
   * - ss_hot_split
     - 18.35
     - 0.41
     - 0.90
     - -25.52
   * - ff_cold_split
     - 18.12
     - 0.83
     - 0.95
     - -22.73

The lowest gain over the four corners and the six crossings is 16.18 dB (ss_hot_rlow) and the highest 20.49 dB (ff_cold), a spread of 4.31 dB. The loopback stays within 1.53 dB above and 1.91 dB below tt.

3. Block benches
----------------

Each block's shortest bench was run once at the six crossings by ``make crossings`` on 2026-12-24, outside CI. No block stopped working and no row was missed.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 (dB)
     - mu
     - Mirror error (%)
     - Monitor shift (%)
     - Injector NF added (dB)
     - LNA gain to M3 gate (dB)
   * - ff_hot
     - -19.4
     - 1.035
     - 6.8
     - 0.48
     - 0.14
     - 13.4
   * - ss_hot_rlow
     - -26.8
     - 1.036
     - 3.7
     - 0.50
     - 0.07
     - 14.1
   * - ss_cold_rhigh
     - -21.7
     - 1.035
     - 5.0
     - 0.88
     - 0.08
     - 13.6
   * - ff_cold_rlow
     - -22.9
     - 1.036
     - 5.3
     - 0.69
     - 0.04
     - 14.7
   * - ss_hot_split
     - -26.2
     - 1.036
     - 4.5
     - 0.55
     - 0.07
     - 14.1
   * - ff_cold_split
     - -24.0
     - 1.035
     - 5.3
     - 0.69
     - 0.07
     - 14.5

lo_step at the same crossings gives an LO swing of 0.90 to 0.96 V, a least tail voltage of 0.42 V (ss_hot_split) and an IF shift from the 1 mV LO step of 0.05 mV or less.

4. Not run yet
--------------

The runs with a temperature-independent reference current, kept as an application note, have not been made.
