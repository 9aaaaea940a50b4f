Design review
=============

The plan was reviewed by reading and hand calculation before design work started. Each finding is kept below with the fix that was made and the run or test that covers it. Figures come from ``signoff run signoff/dolmen_rx.toml`` on 2026-12-24, on the schematic, unless another run is named. Sections 3 and 4 are from the extracted core.

1. Findings
-----------

The table lists every finding, whether it is covered now, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A resistor-set or high-impedance d2 gives about 32 dB of LNA gain, a mixer-limited IIP3 and a W3 sweep with no maximum.
     - blocks gain, IIP3 and the sizing
     - d2 is loaded by Ld (0.7 nH, Q of 8) and by M3's input. W3 is swept at a fixed 3 mA and the maximum lies inside the sweep, near 200 to 250 um (250 um chosen).
     - Covered. gm_sizing (gain_shortfall_db 0.05 dB, curve in gm_sizing.png). lna_gain prints the gain to M3's gate: 15.8 dB at tt, 13.9 dB at ss_hot, 14.5 dB at ff_cold.
   * - R2
     - A terminated LO input lets the LO path's noise reach the IF at twice the source's share.
     - blocks noise_figure
     - The LO input is unterminated. The switches are 0.3 um long and see 0.87 V or more. The LO path is AC-coupled, so its DC gain is zero.
     - Covered. lo_step adds a 1 mV step at lo_in on the whole receiver: the IF moves by 0.05 mV or less once settled at every corner. The model prints the LO buffer's share of the noise factor: 0.045 at tt and 0.12 at ss_hot with the revised buffer, after its first stage was quieted (design note on the LO path's noise).
   * - R3
     - A 40 fF MIM alone moves the loopback coupling by 3.2 dB over the corners.
     - blocks the loopback row
     - The series resistor of the plan was dropped after case 2 of section 2. The path is a 36 fF MIM behind a 40 ohm switch, and the locked goals hold every corner within 2 dB of tt.
     - Covered. loopback at the four corners with the goals, and at the crossings and split corners in signoff/crossings.toml (section 2).
   * - R4
     - An extracted core with one device per finger makes each transient 12 to 28 minutes.
     - blocks CI time
     - Each transient holds 3 CPU minutes. The core is simulated from Magic's extraction with its parallel fingers merged (15 MOSFETs in place of 224), given through signoff's extracted key.
     - Covered. conv_gain at ss, 1.62 V, -40 C, res and cap low takes 29.8 s of CPU on the merged netlist and 150 s on Magic's own (note on the merged extraction).
   * - R5
     - ``.noise`` at 105 C gives the source its noise at 378 K, which reads the noise figure low.
     - misleads noise_figure
     - Every ``.noise`` deck makes the source resistor noiseless and adds 4 k 290 K Rs in the figure.
     - Covered in lna_sizing, injector_nf and the model. tests/test_model.py runs a matched 6 dB pad at 105 C through ngspice, which reads 6.89 dB, and a reading of 6.0 dB fails.
   * - R6
     - The first corner set never ran the largest and smallest I R drops, and the IF common mode could not hold.
     - costs headroom and LO swing
     - The corners pair ss_hot with res high. conv_gain prints the IF DC, the LO swing and the least M3 Vds.
     - Covered. At the corners the IF DC is 1.35 V at ss_hot, the least M3 Vds 0.41 V (ss_hot) and the LO swing 0.87 V (ss_cold). signoff/crossings.toml holds gain, headroom and LO swing at the crossings, and doc/crossings.rst records each block's shortest bench there.
   * - R7
     - A cascoded replica with M2's gate at vdd sits in triode, M3's replica sits at the wrong drain voltage, and the coils' series loss takes current.
     - costs the mirror budget and widens the spread
     - vb_cas is its own line. The replicas carry N times the coils' loss in their sources, M3's replica drain is held a switch Vgs below vdd, and every replica copies its device's finger width.
     - Covered. bias: 7.2% or less for M1 and M3 at every corner at the corner supply, 1.62 V and 1.98 V.
   * - R8
     - The model's formula and the gain script could read several dB off, and a 20 ns window held 48.98 LO periods.
     - model_gain and the gain row
     - gain.py divides by the measured port amplitude, and every window must hold whole periods.
     - Covered by tests/test_gain.py (2/pi from ideal switching, a mismatched port, a truncated window) and tests/test_model.py (2/pi from an ideal pair). The model is written with (2/pi), eta and the single-ended Z_if, and the model_gain row holds it within 1 dB of the transistors at every corner.
   * - R9
     - In a single-balanced mixer the LO at the IF is set by the topology, so the mismatch run prints one number.
     - minor
     - The row stays. The bench also prints the IF offset and the twice-LO line per sample.
     - Covered. feedthrough: -22.9 to -21.7 dBV over 20 samples, with the offset and twice-LO line of each.
   * - R10
     - A drawn core configuration has no locked limits file of its name.
     - none
     - Not a fault.
     - Covered. signoff/rx_core.toml passes, and its lock check notes that its limits are its own.

