Crossing runs
=============

The specification's four corners pair the supply, temperature and passive corners in one way each. The runs below cover the crossings that the ranges allow and the corners miss, two split corners in which the resistor and the MIM move apart, and the full sweep of process, supply, temperature, res and cap. All figures are from the schematic. Sections 1 to 3 were run on the first circuit, before the changes of section 6, and are kept as its record.

1. Crossings
------------

The first circuit was run at the following crossings, which signoff/crossings.toml held until the sweep's worst corners replaced them (section 7).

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

Conversion gain, M3's least drain-source voltage, the LO swing and the loopback coupling are rows of signoff/crossings.toml and run in CI. The table gives them for the first circuit from ``signoff run signoff/crossings.toml`` on 2026-12-24, which passed with the corner set of that day. The loopback at tt is -24.01 dB.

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

Each block's shortest bench was run once on the first circuit at the six crossings by ``make crossings`` on 2026-12-24, outside CI. No block stopped working and no row was missed. The same benches on the mended circuit are in section 6.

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

4. Corner sweep
---------------

``make corners`` runs conv_gain and loopback once at every combination of process (ss, ff, sf, fs), supply (1.62 V, 1.98 V), temperature (-40 C, 105 C), res (low, high) and cap (low, high), 64 corners, and at tt. meas/corners.py writes a configuration with the header and the two benches of signoff/crossings.toml and all 65 corners into build/corners/, runs ``signoff sim`` on it four runs at a time, and writes the table to build/corners/corners.csv. A corner is named by its parts, so ff_v162_t105_rlow_chigh is ff devices at 1.62 V and 105 C with res low and cap high. A run that fails or prints no figure is listed as a failure of the sweep, and the loopback is read against the same sweep's tt value.

5. First circuit over the sweep
-------------------------------

The first circuit was swept by the same script on the schematic on 2026-12-24, before any change of section 6. All 130 runs completed. The table gives each row's worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Corner
   * - Least gain
     - 14.53 dB
     - ff_v162_t105_rlow_chigh
   * - Greatest gain
     - 21.05 dB
     - ff_v198_tm40_rhigh_clow
   * - Gain spread
     - 6.52 dB
     -
   * - Loopback fall from tt (-24.01 dB)
     - 2.13 dB
     - ff_v162_t105_rlow_clow
   * - Loopback rise from tt
     - 1.59 dB
     - ss_v198_t105_rhigh_chigh
   * - Least M3 drain-source voltage
     - 0.398 V
     - fs_v162_t105_rhigh_clow
   * - Least LO swing
     - 0.863 V
     - sf_v162_tm40_rlow_clow

Five corners were below the specification's 16 dB and twelve below 16.5 dB, all with res low and at 1.62 V or 105 C. Five corners left the 2 dB loopback window, all with ff devices and cap low. The causes are in the design notes on the gain at fast, hot, low supply, on the tank at the MIM corners and on the loopback window.

6. Mended circuit over the sweep
--------------------------------

The circuit was changed in the parts outside the drawn core, as the following table lists.

.. list-table::
   :header-rows: 1

   * - Part
     - First circuit
     - Now
     - Reason
   * - Ld
     - 0.7 nH
     - 0.685 nH
     - cap corners within 0.1 dB at the lowest corners
   * - Ls
     - 0.683 nH
     - 0.55 nH
     - about 1 dB more gain at every corner
   * - LNA replica source resistor
     - 33.7 ohm
     - 27.2 ohm
     - 25.7 times the loss of the new Ls
   * - LO buffer second stage
     - 30 copies, 850 ohm loads
     - 38 copies, 680 ohm loads
     - faster switching at 105 C, with the same I R drop

``make corners`` on 2026-12-24, on the schematic, gave the table below. All 130 runs completed.

