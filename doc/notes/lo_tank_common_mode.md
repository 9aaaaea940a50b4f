# Common mode of the LO tank

## 1. Observation

With a 6 nH coil from vdd to each switch gate and a tank MIM from each gate to vss, the gm_sizing bench at tt read the chosen M3 width 0.47 dB below the best of its sweep (limit 0.2 dB). The gain to M3's drain rose monotonically to the sweep's widest point (800 um), and conv_gain at tt rose to 23.14 dB from 21.21 dB. A differential MIM between the gates restored the maximum at 250 um, but with separate coils the LO-alone transient then put 1.95 V across the cascodes at ss_cold, and the swing collapsed to 0.61 V at ss, 1.62 V, -40 C with cap high.

## 2. Cause

Single-ended tank capacitors tune the gates' common mode to the LO as well as their difference. The RF current at the tail reaches both gates through the switches' gate-source capacitance, which is six times larger than before, and the common-mode tank bootstraps it away at 2.45 GHz. The tail then loads M3 less, and a wider M3 gains more than its input loses at d2, so the joint sizing moved. With only differential capacitance, the common mode of two separate coils resonates near 3.3 GHz with little damping, between the RF and twice the LO, and the tail's ripple at twice the LO drives it through the same capacitance.

## 3. Fix

One centre-tapped coil (6 nH a side in the differential mode, halves coupled with k of 0.7, tap at vdd) replaces the two coils, and two swapped MIMs of 6.25 um across lo_p and lo_n tune the differential mode. The common mode sees 1.06 nH and the device capacitance, so it stays low in impedance at the RF and at twice the LO.

## 4. Run

`signoff sim signoff/dolmen_rx.toml gm_sizing conv_gain --corner tt` on 2026-12-25, with the switches' sizes written into the earlier extraction, gives a shortfall of 0.00 dB at 250 um and 21.57 dB. The LO-alone transient at all 64 sweep corners gives at least 0.96 V of LO and at most 1.79 V on any device.