2. Second review
----------------

A second reading of the plan raised two cases, both worked here by simulation. Both held for the plan, which ran neither.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The lowest conversion gain is expected at ss, 1.62 V, 105 C with res low, where a low RL meets the slow devices, and no planned run reads the gain there.
     - could ship a gain under 16 dB
     - conv_gain runs in CI at the four crossings and the two split corners as well as the four corners, held to 16 dB and to the 6 dB spread. The design reads 16.18 dB there, 0.18 dB above the limit, and the spread over all ten corners is 4.3 dB.
     - signoff/crossings.toml, rows crossing_gain, crossing_headroom and crossing_lo_swing, goal crossing_spread_db.
   * - 2
     - The loopback's series resistor and MIM cancel at every corner of the set, but not when the resistor is high and the MIM low, as silicon allows.
     - missed the 2 dB window by 0.08 dB (-2.08 dB at ss, 1.62 V, 105 C, res high, cap low)
     - The injection path is the MIM alone (36 fF, 40 ohm switch). Every corner, crossing and split corner now lies within 1.91 dB of tt.
     - signoff/crossings.toml, goals crossing_loopback_rise_db and crossing_loopback_fall_db. The note injector_rescap_crossing.md.


3. The first circuit
--------------------

A reading of the first whole circuit found the cases below, which were run on the schematic at the corners named. The fixes were then made and checked on the drawn core's extraction, and L3, L5 and L6 with the model and the runs that came with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The MIM corner moves the gain through the tank, and the CI corners paired it the wrong way: 15.67 dB at ss, 1.62 V, 105 C, res low, cap high.
     - blocks conv_gain
     - A sweep of all 64 combinations of process, supply, temperature, res and cap finds each row's worst corner. Ld (0.643 nH on the drawn core) centres the tank between the cap corners at the lowest corner, where they now read 16.61 dB (cap high) and 16.64 dB (cap low).
     - ``make corners`` (the crossing runs document, sections 4 to 7). signoff/crossings.toml holds the worst corners on the extracted core.
   * - L2
     - Loopback fell 2.00 dB at ff, 1.62 V, -40 C, res high, cap low, and 2.13 dB at ff, 1.62 V, 105 C, res low, cap low in the sweep.
     - blocks the loopback goal
     - C_inj is 53 fF on the drawn core, which returns tt to -24.0 dB and narrows the cap corners slightly. With the revised LO buffer the fall is 1.96 dB at ff_v162_t105_rlow_clow and the rise 1.55 dB (1.97 and 1.54 dB with the first buffer). Four corners lie past the 1.8 dB aim (five with the first buffer), and the attempts are recorded in the note on the loopback window.
     - signoff/crossings.toml, goals crossing_loopback_fall_db and crossing_loopback_rise_db.
   * - L3
     - The 3 kohm returns of the switch gates add about 1.6 to the SSB noise factor at ss_hot.
     - costs the noise_figure margin
     - The model carries the returns at every corner and prints each block's share. At ss_hot they are the second largest, after the switching pair's flicker noise, and the noise figure misses the specification there (design note on the noise figure at ss_hot).
     - The model's noise shares (row noise_figure, in signoff/pending at ss_hot).
   * - L4
     - The least mu, 1.034, lies at the sweep's 10 GHz end, a passive floor.
     - misleads lna_stability
     - The stability bench runs on the extracted core and also prints the least mu from 1 to 5 GHz and the frequency of the overall least.
     - stability: least mu 1.031 at 10 GHz over the four corners, 1.044 or more from 1 to 5 GHz (rows lna_stability_band and lna_stability_where).
   * - L5
     - The LO's duty imbalance passes M3's 1 MHz IM2 beat to the IF and gives about 8 mV of IF offset.
     - misleads iip3 and costs its margin
     - The LO buffer's stages are coupled through MIMs, so the second stage switches at the zero crossings (design note on the symmetric LO drive). The model carries M3's beat and the switching pair's square term through the switching function's mean, and reads its tones at -30 dBm, where the 1 MHz line's slope is near 3.
     - feedthrough: mean IF offset 1.12 mV and sigma 1.61 mV over 20 samples at tt (9.70 mV and 1.95 mV before). ``make two_tone`` at tt reads -11.61 dBm at 1 MHz with -30 dBm tones, against -11.7 dBm from the model (design note on the two-tone run).
   * - L6
     - When test_mon rises, vb_lna shares charge with the monitor load, and the gain settles within 0.1 dB only after about 0.6 us.
     - minor, undocumented mode change
     - The datasheet states the settling after each change.
     - ``make mode_change``: 676 ns after test_mon at tt and 768 ns at ff_cold, the slowest corner, and 250 ns after test_loop, which is the method's own resolution (design note on the mode change).
   * - L7
     - The LO swing, the loopback fall and the gain had little margin for the drawn core's capacitance.
     - costs margin
     - The switch gate nets are short (about 9 fF of wiring each). Every core row runs on the extracted core at every corner in CI.
     - conv_gain, loopback, s11, stability, injector_nf, feedthrough and the mismatch rows on the extracted core. Least LO swing 0.871 V over the sweep (sf_v162_tm40_rlow_clow).
   * - L8
     - The skewed process corners are worse for the gain: 15.31 dB at fs, 1.62 V, 105 C, res low, cap high.
     - blocks conv_gain
     - The sweep covers ss, ff, sf and fs. On the drawn core fs at that point reads 17.11 dB.
     - ``make corners`` and the worst corners in signoff/crossings.toml.
   * - L9
     - The sweep's least gain was 14.53 dB and its spread 6.52 dB, at fast, hot and low supply.
     - blocks conv_gain and the spread
     - The fall comes from gm per unit current at 105 C (the PTAT reference raises the currents 1.26 times while mobility falls), M3's drain voltage at 1.62 V, and the tank at the cap corners. Ls of 0.55 nH, the retuned Lg and Ld and a faster LO buffer lift the least gain to 16.61 dB on the drawn core with a spread of 5.75 dB. The 16.5 dB aim is met, and the 5.5 dB aim is not, and the attempts are recorded in the note on the gain spread attempts.
     - signoff/crossings.toml (rows crossing_gain and crossing_gain_mismatch, goal crossing_spread_db). The 20 mismatch samples at the least corner range from 16.34 to 16.75 dB.

