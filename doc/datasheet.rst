dolmen-rx datasheet
===================

1. Design
---------

dolmen-rx is a 2.45 GHz receive front end for a Bluetooth-class radio on SKY130. It converts an antenna signal in the band from 2.40 to 2.48 GHz (2.451 GHz nominal) to a differential IF at 2 MHz, with the LO 2 MHz below the RF (2.449 GHz nominal) from a 0 dBm bench LO. An inductively degenerated cascode LNA drives the transconductor of a single-balanced current-commutating mixer, whose switching pair is driven by a two-stage CML buffer. A loopback injector couples a tester tone from a test pin into the LNA gate, and a mirror network fed by one PTAT reference current biases every block.

The receiver is built from the blocks shown below.

.. code-block:: text

                  Lg                        rx_core
    rf_in ──pad──UUU── rf_g ─[ lna ]── d2 ──[ gm_stage ]── tail ──[ switch_pair ]── if_p, if_n
                              │ g1 │ s1   │ Ld to vdd  │ s3          │ lo_p, lo_n (AC-coupled)
    test_in ──[ injector ]────┘    Ls     (tank)       Lsm         [ lo_buffer ]── lo_in
    test_loop, test_mon ─┘ └── mon                                    │ vb_lo
    iref ──[ bias ]── vb_lna, vb_cas (lna, injector), vb_gm (gm_stage), vb_lo (lo_buffer)

The LNA works into a low-impedance tank at d2, loaded by the loss of Ld and by the input of the transconductor, so the LNA gives most of the gain up to M3's gate and the mixer the rest. The LNA input width W1 is set at the minimum of the LNA noise figure with the cascode device counted. The transconductor width W3 is set at the maximum of the gain to its drain at a fixed 3 mA, where its loading of the tank is traded against its transconductance. No block is self-biased, so the receiver needs no start-up circuit.

The drawn core, rx_core, holds the LNA, the transconductor, the switching pair and the injector. The LO buffer and the bias network lie outside it. The four coils are lumped models with a Q of 8, each with a series resistance of 2 pi (2.45 GHz) L / 8 that also carries DC, and they are placed off the core. Their values in the schematic are given in the following table.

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
     - 1 ohm in series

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

**PENDING.** This section will hold every row of the specification and the project's own rows with their worst corners, the S11 and conversion-gain curves over the band, the supply current and the IF settling after a change of mode.

5. Noise figure
---------------

**PENDING.** This section will hold the SSB noise figure referred to a 290 K source, estimated by the model from ``.noise``, and the noise that the injector adds in receive mode.

6. Linearity
------------

**PENDING.** This section will hold the IIP3 from the model with tones at 2.451 and 2.452 GHz and IM3 read at 1 MHz, and the two-tone run on transistors.

7. LO feedthrough and IF offset over mismatch
---------------------------------------------

**PENDING.** This section will hold the untrimmed LO-to-IF feedthrough and the IF offset over 20 fixed-seed mismatch samples at tt.

8. Corners
----------

**PENDING.** This section will hold the specification's four corners, the crossings and the 64-corner sweep, with the worst corner of each row.

9. Application note: constant reference current
-----------------------------------------------

**PENDING.** This section will hold the receiver's figures with a temperature-independent reference current in place of the PTAT one.

10. Layout
----------

**PENDING.** This section will hold the drawn core's picture, size, DRC and LVS, and the merged extraction from which its figures are simulated.