.. csv-table::
   :header: "Corner", "Gain (dB)", "M3 Vds (V)", "LO swing (V)", "Loopback (dB)", "From tt (dB)"
   :widths: 34, 12, 12, 12, 14, 12

   tt, 20.91, 0.597, 1.081, -24.37, 0.00
   ss_v162_tm40_rlow_clow, 17.22, 0.517, 0.906, -26.06, -1.69
   ss_v162_tm40_rlow_chigh, 17.56, 0.519, 0.913, -22.81, 1.56
   ss_v162_tm40_rhigh_clow, 19.75, 0.500, 0.972, -26.11, -1.74
   ss_v162_tm40_rhigh_chigh, 20.07, 0.501, 0.979, -22.79, 1.58
   ss_v162_t105_rlow_clow, 16.95, 0.435, 0.932, -25.96, -1.59
   ss_v162_t105_rlow_chigh, 17.38, 0.434, 0.941, -22.81, 1.56
   ss_v162_t105_rhigh_clow, 19.27, 0.419, 0.947, -25.95, -1.58
   ss_v162_t105_rhigh_chigh, 19.67, 0.420, 0.956, -22.80, 1.57
   ss_v198_tm40_rlow_clow, 17.76, 0.811, 1.000, -26.01, -1.64
   ss_v198_tm40_rlow_chigh, 18.19, 0.812, 1.008, -22.77, 1.60
   ss_v198_tm40_rhigh_clow, 20.25, 0.775, 1.033, -26.03, -1.66
   ss_v198_tm40_rhigh_chigh, 20.65, 0.777, 1.040, -22.75, 1.62
   ss_v198_t105_rlow_clow, 17.89, 0.671, 1.152, -25.90, -1.53
   ss_v198_t105_rlow_chigh, 18.38, 0.671, 1.163, -22.76, 1.61
   ss_v198_t105_rhigh_clow, 20.40, 0.671, 1.236, -25.90, -1.53
   ss_v198_t105_rhigh_chigh, 20.88, 0.671, 1.247, -22.75, 1.62
   ff_v162_tm40_rlow_clow, 18.13, 0.540, 0.900, -26.41, -2.04
   ff_v162_tm40_rlow_chigh, 18.33, 0.541, 0.907, -23.04, 1.33
   ff_v162_tm40_rhigh_clow, 20.61, 0.517, 0.953, -26.44, -2.07
   ff_v162_tm40_rhigh_chigh, 20.79, 0.517, 0.960, -23.03, 1.34
   ff_v162_t105_rlow_clow, 16.20, 0.445, 0.993, -26.53, -2.16
   ff_v162_t105_rlow_chigh, 16.10, 0.445, 1.003, -23.13, 1.24
   ff_v162_t105_rhigh_clow, 18.43, 0.435, 1.016, -26.52, -2.15
   ff_v162_t105_rhigh_chigh, 18.29, 0.436, 1.026, -23.13, 1.24
   ff_v198_tm40_rlow_clow, 19.17, 0.834, 0.963, -26.34, -1.97
   ff_v198_tm40_rlow_chigh, 19.58, 0.835, 0.971, -23.04, 1.33
   ff_v198_tm40_rhigh_clow, 21.58, 0.804, 0.962, -26.36, -1.99
   ff_v198_tm40_rhigh_chigh, 21.95, 0.805, 0.970, -23.04, 1.34
   ff_v198_t105_rlow_clow, 17.37, 0.693, 1.135, -26.49, -2.11
   ff_v198_t105_rlow_chigh, 17.47, 0.692, 1.147, -23.15, 1.22
   ff_v198_t105_rhigh_clow, 19.86, 0.673, 1.242, -26.47, -2.10
   ff_v198_t105_rhigh_chigh, 19.94, 0.673, 1.255, -23.14, 1.23
   sf_v162_tm40_rlow_clow, 17.49, 0.556, 0.890, -26.21, -1.84
   sf_v162_tm40_rlow_chigh, 17.75, 0.557, 0.898, -22.89, 1.49
   sf_v162_tm40_rhigh_clow, 20.01, 0.532, 0.948, -26.24, -1.87
   sf_v162_tm40_rhigh_chigh, 20.24, 0.532, 0.956, -22.87, 1.50
   sf_v162_t105_rlow_clow, 17.40, 0.460, 0.984, -26.11, -1.74
   sf_v162_t105_rlow_chigh, 17.63, 0.460, 0.994, -22.84, 1.53
   sf_v162_t105_rhigh_clow, 19.74, 0.445, 1.014, -26.09, -1.72
   sf_v162_t105_rhigh_chigh, 19.95, 0.447, 1.024, -22.84, 1.53
   sf_v198_tm40_rlow_clow, 18.27, 0.849, 0.961, -26.16, -1.79
   sf_v198_tm40_rlow_chigh, 18.65, 0.850, 0.968, -22.87, 1.50
   sf_v198_tm40_rhigh_clow, 20.72, 0.818, 0.973, -26.17, -1.80
   sf_v198_tm40_rhigh_chigh, 21.06, 0.819, 0.981, -22.86, 1.51
   sf_v198_t105_rlow_clow, 17.95, 0.707, 1.127, -26.05, -1.68
   sf_v198_t105_rlow_chigh, 18.27, 0.707, 1.139, -22.82, 1.55
   sf_v198_t105_rhigh_clow, 20.48, 0.682, 1.239, -26.03, -1.66
   sf_v198_t105_rhigh_chigh, 20.79, 0.683, 1.251, -22.81, 1.57
   fs_v162_tm40_rlow_clow, 17.54, 0.500, 0.919, -26.13, -1.76
   fs_v162_tm40_rlow_chigh, 17.67, 0.502, 0.926, -22.80, 1.57
   fs_v162_tm40_rhigh_clow, 20.05, 0.485, 0.979, -26.18, -1.80
   fs_v162_tm40_rhigh_chigh, 20.17, 0.486, 0.986, -22.79, 1.58
   fs_v162_t105_rlow_clow, 16.84, 0.425, 0.943, -26.06, -1.69
   fs_v162_t105_rlow_chigh, 16.97, 0.424, 0.953, -22.82, 1.56
   fs_v162_t105_rhigh_clow, 19.09, 0.410, 0.951, -26.05, -1.68
   fs_v162_t105_rhigh_chigh, 19.20, 0.411, 0.960, -22.80, 1.57
   fs_v198_tm40_rlow_clow, 18.26, 0.794, 1.010, -26.09, -1.72
   fs_v198_tm40_rlow_chigh, 18.52, 0.796, 1.017, -22.79, 1.58
   fs_v198_tm40_rhigh_clow, 20.72, 0.758, 1.031, -26.11, -1.74
   fs_v198_tm40_rhigh_chigh, 20.96, 0.761, 1.038, -22.77, 1.60
   fs_v198_t105_rlow_clow, 17.80, 0.659, 1.167, -26.01, -1.64
   fs_v198_t105_rlow_chigh, 18.04, 0.659, 1.178, -22.78, 1.59
   fs_v198_t105_rhigh_clow, 20.29, 0.662, 1.243, -26.01, -1.64
   fs_v198_t105_rhigh_chigh, 20.51, 0.661, 1.254, -22.78, 1.59

