dolmen-rx datasheet
===================

1. Design
---------

dolmen-rx is a 2.45 GHz receive front end for a Bluetooth-class radio on SKY130. It converts an antenna signal in the band from 2.40 to 2.48 GHz (2.451 GHz nominal) to a differential IF at 2 MHz, with the LO 2 MHz below the RF (2.449 GHz nominal) from a 0 dBm bench LO. An inductively degenerated cascode LNA drives the transconductor of a single-balanced current-commutating mixer, whose switching pair is driven by a two-stage LO buffer. Its first stage is a CML pair with resistor loads, and its second a cascoded pair whose drains carry a tuned load, a centre-tapped coil and a MIM, and drive the switch gates directly. A loopback injector couples a tester tone from a test pin into the LNA gate, and a mirror network fed by one PTAT reference current biases every block.

The receiver is built from the blocks shown below.

.. code-block:: text

                  Lg                        rx_core
    rf_in ──pad──UUU── rf_g ─[ lna ]── d2 ──[ gm_stage ]── tail ──[ switch_pair ]── if_p, if_n
                              │ g1 │ s1   │ Ld to vdd  │ s3          │ lo_p, lo_n (DC, tank)
    test_in ──[ injector ]────┘    Ls     (tank)       Lsm         [ lo_buffer ]── lo_in
    test_loop, test_mon ─┘ └── mon                                    │ vb_lo, Llo tapped at vdd
    iref ──[ bias ]── vb_lna, vb_cas (lna, injector), vb_gm (gm_stage), vb_lo (lo_buffer)

The LNA works into a low-impedance tank at d2, loaded by the loss of Ld and by the input of the transconductor, so the LNA gives most of the gain up to M3's gate and the mixer the rest. The LNA input width W1 is set at the minimum of the LNA noise figure with the cascode device counted. The transconductor width W3 is set at the maximum of the gain to its drain at a fixed 3 mA, where its loading of the tank is traded against its transconductance. No block is self-biased, so the receiver needs no start-up circuit.

The drawn core, rx_core, holds the LNA, the transconductor, the switching pair and the injector. The LO buffer and the bias network lie outside it. The coils are lumped models with a Q of 8, each with a series resistance of 2 pi (2.45 GHz) L / 8 that also carries DC, and they are placed off the core. The LO stage's coil is centre-tapped, its halves coupled with k of 0.7, and its Q of 8 is that of the differential mode. Their values in the schematic are given in the following table.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Value
     - Role
   * - Lg
     - rf_in and rf_g
     - 5.6 nH
     - input match, in series with the gate
   * - Ls
     - s1 and vss
     - 0.55 nH
     - LNA source degeneration
   * - Ld
     - vdd and d2
     - 0.643 nH
     - LNA tank
   * - Lsm
     - s3 and vss
     - 1.5 nH
     - transconductor source degeneration
   * - Llo
     - lo_p and lo_n, tapped at vdd
     - 6 nH a side
     - LO tank at the switch gates

2. Pins
-------

The top level, rx_top, has the pins listed below. The testbenches drive each input through the source impedance given and load each output as stated, and every figure of this datasheet holds for these conditions.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Testbench source or load
   * - rf_in
     - input
     - antenna port, 2.40 to 2.48 GHz
     - 50 ohm source, 100 fF pad
   * - lo_in
     - input
     - LO, 0 dBm available, 2.449 GHz, AC-coupled high-impedance gate
     - 50 ohm source, 100 fF pad
   * - if_p, if_n
     - output
     - differential IF at 2 MHz, DC level near vdd - 0.2 V
     - 10 kohm differential, 0.5 pF on each side
   * - test_in
     - input
     - loopback tone, -40 dBm available
     - 50 ohm source, 100 fF pad
   * - test_loop
     - input
     - 1 connects the injector (loopback)
     - CMOS level through 1 kohm, 100 ps edges
   * - test_mon
     - input
     - 1 routes vb_lna to mon (bias monitor)
     - CMOS level through 1 kohm, 100 ps edges
   * - mon
     - output
     - DC monitor of the LNA bias
     - 1 Mohm with 10 pF
   * - iref
     - input
     - reference current, sunk by the bias diode
     - 100 uA x T / 300.15 K (PTAT), 1 Mohm in parallel
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - 1 ohm in series with vdd; vss is the ground of every source and load, with no series resistance

