# Conversion gain at fast, hot, low supply

## 1. Observation

The lowest corner of the 64-corner sweep was ff, 1.62 V, 105 C, res low and cap high, at 14.53 dB. There the LNA gave 13.34 dB to M3's gate and Gm3 was 21.4 mS, against 15.86 dB and 24.5 mS at tt. The ten lowest corners all had res low, nine of them at 1.62 V and eight at 105 C. The highest was 21.05 dB at ff, 1.98 V, -40 C, res high and cap low.

## 2. Cause

The bias is not at fault. An operating point at the lowest corner put M1 at 5.60 mA (44.5 times iref) and M3 at 3.69 mA (29.3 times), within 2.3% of their shares. The PTAT reference raises both currents by 1.26 at 105 C while the mobility falls, so both devices move towards strong inversion. M3's gm over its current fell from 13.5 /V at tt to 10.1 /V there (11.3 /V with ss devices at the same conditions), and M1's from 14.5 /V to 10.8 /V. The LNA's gain and M3's input resistance both follow fT, and the tank detunes at cap high (see the note on the tank at the MIM corners).

More current does not buy the gain back where it is lowest. With M1's and M3's feeds 10% wider, conv_gain rose from 14.53 to 14.56 dB at the lowest corner but from 21.05 to 21.41 dB at the highest. At 1.62 V and 105 C the mixer has run out of room: more current lowers the IF and M3's drain (M3 Vds 0.436 V to 0.411 V) and the conversion through the switches falls by as much as Gm3 rises. The supply moves the gain by 1.4 dB at ff and 105 C (14.53 dB at 1.62 V, 15.95 dB at 1.98 V). The 10% of current gave 0.22 dB more LNA gain and 0.18 dB more Gm3 there, while 1.98 V, with 6 to 7% more current, gave 0.48 dB and 0.76 dB, so most of it comes through M3's drain voltage (0.49 V against 0.78 V), which follows vdd because the switch gates return to vdd. With the reference mirror lengthened from 1 to 2 um the currents still rose 5.0% from 1.62 to 1.98 V (5.8% before), so the mirror's supply dependence is a small part of it.

The LO buffer sets part of the switching loss at 105 C. A larger LO source (0.5 to 1.0 V EMF) changed nothing, since the buffer limits, but its second stage did: loads of 1.1 kohm in place of 850 ohm lost 0.39 dB at the lowest corner, and 36 tail copies in place of 30 gained 0.06 dB.

## 3. Fix

The second stage of the LO buffer has 38 reference copies and loads of about 680 ohm, so it keeps the same I R drop at 105 C and drives the switch gates harder. With the recentred tank and Ls of 0.55 nH (below), the gain rises at every corner. Lower replica currents to pay for the buffer were tried and dropped: 4% less in M1's and M3's feeds took the mirror error to 9.5% at ss_cold.

Ls of 0.55 nH in place of 0.683 nH adds about 1 dB at every corner, with the match at -17.5 dB at tt and -15.4 dB or better at every sweep corner. The LNA replica's source resistor follows Ls (27.2 ohm). The mirror error is then 7.4% or less at the specification's four corners and 9.6% at worst over the sweep (fs, -40 C, res high, 1.98 V), where the first circuit gave 9.4%. Lsm was left at 1.5 nH: 1.0 nH added 1.2 dB to the product of LNA gain and Gm3 at the lowest corner but 1.6 dB at the highest, and 2 to 3 nH cut the spread of the transconductor but cost 1.3 to 3.6 dB.

## 4. Run

Operating points, lna_gain and conv_gain from signoff sim on private copies of the bias and LO buffer at the corners named. The first and the final sweeps are recorded in the crossing runs document, sections 5 and 6. After the change the lowest corner gives 16.10 dB (ff_v162_t105_rlow_chigh) and the highest 21.95 dB, so the 16 dB row holds everywhere, while the 16.5 dB and 5.5 dB aims are still missed, as the note on the gain spread attempts records. Power at tt is 21.80 mW.
