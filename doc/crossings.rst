Crossing runs
=============

The specification's four corners pair the supply, temperature and passive corners in one way each. The runs below cover the crossings that the ranges allow and the corners miss, two split corners in which the resistor and the MIM move apart, and the full sweep of process, supply, temperature, res and cap. Sections 1 to 6 are from the schematic. Sections 1 to 3 were run on the first circuit, before the changes of section 6, and are kept as its record. Section 7 and the corners in CI (section 8) are from the drawn core's extraction.

1. Crossings
------------

The first circuit was run at the following crossings, which signoff/crossings.toml held until the sweep's worst corners replaced them (section 8).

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

7. Drawn core over the sweep
----------------------------

Once the core was drawn, the sweep was run on its extraction (Magic's netlist with parallel fingers merged, the same as CI simulates), with the LO buffer and the bias network on their schematics. The extraction moved the input match and the tank, so Lg, Ld and C_inj were retuned on it and M1's pmos feed was trimmed, as the following table lists. M1's fingers were then joined at both ends by poly bars (design note on M1's gate), and a first sweep of the drawn core (least gain 16.30 dB, 20 mismatch samples down to 16.003 dB) led to the final Lg, Ld and C_inj below, as the design note on the input after extraction records. The reasons are in the design notes on the input after extraction and on the mirror error on the extracted core.

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic (section 6)
     - Drawn core
     - Reason
   * - Lg
     - 7.25 nH
     - 5.6 nH
     - input match with the core's own capacitance
   * - Ld
     - 0.685 nH
     - 0.643 nH
     - tank centred between the cap corners at the lowest corner
   * - C_inj
     - 36 fF
     - 53 fF (4.12 um by 6.15 um)
     - loopback back to -24 dB at tt
   * - M1's pmos feed
     - 28 fingers
     - 27 fingers
     - mirror error centred over the corners