With resistance in the vss line the loopback ratio at ff, 1.62 V, 105 C falls past the specification's 2 dB.

The reference current is PTAT, as the SoC's bias generator supplies it. A temperature-independent current is covered by the application note in section 9. The LO input is left unterminated, so the 0 dBm source puts its open-circuit amplitude of 0.63 V peak on the buffer gate, which steepens the LO edges and lowers the LO path's noise at the IF.

3. Modes
--------

The two test bits select the mode as the following table gives. The receive mode is the normal operation of the radio.

.. list-table::
   :header-rows: 1

   * - test_loop
     - test_mon
     - Mode
     - Operation
   * - 0
     - 0
     - receive (normal)
     - The injector's series gate is open and its shunt holds the coupler's switched node at vss. mon is disconnected.
   * - 0
     - 1
     - bias monitor
     - vb_lna is routed to mon through a transmission gate while the receiver keeps receiving.
   * - 1
     - 0
     - loopback
     - The tone at test_in is coupled into g1 through the MIM C_inj, with the antenna port terminated in 50 ohm by the tester.
   * - 1
     - 1
     - loopback and monitor
     - Both of the above.

In loopback the production tester applies a -40 dBm tone at 2.451 GHz to test_in and reads the IF. The screened figure is the loopback coupling, which is the IF amplitude in loopback divided by the antenna-path conversion gain and by the amplitude that the tone gives across 50 ohm (3.16 mV). It is set by design to -24 dB at tt, and the specification holds it within 2 dB of its value at tt at every corner. The coupler is a capacitor alone, so the figure follows the MIM's tolerance and not a resistor and a MIM that move apart.

The coupler's switched node sits at 0 V DC in both states of test_loop, so a change of mode injects no charge into g1. The monitor gate connects the LNA's bias line to the external 1 Mohm load, and the project holds the resulting change of the LNA current to 1% or less. The settling of the IF after a change of mode is given in section 4.

4. Electrical characteristics
-----------------------------

Every row of the specification and of the project is listed below with its least, typical (tt) and greatest figure over the corners of its configuration and the corner where it is worst. The tables are generated by doc/characteristics.py from the values that ``signoff run`` wrote for each configuration in the CI run of 2026-12-25 (clean clone, ``.ci/run``). The core rows run on the extracted core with the LO buffer and the bias network on their schematics, and the sizing rows on the block schematics. The rows from the model are marked so, and the noise figure is an estimate from ``.noise``. These are the corners that CI runs; the worst of each row over the 64-corner sweep, which sets the margins, is in section 8.

.. include:: characteristics.rst

S11 over the band is plotted below at the specification's four corners. The curves were drawn by doc/plot_s11.py from ``signoff sim signoff/dolmen_rx.toml s11 --corner tt,ss_cold,ss_hot,ff_cold`` on 2026-12-24 (extracted core), before the tuned LO stage, and have not been drawn again. The worst figure then was -12.28 dB at ss_cold, and the CI run of 2026-12-25 gives -12.27 dB there.

.. image:: s11.png

The conversion gain over the band, with the IF held at 2 MHz, is plotted below at tt and at the corners of least and most gain. The curves were drawn by doc/plot_gain_frequency.py from meas/gain_frequency.py (conv_gain runs at 2.400, 2.420, 2.451, 2.460 and 2.480 GHz) on 2026-12-24, extracted core, revised LO buffer, before the tuned LO stage, and have not been run again. The tank detunes in opposite directions at the two corners, so the spread over the corners is 6.89 dB at 2.40 GHz against 5.01 dB at 2.451 GHz, where the specification sets its 6 dB. With the tuned LO stage the gain at ss_cold falls below 16 dB at the lower band edge. The specification sets its 16 dB at 2.451 GHz.

.. image:: gain_frequency.png