The worst corner of each row is as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Corner
     - Limit or aim
   * - Least gain
     - 16.10 dB
     - ff_v162_t105_rlow_chigh
     - 16 dB, aim 16.5 dB
   * - Greatest gain
     - 21.95 dB
     - ff_v198_tm40_rhigh_chigh
     - under 22 dB
   * - Gain spread
     - 5.85 dB
     -
     - 6 dB, aim 5.5 dB
   * - Loopback fall from tt (-24.37 dB)
     - 2.16 dB
     - ff_v162_t105_rlow_clow
     - 2 dB, aim 1.8 dB
   * - Loopback rise from tt
     - 1.62 dB
     - ss_v198_tm40_rhigh_chigh
     - 2 dB, aim 1.8 dB
   * - Least M3 drain-source voltage
     - 0.410 V
     - fs_v162_t105_rhigh_clow
     - 0.3 V
   * - Least LO swing
     - 0.890 V
     - sf_v162_tm40_rlow_clow
     - 0.8 V

The gain now holds 16 dB at every corner, but two corners (ff_v162_t105_rlow_chigh and ff_v162_t105_rlow_clow) are below the 16.5 dB aim and the spread is 0.35 dB over its aim. The loopback fall is still past the specification's 2 dB at six corners, all ff at cap low, and 0.03 dB worse than on the first circuit, because the smaller Ls detunes g1 a little. These misses and the three recorded attempts are in the design notes on the gain spread attempts and on the loopback window.

The blocks' short benches were run on the mended circuit at every sweep corner with ``signoff sim`` (the bias bench at 1.62 V and 1.98 V as well as the corner supply). The table gives the worst of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Corner
     - At tt
   * - S11, 2.40 to 2.48 GHz
     - -15.4 dB
     - ff_v162_t105_rlow_chigh
     - -17.5 dB
   * - Least mu, 0.1 to 10 GHz
     - 1.033
     - fs_v162_tm40_rlow_chigh
     - 1.034
   * - Mirror error of M1 and M3
     - 9.6%
     - fs, -40 C, res high, at 1.98 V
     - 4.3%
   * - Monitor shift
     - 0.88%
     - ss_v162_tm40_rhigh_clow
     - 0.62%
   * - Injector's added noise figure
     - 0.14 dB
     - ff_v162_t105_rlow_chigh
     - 0.08 dB

The mirror error was 9.4% at the same corner on the first circuit, which the specification's four corners did not reach. At tt the power is 21.80 mW, the LNA width's excess noise figure 0.00 dB and the transconductor width's shortfall 0.04 dB.

7. Corners in CI
----------------

signoff/crossings.toml now holds tt and the worst corner of each row of section 6, since each of these is at least as bad as every earlier crossing in every row that it held. ff_cold of the specification is the sweep's highest gain and keeps its name.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row it holds
   * - tt
     - the loopback's typical value
   * - ff_v162_t105_rlow_chigh
     - least gain
   * - ff_cold (ff_v198_tm40_rhigh_chigh)
     - greatest gain
   * - ff_v162_t105_rlow_clow
     - loopback fall
   * - ss_v198_tm40_rhigh_chigh
     - loopback rise
   * - fs_v162_t105_rhigh_clow
     - least M3 drain-source voltage
   * - sf_v162_tm40_rlow_clow
     - least LO swing

``signoff run signoff/crossings.toml`` with this set on 2026-12-24 gave the spread as 5.85 dB and the loopback rise as 1.62 dB, and failed on the loopback fall (2.16 dB). The corners of sections 1 to 3 are no longer in that configuration.

8. Not run yet
--------------

The runs with a temperature-independent reference current, kept as an application note, have not been made.