A first ``make corners`` on 2026-12-24 ran the extracted core with the first LO buffer. Once the buffer was revised (design notes on the symmetric LO drive and on the LO path's noise), ``make corners`` was run again on the same day, and the tables below are from that run, with the first buffer's figures beside them where the two differ. All 130 runs of conversion gain and loopback completed. doc/corners_table.py typed the table out from build/corners/corners.csv.

.. csv-table::
   :header: "Corner", "Gain (dB)", "M3 Vds (V)", "LO swing (V)", "Loopback (dB)", "From tt (dB)"
   :widths: 34, 12, 12, 12, 14, 12

   tt, 21.20, 0.617, 1.145, -24.06, 0.00
   ss_v162_tm40_rlow_clow, 17.44, 0.526, 0.934, -25.53, -1.47
   ss_v162_tm40_rlow_chigh, 17.82, 0.527, 0.941, -22.69, 1.37
   ss_v162_tm40_rhigh_clow, 19.94, 0.514, 1.030, -25.52, -1.45
   ss_v162_tm40_rhigh_chigh, 20.33, 0.515, 1.036, -22.68, 1.39
   ss_v162_t105_rlow_clow, 16.80, 0.426, 0.922, -25.37, -1.31
   ss_v162_t105_rlow_chigh, 17.28, 0.425, 0.933, -22.62, 1.44
   ss_v162_t105_rhigh_clow, 18.89, 0.429, 0.897, -25.35, -1.29
   ss_v162_t105_rhigh_chigh, 19.33, 0.427, 0.904, -22.60, 1.47
   ss_v198_tm40_rlow_clow, 17.97, 0.825, 1.039, -25.44, -1.38
   ss_v198_tm40_rlow_chigh, 18.44, 0.826, 1.048, -22.61, 1.45
   ss_v198_tm40_rhigh_clow, 20.43, 0.801, 1.155, -25.44, -1.38
   ss_v198_tm40_rhigh_chigh, 20.89, 0.803, 1.162, -22.59, 1.47
   ss_v198_t105_rlow_clow, 18.04, 0.695, 1.178, -25.29, -1.22
   ss_v198_t105_rlow_chigh, 18.58, 0.695, 1.190, -22.54, 1.52
   ss_v198_t105_rhigh_clow, 20.46, 0.692, 1.187, -25.27, -1.20
   ss_v198_t105_rhigh_chigh, 20.98, 0.693, 1.199, -22.52, 1.55
   ff_v162_tm40_rlow_clow, 18.54, 0.543, 0.937, -25.83, -1.76
   ff_v162_tm40_rlow_chigh, 18.81, 0.543, 0.945, -22.88, 1.19
   ff_v162_tm40_rhigh_clow, 21.01, 0.526, 1.030, -25.82, -1.76
   ff_v162_tm40_rhigh_chigh, 21.28, 0.526, 1.038, -22.86, 1.20
   ff_v162_t105_rlow_clow, 16.59, 0.451, 0.989, -26.02, -1.96
   ff_v162_t105_rlow_chigh, 16.55, 0.450, 1.000, -22.99, 1.07
   ff_v162_t105_rhigh_clow, 18.60, 0.443, 0.936, -26.02, -1.96
   ff_v162_t105_rhigh_chigh, 18.50, 0.444, 0.946, -22.98, 1.08
   ff_v198_tm40_rlow_clow, 19.54, 0.838, 1.021, -25.71, -1.65
   ff_v198_tm40_rlow_chigh, 20.04, 0.838, 1.031, -22.84, 1.22
   ff_v198_tm40_rhigh_clow, 21.95, 0.815, 1.123, -25.72, -1.65
   ff_v198_tm40_rhigh_chigh, 22.45, 0.816, 1.130, -22.83, 1.23
   ff_v198_t105_rlow_clow, 18.04, 0.706, 1.182, -25.93, -1.87
   ff_v198_t105_rlow_chigh, 18.23, 0.705, 1.196, -23.00, 1.07
   ff_v198_t105_rhigh_clow, 20.39, 0.694, 1.190, -25.92, -1.86
   ff_v198_t105_rhigh_chigh, 20.54, 0.694, 1.204, -22.98, 1.09
   sf_v162_tm40_rlow_clow, 17.77, 0.564, 0.921, -25.71, -1.65
   sf_v162_tm40_rlow_chigh, 18.07, 0.564, 0.929, -22.78, 1.28
   sf_v162_tm40_rhigh_clow, 20.27, 0.546, 1.020, -25.70, -1.64
   sf_v162_tm40_rhigh_chigh, 20.57, 0.546, 1.028, -22.76, 1.30
   sf_v162_t105_rlow_clow, 17.52, 0.472, 0.978, -25.57, -1.51
   sf_v162_t105_rlow_chigh, 17.80, 0.471, 0.988, -22.68, 1.38
   sf_v162_t105_rhigh_clow, 19.69, 0.462, 0.939, -25.56, -1.50
   sf_v162_t105_rhigh_chigh, 19.93, 0.464, 0.948, -22.67, 1.40
   sf_v198_tm40_rlow_clow, 18.52, 0.859, 1.008, -25.63, -1.57
   sf_v198_tm40_rlow_chigh, 18.97, 0.859, 1.017, -22.74, 1.33
   sf_v198_tm40_rhigh_clow, 20.96, 0.836, 1.117, -25.63, -1.56
   sf_v198_tm40_rhigh_chigh, 21.39, 0.836, 1.124, -22.72, 1.34
   sf_v198_t105_rlow_clow, 18.36, 0.729, 1.168, -25.50, -1.43
   sf_v198_t105_rlow_chigh, 18.73, 0.727, 1.182, -22.64, 1.42
   sf_v198_t105_rhigh_clow, 20.79, 0.713, 1.185, -25.48, -1.42
   sf_v198_t105_rhigh_chigh, 21.14, 0.714, 1.198, -22.61, 1.45
   fs_v162_tm40_rlow_clow, 17.81, 0.509, 0.953, -25.60, -1.54
   fs_v162_tm40_rlow_chigh, 18.00, 0.509, 0.960, -22.68, 1.38
   fs_v162_tm40_rhigh_clow, 20.30, 0.497, 1.040, -25.59, -1.53
   fs_v162_tm40_rhigh_chigh, 20.48, 0.498, 1.047, -22.68, 1.39
   fs_v162_t105_rlow_clow, 16.79, 0.413, 0.939, -25.50, -1.43
   fs_v162_t105_rlow_chigh, 16.98, 0.413, 0.950, -22.64, 1.43
   fs_v162_t105_rhigh_clow, 18.80, 0.418, 0.899, -25.48, -1.42
   fs_v162_t105_rhigh_chigh, 18.95, 0.416, 0.906, -22.62, 1.45
   fs_v198_tm40_rlow_clow, 18.51, 0.808, 1.056, -25.52, -1.46
   fs_v198_tm40_rlow_chigh, 18.84, 0.808, 1.065, -22.64, 1.43
   fs_v198_tm40_rhigh_clow, 20.95, 0.783, 1.166, -25.52, -1.46
   fs_v198_tm40_rhigh_chigh, 21.27, 0.784, 1.173, -22.62, 1.45
   fs_v198_t105_rlow_clow, 18.05, 0.680, 1.198, -25.42, -1.35
   fs_v198_t105_rlow_chigh, 18.34, 0.680, 1.211, -22.58, 1.48
   fs_v198_t105_rhigh_clow, 20.42, 0.678, 1.196, -25.40, -1.33
   fs_v198_t105_rhigh_chigh, 20.70, 0.679, 1.208, -22.55, 1.51

The worst corner of each row over the sweep is as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Corner
     - Limit
     - First LO buffer
   * - Least gain
     - 16.55 dB
     - ff_v162_t105_rlow_chigh
     - 16 dB
     - 16.61 dB, same corner
   * - Greatest gain
     - 22.45 dB
     - ff_v198_tm40_rhigh_chigh (ff_cold)
     - 22 dB, printed
     - 22.36 dB, same corner
   * - Gain spread
     - 5.90 dB
     -
     - 6 dB
     - 5.75 dB
   * - Loopback fall from tt (-24.06 dB)
     - 1.96 dB
     - ff_v162_t105_rlow_clow
     - 2 dB
     - 1.97 dB, same corner
   * - Loopback rise from tt
     - 1.55 dB
     - ss_v198_t105_rhigh_chigh
     - 2 dB
     - 1.54 dB, same corner
   * - Least M3 drain-source voltage
     - 0.413 V
     - fs_v162_t105_rlow_chigh
     - 0.3 V
     - 0.410 V at fs_v162_t105_rhigh_clow
   * - Least LO swing
     - 0.897 V
     - ss_v162_t105_rhigh_clow
     - 0.8 V
     - 0.871 V at sf_v162_tm40_rlow_clow

Every corner meets the specification's 16 dB with 0.5 dB to spare, its 6 dB spread and its 2 dB loopback window. Two of the margins that the drawn core was to keep are not met. The spread is 5.90 dB where 5.5 dB was the aim, with the highest gain 0.45 dB over 22 dB, and four corners, all ff at 105 C with cap low, lie between 1.8 dB and 1.96 dB below tt (five with the first buffer, up to 1.97 dB). The attempts are recorded in the design notes on the gain spread attempts and on the loopback window.

The blocks' short benches were run at every sweep corner on the extracted core by the same ``make corners`` with the revised buffer (build/corners/blocks.csv, all 260 runs completed). The LO buffer enters none of them, the bias network (whose copies for the buffer were revised with it) enters the mirror and monitor rows, and each worst figure and its corner are the same as with the first buffer. The table gives the worst of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Corner
   * - S11, 2.40 to 2.48 GHz
     - -11.0 dB
     - ff_v162_t105_rlow_clow
   * - Least mu, 0.1 to 10 GHz
     - 1.031
     - ss_v162_tm40_rlow_chigh
   * - Mirror error of M1 and M3, corner supply, 1.62 V and 1.98 V
     - 8.2%
     - fs_v162_tm40_rhigh_clow
   * - Monitor shift
     - 0.91%
     - ss_v162_tm40_rhigh_clow
   * - Injector's added noise figure (block schematics)
     - 0.11 dB
     - ff_v162_t105_rlow_chigh

8. Tuned LO stage over the sweep
--------------------------------

The LO buffer's second stage was then given a tuned load that drives the switch gates directly, the switches six times the gate area, the IF load five 553 ohm units a side and M3's replica 1/25.6 (design notes on the noise figure at ss_hot, on the common mode of the LO tank and on the gain spread attempts). ``make corners`` on 2026-12-25 ran the extracted core with these, and all 130 runs of conversion gain and loopback completed. The least gain is 16.88 dB at ss_v162_tm40_rlow_clow, the highest 22.63 dB at ff_cold, and the spread 5.75 dB. M3's least headroom is 0.539 V (fs_v162_t105_rhigh_clow) and the least LO swing 0.918 V (sf_v162_tm40_rlow_clow). The loopback reads -24.09 dB at tt, falls 1.95 dB at ff_v162_t105_rhigh_clow and rises 1.52 dB at ss_v198_t105_rhigh_chigh, and four ff corners at 105 C with cap low lie past the 1.8 dB aim. doc/corners_table.py typed the table out from build/corners/corners.csv.

.. csv-table::
   :header: "Corner", "Gain (dB)", "M3 Vds (V)", "LO swing (V)", "Loopback (dB)", "From tt (dB)"
   :widths: 34, 12, 12, 12, 14, 12

   tt, 21.04, 0.739, 1.440, -24.09, 0.00
   ss_v162_tm40_rlow_clow, 16.88, 0.604, 0.958, -25.53, -1.44
   ss_v162_tm40_rlow_chigh, 17.84, 0.643, 1.259, -22.70, 1.39
   ss_v162_tm40_rhigh_clow, 19.41, 0.599, 0.965, -25.52, -1.43
   ss_v162_tm40_rhigh_chigh, 20.36, 0.639, 1.268, -22.70, 1.40
   ss_v162_t105_rlow_clow, 17.20, 0.556, 1.409, -25.38, -1.29
   ss_v162_t105_rlow_chigh, 18.17, 0.592, 1.787, -22.64, 1.45
   ss_v162_t105_rhigh_clow, 19.48, 0.553, 1.411, -25.38, -1.29
   ss_v162_t105_rhigh_chigh, 20.40, 0.584, 1.774, -22.64, 1.45
   ss_v198_tm40_rlow_clow, 17.35, 0.895, 1.009, -25.45, -1.36
   ss_v198_tm40_rlow_chigh, 18.40, 0.937, 1.334, -22.64, 1.45
   ss_v198_tm40_rhigh_clow, 19.87, 0.889, 1.016, -25.44, -1.35
   ss_v198_tm40_rhigh_chigh, 20.91, 0.932, 1.344, -22.64, 1.46
   ss_v198_t105_rlow_clow, 17.58, 0.835, 1.603, -25.30, -1.21
   ss_v198_t105_rlow_chigh, 18.55, 0.882, 2.104, -22.57, 1.52
   ss_v198_t105_rhigh_clow, 19.88, 0.824, 1.616, -25.30, -1.21
   ss_v198_t105_rhigh_chigh, 20.83, 0.869, 2.102, -22.57, 1.52
   ff_v162_tm40_rlow_clow, 18.12, 0.617, 0.948, -25.83, -1.74
   ff_v162_tm40_rlow_chigh, 19.12, 0.650, 1.251, -22.89, 1.20
   ff_v162_tm40_rhigh_clow, 20.62, 0.612, 0.953, -25.82, -1.73
   ff_v162_tm40_rhigh_chigh, 21.62, 0.646, 1.257, -22.89, 1.21
   ff_v162_t105_rlow_clow, 17.28, 0.555, 1.507, -26.04, -1.95
   ff_v162_t105_rlow_chigh, 17.94, 0.589, 1.892, -23.03, 1.06
   ff_v162_t105_rhigh_clow, 19.54, 0.551, 1.510, -26.04, -1.95
   ff_v162_t105_rhigh_chigh, 20.11, 0.578, 1.865, -23.01, 1.08
   ff_v198_tm40_rlow_clow, 18.99, 0.907, 0.992, -25.73, -1.64
   ff_v198_tm40_rlow_chigh, 20.20, 0.944, 1.317, -22.87, 1.22
   ff_v198_tm40_rhigh_clow, 21.44, 0.907, 0.993, -25.72, -1.62
   ff_v198_tm40_rhigh_chigh, 22.63, 0.944, 1.320, -22.86, 1.23
   ff_v198_t105_rlow_clow, 18.07, 0.833, 1.636, -25.94, -1.85
   ff_v198_t105_rlow_chigh, 18.92, 0.877, 2.134, -23.02, 1.07
   ff_v198_t105_rhigh_clow, 20.34, 0.826, 1.648, -25.95, -1.86
   ff_v198_t105_rhigh_chigh, 21.11, 0.868, 2.116, -23.00, 1.09
   sf_v162_tm40_rlow_clow, 17.19, 0.634, 0.918, -25.72, -1.63
   sf_v162_tm40_rlow_chigh, 18.15, 0.669, 1.209, -22.80, 1.30
   sf_v162_tm40_rhigh_clow, 19.71, 0.629, 0.922, -25.71, -1.62
   sf_v162_tm40_rhigh_chigh, 20.67, 0.665, 1.216, -22.79, 1.30
   sf_v162_t105_rlow_clow, 17.51, 0.579, 1.445, -25.58, -1.49
   sf_v162_t105_rlow_chigh, 18.36, 0.615, 1.846, -22.71, 1.38
   sf_v162_t105_rhigh_clow, 19.81, 0.572, 1.449, -25.58, -1.49
   sf_v162_t105_rhigh_chigh, 20.62, 0.604, 1.831, -22.70, 1.39
   sf_v198_tm40_rlow_clow, 17.91, 0.928, 0.962, -25.64, -1.55
   sf_v198_tm40_rlow_chigh, 19.00, 0.967, 1.276, -22.76, 1.33
   sf_v198_tm40_rhigh_clow, 20.39, 0.927, 0.964, -25.63, -1.54
   sf_v198_tm40_rhigh_chigh, 21.46, 0.965, 1.280, -22.75, 1.34
   sf_v198_t105_rlow_clow, 17.97, 0.857, 1.578, -25.50, -1.41
   sf_v198_t105_rlow_chigh, 18.89, 0.896, 2.085, -22.66, 1.43
   sf_v198_t105_rhigh_clow, 20.28, 0.848, 1.590, -25.50, -1.41
   sf_v198_t105_rhigh_chigh, 21.16, 0.888, 2.079, -22.65, 1.44
   fs_v162_tm40_rlow_clow, 17.41, 0.587, 0.991, -25.61, -1.51
   fs_v162_tm40_rlow_chigh, 18.21, 0.625, 1.303, -22.70, 1.39
   fs_v162_tm40_rhigh_clow, 19.93, 0.583, 0.998, -25.60, -1.50
   fs_v162_tm40_rhigh_chigh, 20.71, 0.621, 1.312, -22.69, 1.40
   fs_v162_t105_rlow_clow, 17.30, 0.541, 1.459, -25.52, -1.42
   fs_v162_t105_rlow_chigh, 18.00, 0.575, 1.834, -22.67, 1.43
   fs_v162_t105_rhigh_clow, 19.54, 0.539, 1.456, -25.52, -1.42
   fs_v162_t105_rhigh_chigh, 20.19, 0.569, 1.813, -22.66, 1.43
   fs_v198_tm40_rlow_clow, 18.02, 0.877, 1.040, -25.54, -1.44
   fs_v198_tm40_rlow_chigh, 18.96, 0.918, 1.377, -22.67, 1.42
   fs_v198_tm40_rhigh_clow, 20.53, 0.873, 1.047, -25.53, -1.43
   fs_v198_tm40_rhigh_chigh, 21.45, 0.913, 1.387, -22.66, 1.43
   fs_v198_t105_rlow_clow, 17.73, 0.819, 1.651, -25.44, -1.35
   fs_v198_t105_rlow_chigh, 18.49, 0.868, 2.154, -22.61, 1.48
   fs_v198_t105_rhigh_clow, 19.99, 0.809, 1.663, -25.44, -1.35
   fs_v198_t105_rhigh_chigh, 20.74, 0.855, 2.142, -22.60, 1.49

The blocks' short benches at the same 65 corners (``make corners`` on the same day) give a worst S11 of -10.96 dB (ff_v162_t105_rlow_clow), a least mu of 1.028 (ss_v198_tm40_rlow_chigh), a greatest mirror error of 8.47% (sf_v162_tm40_rlow_clow), a greatest monitor shift of 0.91% (ss_v162_tm40_rhigh_clow), a greatest injector noise figure of 0.113 dB (ff_v162_t105_rlow_chigh) and a greatest device voltage of 1.77 V (fs_v198_t105_rhigh_chigh). The model bench at the same corners (``make model_corners``) gives noise figures up to 8.17 dB (ff_v162_t105_rlow_clow), a least IIP3 of -11.52 dBm and a gain error up to 1.40 dB (ff_v162_t105_rhigh_chigh).

9. Corners in CI
----------------

signoff/crossings.toml holds tt and the worst corner of each row of sections 7 and 8, on the extracted core, since each of these is at least as bad as every earlier crossing in every row that it held. ff_cold of the specification is the sweep's highest gain and keeps its name. The second least gain is kept beside the least, because the two lie 0.05 dB apart (0.03 dB with the first buffer) and mismatch can swap them, and both ss corners at 1.98 V with res and cap high are held for the loopback rise, which two earlier sweeps placed at either temperature. The first buffer's worst corners of M3's headroom and of the LO swing stay, and the revised buffer's were added beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row it holds
   * - tt
     - the loopback's typical value
   * - ss_v162_tm40_rlow_clow
     - least gain with the tuned LO stage, and the 20 mismatch samples of the gain
   * - ff_v162_t105_rhigh_clow
     - loopback fall with the tuned LO stage
   * - ff_v162_t105_rlow_chigh
     - least gain of the revised buffer
   * - ff_v162_t105_rlow_clow
     - second least gain and loopback fall of the revised buffer, and the model's worst noise figure with the tuned LO stage
   * - ff_cold (ff_v198_tm40_rhigh_chigh)
     - greatest gain
   * - ss_v198_t105_rhigh_chigh
     - loopback rise
   * - ss_v198_tm40_rhigh_chigh
     - loopback rise, 0.03 dB under the above
   * - fs_v162_t105_rhigh_clow
     - least M3 drain-source voltage
   * - sf_v162_tm40_rlow_clow
     - least LO swing of the first buffer
   * - fs_v162_t105_rlow_chigh
     - least M3 drain-source voltage of the revised buffer
   * - ss_v162_t105_rhigh_clow
     - least LO swing of the revised buffer
   * - fs_v198_t105_rlow_chigh, ff_v198_t105_rlow_chigh
     - largest device voltages of the tuned LO stage, with ff_cold and both ss corners at 1.98 V

``signoff run signoff/crossings.toml`` on 2026-12-24 passed with the first eight corners and the first buffer (spread 5.75 dB, loopback fall 1.97 dB and rise 1.54 dB, the 20 mismatch samples at ff_v162_t105_rlow_chigh from 16.34 to 16.75 dB). The last clean-clone CI run on 2026-12-24, with all ten corners and the revised buffer, passed and gave the same figures as section 7 at these corners (spread 5.90 dB, loopback fall 1.96 dB and rise 1.55 dB, M3's least headroom 0.413 V, least LO swing 0.897 V), with the 20 mismatch samples from 16.36 to 16.65 dB. The schematic's set of section 6 failed on the loopback fall (2.16 dB). The corners of sections 1 to 3 are no longer in that configuration.

With the tuned LO stage and all fourteen corners, the clean-clone CI run of 2026-12-25 passed with the figures of section 8 at these corners (least gain 16.88 dB, spread 5.75 dB, loopback fall 1.95 dB and rise 1.52 dB, M3's least headroom 0.539 V, least LO swing 0.918 V, largest device voltage 1.76 V, noise figure 8.17 dB), with the 20 mismatch samples at ss_v162_tm40_rlow_clow from 16.28 to 17.34 dB.

10. Not run yet
---------------

The runs at every sweep corner that the project needs have been made with the tuned LO stage: conversion gain, loopback and the blocks' short benches (section 8), and the model bench at all 64 (datasheet, section on the noise figure). The runs with a temperature-independent reference current, the two-tone run and the mode-change run were made with the revised buffer before the tuned LO stage (datasheet, application note and sections on linearity and on the modes), and have not been made again on it. None of them was run over the sweep.