The IF settles after a change of mode as the following table gives. The figures come from ``make mode_change`` on 2026-12-24 (tt and ff_cold, the slowest corner, extracted core, revised LO buffer), before the tuned LO stage, and have not been run again. Each is the time from the change to the last reading of the 2 MHz amplitude outside 0.1 dB of its final value, read in a sliding window of one IF period, so 244 ns is the reading of an instant step.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ff_cold
     - Largest excursion
   * - test_mon rises (receive to monitor)
     - 676 ns
     - 768 ns
     - -1.73 dB
   * - test_loop rises (monitor to loopback)
     - 250 ns
     - 251 ns
     - -0.10 dB

When test_mon rises, vb_lna shares its charge with the monitor load and falls to about 0.15 V within 1 ns. The mirror restores it in under 90 ns, and g1 follows through its 24 kohm bias resistor and the 5 pF DC block, which sets the settling.

5. Noise figure
---------------

The SSB noise figure is an estimate by the model from ``.noise``, referred to a 290 K source at every corner. ngspice has no periodic noise analysis, so the switching pair, its gate resistance, the tank coil, the loads and the LO buffer are read at 32 frozen LO phases, and the blocks ahead of the pair at the IF and at both sidebands of the LO's odd harmonics up to the seventh. The transfer of a low-frequency voltage at a switch gate to the IF comes from an injection transient at each corner. The method is given in the README's model section.

The figure at the specification's four corners and at the worst sweep corners is given below, from the model bench (``signoff sim signoff/dolmen_rx.toml model`` at the four corners and meas/corners.py with the model bench at all 64 sweep corners, as ``make model_corners`` runs it, both on 2026-12-25, extracted core, tuned LO stage). The specification's limit is 10 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - SSB noise figure (dB)
     - Switching efficiency eta
     - Injected over frozen transfer (dB)
   * - tt
     - 6.28
     - 0.900
     - -0.26
   * - ss_cold
     - 6.54
     - 0.917
     - +0.02
   * - ss_hot
     - 7.19
     - 0.782
     - -0.45
   * - ff_cold
     - 5.51
     - 0.943
     - -0.55
   * - ff_v162_t105_rlow_clow
     - 8.17
     -
     -
   * - ff_v162_t105_rhigh_clow
     - 8.07
     -
     -
   * - fs_v162_t105_rlow_clow
     - 7.78
     -
     -

Every one of the 64 sweep corners holds 10 dB, the highest at 8.17 dB, and every cold corner reads under 6.6 dB. Over the same sweep the model's least IIP3 is -11.52 dBm (ff_cold), and its gain agrees with the transistors within 1 dB except at seven fast and slow-fast corners at 105 C, up to 1.40 dB at ff_v162_t105_rhigh_chigh (design note on the model gain at the hot corners).

The noise factor's shares at the four corners are plotted below, drawn by doc/plot_noise_shares.py from the noise_sources.csv files of the CI run. The antenna's own share in the signal band is the inverse of the noise factor. At every corner the LNA's input device, Lg's loss and the antenna's image band lead. The switching pair's share, which set the figure before the tuned LO stage, is 1.03 of the antenna's own share at the worst sweep corner.

.. image:: noise_shares.png

6. Linearity
------------

The IIP3 is given by the model for two tones of -30 dBm at 2.451 and 2.452 GHz, read at the 1 MHz IM3 line, with M1's, M3's and the switching pair's third-order products cascaded and M3's 1 MHz beat passed to the IF by the LO's duty imbalance. The two-tone transistor run (``make two_tone`` on 2026-12-24, rx_top with the extracted core and the revised LO buffer, tones at -30 and -40 dBm, 2 us window after 800 ns) is given beside it in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 1 MHz line (dBm)
     - Model, third-order cascade alone (dBm)
     - Transistors, 1 MHz, -30 dBm tones (dBm)
     - Transistors, 1 MHz, -40 dBm tones (dBm)
     - Transistors, third-order part (dBm)
   * - tt
     - -11.69
     - -11.00
     - -11.61
     - -11.57
     - -11.6
   * - ss_cold
     - -10.07
     - -9.55
     -
     -
     -
   * - ss_hot
     - -15.10
     - -12.58
     - -14.57
     - -16.31
     - -13.6
   * - ff_cold
     - -12.80
     - -12.22
     -
     -
     -