4. The noise revision
---------------------

The first revision of the noise figure (current bled into the tail) was read by hand, and its failing cases were run on the schematic core with ideal probes that are not part of the design (a 1 mV, 3 MHz source in series with a switch gate, a current drawn into the tail, a capacitor on the tail). The architecture was then rewritten around a tuned LO stage driving the switch gates directly, read again, and tried once with trial sizes. The cases below are those of the design review of the architecture, section 3, that this revision answers. B1, B4, B7 and B8 concern the input range, the power by block and the release documents and are not yet covered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B2
     - 1 mA bled into the tail lowered the measured gate-to-IF transfer by only 1.75 to 2.0 dB, so the worst sweep corner would still read about 11.7 dB.
     - blocks noise_figure
     - No bleed. The second LO stage has a tuned load, a centre-tapped coil tapped at vdd, and its drains drive the switch gates directly, so the 3 kohm returns and the coupling MIMs are gone and the gates see the coil's few ohms at the IF. The switches have six times the gate area.
     - ``make model_corners``: the noise figure is at most 8.17 dB (ff_v162_t105_rlow_clow) against 12.79 dB before, and 6.28 dB at tt, so every corner holds the 9.5 dB aim (2026-12-25, extracted core).
   * - B3
     - A budget that scales every share as (I_sw / S)^2 overstates what a smaller switched current buys.
     - costs noise margin
     - Each source is budgeted by its own path. The model prints the shares of the switches, their gate resistance, the tank coil, the LO buffer and the loads apart.
     - The model's shares at every sweep corner (noise_sources.csv of each run). At ff_v162_t105_rlow_clow the two switches hold 1.03 of the noise factor, the LO buffer 0.07 and the tank coil under 0.01, in units of the antenna's own share.
   * - B5
     - The frozen-phase transfer from a switch gate misses the tail's capacitance and the mean switch current, so the model could read the noise up to 2 dB low.
     - misleads noise_figure
     - The model bench runs an injection transient at each corner (1 mV, 3 MHz in series with one switch gate, RF off) and scales the low-frequency noise of every source at the switch gates by the injected transfer over the frozen phases' own. The injection reads slightly under the frozen phases, not 2 dB over, because the frozen average also holds the phases with one switch fully on, where M3's output conductance passes 0.15 to 0.19 V/V. The injected figure is used.
     - The model bench at each CI corner prints switching_transfer_vv and switching_transfer_ratio_db. -0.26 dB at tt, +0.02 dB at ss_cold, -0.45 dB at ss_hot and -0.55 dB at ff_cold (`signoff sim signoff/dolmen_rx.toml model` on 2026-12-25).
   * - B6
     - A bleeder from vdd would leave saturation at the LO peaks.
     - none
     - Not a fault, and the design has no bleeder.
     - The review's injection runs.
   * - C1
     - With the gates DC-coupled to the coil, holding each frozen phase through coupling MIMs makes every phase a crossing, so eta goes to zero.
     - blocks model_gain, noise_figure and iip3
     - Each phase is held by a DC source in series with each half of the tank coil, set from the gate's transient voltage less vdd and corrected once for the coil's I R, with lo_in at the level whose second-stage split matches the transient's. The gates land within 0.3 mV of the transient. At the split's extremes lo_in cannot reach the transient's split at DC, which moves only the LO buffer's own noise state (0.005 of the noise factor or less).
     - The model's gain_error_db: 0.24 to 0.66 dB at the four corners of the specification, and up to 1.40 dB at the hot, fast corners of the sweep, which signoff/pending lists (design note on the model gain at the hot corners).
   * - C2
     - A row holding the frozen-phase transfer within 1 dB of the injected one, or a ratio applied to every source behind M3, would fail or mislead.
     - blocks that row, or misleads noise_figure
     - No such row. Only the low-frequency noise at the switch gates takes the injected transfer. The IF loads keep their frozen-phase figures, and the switches' white noise keeps its power average over the phases, since it folds in from every LO harmonic's sidebands.
     - The model bench's printed ratio at each CI corner.
   * - C3
     - Four times the switches' area leaves the switching-instant shares over their budget of 2.5 at the worst corner.
     - costs noise margin
     - The switches are 96 um by 0.6 um in 24 fingers each, six times the first pair's area. The switch replica in the bias has the same W/L ratio to the switches as before (6 um by 0.6 um), so M3's drain still tracks it.
     - ``make model_corners``: the switching-instant shares are 1.1 at the worst corner against their budget of 2.5. bias: mirror error at most 8.47% over the sweep (sf_v162_tm40_rlow_clow), after M3's replica went to 1/25.6.
   * - C4
     - Half of 1.75 mA leaves the LO at 0.79 to 0.84 V at ss_cold and ff_cold.
     - costs the LO swing row's margin
     - The second stage has 20 reference copies (2 mA at tt). The tank MIM keeps the resonance above the LO at both cap corners (design note on the edge of the LO tank's tuning).
     - conv_gain's lo_swing_v over the sweep: least 0.918 V at sf_v162_tm40_rlow_clow, 1.44 V at tt.
   * - C5
     - The larger switches' gate resistance loads the tank, and neither the models nor the merged extraction hold it, so the LO swing would read high.
     - misleads lo_swing_v and the slope
     - Every finger is fed from both ends through poly bars and metal 4 tracks (1.98 and 2.02 ohm per switch from the drawn geometry, design note on the switching pair's gate feed). rx_top holds 2.0 ohm in series with each switch gate, so every bench reads the LO beyond it.
     - lo_step and conv_gain read lo_swing_v at the core's LO ports, behind the gate resistance.
   * - C6
     - The tank swings the second stage's drains about 0.6 V above vdd, which put 2.35 V across M9 and M10 at 1.98 V and 105 C.
     - blocks the device-voltage budget
     - Cascodes M12 and M13 with their gates at vdd carry the swing, and the pair's gates sit at 0.78 vdd (design note on the device voltages of the tuned LO stage).
     - device_voltage in signoff/crossings.toml at its five 1.98 V corners, at most 1.95 V. The sweep's largest is 1.77 V, across a cascode at fs_v198_t105_rhigh_chigh.
   * - C7
     - The larger switches raised the gain, more at the highest corner, and widened the spread by about 1.3 dB.
     - blocks the spread row
     - The tank's common mode was the cause (design note on the common mode of the LO tank), so the coil is centre-tapped and the tank MIM differential. The IF load was then trimmed to five 553 ohm units a side to bring the gain back to its earlier centre.
     - ``make corners``: least gain 16.88 dB (ss_v162_tm40_rlow_clow), highest 22.63 dB (ff_cold), spread 5.75 dB against 5.90 dB before. The 5.5 dB aim is not met (signoff/pending, design note on the gain spread attempts).
