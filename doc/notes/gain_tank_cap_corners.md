# Conversion gain: the tank at the MIM corners

## 1. Observation

The 64-corner sweep of conv_gain on the first circuit gave 14.53 dB at ff, 1.62 V, 105 C, res low and cap high, against 19.95 dB at tt. The LNA's gain to M3's gate (lna_gain) was 15.86 dB at tt and 13.34 to 14.94 dB at every one of the 64 corners, all of which have the MIMs at their low or high corner. A frequency sweep of the same gain (a private bench, 2.0 to 3.0 GHz) put its peak at 2.44 GHz at tt, at 2.57 GHz with tt devices and cap low, and at 2.32 GHz with cap high, where the gain at 2.451 GHz was 14.35 dB and 13.94 dB. At ff, 1.62 V, 105 C, res low and cap high the peak was 15.50 dB at 2.315 GHz and the gain in band 13.34 dB.

## 2. Cause

The tank at d2 is almost all MIM (the 5.45 pF tank capacitor and the 4 pF coupling to M3), so the cap corner moves its resonance by about 5.5% either way. Its loaded Q is near 6, not the 4 of the budget, as the loss at the cap corners shows. By hand, the coil's own loss is about 86 ohm in parallel, but M3's gate with Lsm looks like about 300 ohm in parallel, far lighter than planned, so the coil's Q of 8 sets the loaded Q. Each cap corner then costs 1.5 to 2.2 dB in band, and only tt sits on the peak. The 0.55 dB that the review named is the difference between the two cap corners. The tank was tuned for tt, so cap high lost 0.4 dB more than cap low with tt devices and 1.0 dB more in conv_gain at ff, 1.62 V and 105 C (14.53 against 15.56 dB), where the resonance sits lower still.

## 3. Fix

Ld is 0.685 nH in place of 0.7 nH, which centres the tank between the cap corners at the lowest corners of the sweep (ff, 1.62 V, 105 C, res low), where they now give 16.10 and 16.20 dB. At the highest corners cap high now leads by 0.37 dB (21.95 against 21.58 dB at ff, 1.98 V, -40 C, res high), because the resonance moves up when cold. The loss at both cap corners stays, since neither Ld nor Lsm can lower the loaded Q (Lsm from 1.0 to 3.0 nH left the loss at 1.71 to 1.80 dB, with the tank retuned each time). A smaller tank MIM with a larger Ld would lower it, which is a change to the drawn LNA. With the tank MIM at 2.7 pF and Ld at 1.29 nH the loss at the cap corners fell from 1.71 dB to 1.17 dB and the LNA's gain rose by 4.0 to 4.5 dB, which Lsm of 3 nH then trades for a smaller spread of the transconductor.

## 4. Run

A sweep of Ld with lna_gain at tt, cap low and cap high (signoff sim, private configuration with `--at ind_ld`) gave equal gain at 0.6945 nH with tt devices. conv_gain at the twelve lowest and eight highest corners of the first sweep then gave 0.685 nH for the lowest corners. The whole sweep after the change is recorded in the crossing runs document, section 6.