The table is from the LO buffer before the tuned stage. With the tuned LO stage the model reads -9.88 dBm at tt, -9.16 dBm at ss_cold, -8.96 dBm at ss_hot and -11.52 dBm at ff_cold (CI run of 2026-12-25, section 4), and the two-tone transistor run has not been made again on it, so the model's agreement with the transistors is not known for the tuned LO stage.

The model's cascade gives each stage's intercept referred to the antenna. At tt M1 reads +2.5 dBm, M3 -8.7 dBm and the switching pair -6.7 dBm, and at ss_hot the pair falls to -11.1 dBm as the LO slows. With the earlier LO buffer, at ss_hot the second-order part of the 1 MHz line is large, so the reading depends on the tone level (slope 2.60 between -40 and -30 dBm on transistors, 2.56 in the model), and the least figure over the tone levels run is -16.31 dBm, which holds the specification's -18 dBm.

With the earlier LO buffer, at tt the model reads 0.08 dB under the transistors at the 1 MHz line with the same tones, and at ss_hot 0.53 dB under. The plot below shows the wanted lines and both IM3 lines against the tone level at the two corners, drawn by doc/plot_two_tone.py from the same run.

.. image:: two_tone.png

7. LO feedthrough and IF offset over mismatch
---------------------------------------------

The untrimmed LO at the IF and the IF offset are read by the feedthrough bench over 20 fixed-seed mismatch samples at tt, on the extracted core, in the CI run of 2026-12-24 (rows lo_feedthrough, if_offset_mean and if_offset_sigma of section 4). The revised LO buffer drives the switch gates symmetrically, so the systematic offset without mismatch is 0.12 mV at tt (8.25 mV with the first buffer), and the mean over the samples is 1.12 mV with a sigma of 1.61 mV. The LO reads -23.3 to -21.6 dBV at the IF over the samples. The LO step bench shows that a 1 mV step at lo_in moves the IF by 0.046 mV or less at every corner (row lo_path_dc).

With the tuned LO stage, in the CI run of 2026-12-25, the LO at the IF is -22.3 to -20.8 dBV over the 20 samples, and the IF offset's mean is -0.82 mV with a sigma of 1.05 mV.

8. Corners
----------

The specification's four corners pair supply, temperature and the passive corners one way each (tt; ss_cold ss 1.62 V -40 C res and cap low; ss_hot ss 1.62 V 105 C res and cap high; ff_cold ff 1.98 V -40 C res and cap high). A sweep of all 64 combinations of process (ss, ff, sf, fs), supply, temperature, res and cap finds each core row's worst corner on the drawn core. With the tuned LO stage it was run on 2026-12-25 (``make corners`` and ``make model_corners``, doc/crossings.rst, section 8), and signoff/crossings.toml holds its worst corners beside those of the earlier LO buffers, which CI runs. Every row that the sweep holds is worst over its 64 corners and tt as the following table gives. These are the figures to read as the design's margins, and section 4 gives the corners that CI runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the sweep
     - Corner
     - Source
     - Run
   * - Conversion gain, least
     - 16 dB or more
     - 16.88 dB
     - ss_v162_tm40_rlow_clow
     - extracted core
     - make corners
   * - Conversion gain, greatest (stretch, printed)
     - 22 dB or less
     - 22.63 dB
     - ff_cold (ff_v198_tm40_rhigh_chigh)
     - extracted core
     - make corners
   * - Gain spread
     - 6 dB or less
     - 5.75 dB
     -
     - extracted core
     - make corners
   * - S11, 2.40 to 2.48 GHz
     - -7 dB or better
     - -10.96 dB
     - ff_v162_t105_rlow_clow
     - extracted core
     - make corners
   * - Least mu, 0.1 to 10 GHz
     - 1 or more
     - 1.028
     - ss_v198_tm40_rlow_chigh
     - extracted core
     - make corners
   * - SSB noise figure (estimate)
     - 10 dB or less
     - 8.17 dB
     - ff_v162_t105_rlow_clow
     - model
     - make model_corners
   * - IIP3, IM3 at 1 MHz
     - -18 dBm or more
     - -11.52 dBm
     - ff_cold
     - model
     - make model_corners
   * - Model gain against transistors
     - 1 dB or less
     - 1.40 dB, not met at seven corners
     - ff_v162_t105_rhigh_chigh
     - model
     - make model_corners
   * - Loopback fall from tt
     - 2 dB or less
     - 1.95 dB
     - ff_v162_t105_rhigh_clow
     - extracted core
     - make corners
   * - Loopback rise from tt
     - 2 dB or less
     - 1.52 dB
     - ss_v198_t105_rhigh_chigh
     - extracted core
     - make corners
   * - Injector's added noise figure (stretch)
     - 0.3 dB or less
     - 0.113 dB
     - ff_v162_t105_rlow_chigh
     - block schematics
     - make corners
   * - Mirror error of M1 and M3
     - 10% or less
     - 8.47%
     - sf_v162_tm40_rlow_clow
     - extracted core
     - make corners
   * - LNA current change in monitor mode
     - 1% or less
     - 0.91%
     - ss_v162_tm40_rhigh_clow
     - extracted core
     - make corners
   * - LO at the switch gates, smaller peak
     - 0.8 V or more
     - 0.918 V
     - sf_v162_tm40_rlow_clow
     - extracted core
     - make corners
   * - Least M3 drain-source voltage
     - 0.3 V or more
     - 0.539 V
     - fs_v162_t105_rhigh_clow
     - extracted core
     - make corners
   * - Largest device voltage, switches and LO stage
     - 1.95 V or less
     - 1.77 V
     - fs_v198_t105_rhigh_chigh
     - extracted core
     - make corners

The model's gain error passes 1 dB at seven corners at 105 C, which signoff/pending lists (design note on the model gain at the hot corners). The 20 mismatch samples of the gain at ss_v162_tm40_rlow_clow span 16.28 to 17.34 dB in the CI run of 2026-12-25.

9. Application note: constant reference current
-----------------------------------------------

The receiver is specified with a PTAT reference. With a 100 uA reference that does not follow temperature, each corner was run once with ``make constant_current`` on 2026-12-24 (``--at iref_ptat=0``, extracted core, revised LO buffer, before the tuned LO stage, not run again since), with the PTAT reference beside it from the same target. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, constant (dB)
     - Gain, PTAT (dB)
     - LO swing, constant (V)
     - M3 Vds, constant (V)
   * - tt
     - 21.21
     - 21.21
     - 1.145
     - 0.617
   * - ss_cold
     - 18.72
     - 17.44
     - 1.033
     - 0.483
   * - ss_hot
     - 18.78
     - 19.33
     - 0.935
     - 0.472
   * - ff_cold
     - 23.52
     - 22.45
     - 1.275
     - 0.744

With the constant reference the cold corners gain 1.1 to 1.3 dB and ss_hot loses 0.55 dB, so the spread over the four corners narrows from 5.01 dB to 4.80 dB. ff_cold then reads 23.5 dB, over the 22 dB that the project's gain_top row prints, and every row of the specification that these benches carry still holds. Power at tt is 21.51 mW with either reference, since both are 100 uA at 27 C.

10. Layout
----------

The core, rx_core, is drawn in Magic by layout/rx_core.tcl from the kit's device generators and measures 293.5 um by 86.9 um. It holds the LNA, the transconductor, the switching pair (a cross-coupled quad of two rows of 24 fingers with a dummy at each row end, every finger's gate fed from both ends) and the injector. signoff/rx_core.toml holds its DRC (zero errors) and LVS (match) in CI, and the models configurations simulate its extraction with the parallel fingers merged (README, section 2). The picture below is drawn by doc/plot_layout.py from the GDS that ``make layout`` builds.

.. image:: rx_core_layout.png

The design has no logic, so there is no logic flow, no logic fault and no slack.
