# Loopback window over the 64-corner sweep

## 1. Observation

The 64-corner sweep gave the loopback coupling a fall of 2.13 dB from tt at ff, 1.62 V, 105 C, res low and cap low, and a rise of 1.59 dB at ss, 1.98 V, 105 C, res high and cap high, against -24.01 dB at tt. The limit is 2 dB and the aim 1.8 dB either way.

## 2. Cause

The coupling follows C_inj, and a 4.12 um MIM moves by +16.5% and -15.4% at the cap corners, because the kit's corner moves its edge (dw) as well as its area. With tt devices the cap corners alone gave -1.67 dB and +1.48 dB (an ac copy of the loopback bench, which reads g1 in both modes, agreed with the loopback bench's fall and rise to 0.02 dB). That is 3.15 dB of the 3.6 dB that the aim allows, and it is lopsided in dB. The ff devices take a further 0.2 to 0.5 dB off, through M1's input (its fT and Cgs set the real part and the tuning at g1), while ss devices add up to 0.2 dB.

## 3. Attempts

None of these was kept, because none brought the fall under 1.8 dB with tt near -24 dB.

| Attempt | tt (dB) | Fall (dB) | Rise (dB) | Cost |
|---|---|---|---|---|
| first circuit, Lg 7.25 nH, Ls 0.683 nH | -24.07 | 2.14 | 1.59 | |
| Ls 0.85 nH | -23.74 | 2.09 | 1.59 | LNA gain -1.1 dB |
| Lg 7.75 nH, Ls 0.85 nH | -23.00 | 2.03 | 1.53 | LNA gain -1.4 dB, S11 -19.2 dB |
| Lg 8.75 nH, Ls 1.2 nH | -21.35 | 1.85 | 1.46 | LNA gain -3.7 dB, tt 2.7 dB off |
| Ls 0.55 nH (kept for gain) | -24.38 | 2.19 | 1.59 | |
| vb_cas raised 0.18 V (resistor under the cascode diodes) | -24.03 | 2.05 | 1.61 | |
| M1 and M3 currents +10% | -23.97 | 2.16 | 1.59 | |
| C_inj as two 5.8 um MIMs in series (drawn core) | -24.32 | | | cap corners -1.56 dB and +1.39 dB |

The table is from the ac copy of the bench at tt and at the two corners named above. A larger Lg detunes the input, which lowers the share of M1's fT in the coupling, but the level at tt moves with it. Bias changes move M1's fT by a few percent and the coupling by under 0.1 dB. Two MIMs in series each have a smaller edge share, which narrows the cap corners by 0.2 dB, but the middle node has no DC path and, once drawn, a bottom-plate capacitance of its own.

## 4. Status

The window stays near its first value. With Ls of 0.55 nH, kept for the gain, the sweep gives -24.37 dB at tt, a fall of 2.16 dB at ff_v162_t105_rlow_clow and a rise of 1.62 dB at ss_v198_tm40_rhigh_chigh, so six corners (all ff with cap low) are past the specification's 2 dB. The injector is part of the drawn core, so the remaining lever is C_inj itself, a MIM whose edge share is small enough for the cap corners alone to leave room for the ff devices. On the schematic the row was unmet, and the figures are in the crossing runs document, section 6. Section 5 below gives the drawn core.

## 5. On the drawn core

On the extracted core, with Lg of 5.8 nH and Ld of 0.64 nH, tt read -26.8 dB and the fall and rise stayed near 2.0 dB and 1.5 dB over Lg from 5.6 nH to 6.2 nH and Ls from 0.45 nH to 0.65 nH (falls of 2.00 to 2.10 dB at ff_v162_t105_rlow_clow). C_inj went from 36 fF to 50 fF, and then to 53 fF (4.12 um by 6.15 um) with the final Lg of 5.6 nH, to hold tt at -24.0 dB, and its smaller edge share gained about 0.05 dB. The final `make corners` on 2026-12-24 gives -24.06 dB at tt, a fall of 1.97 dB at ff_v162_t105_rlow_clow and a rise of 1.54 dB at ss_v198_t105_rhigh_chigh, so every corner is within the specification's 2 dB, and five corners (all ff with cap low) lie past the 1.8 dB aim. With the revised LO buffer the same day's `make corners` gives a fall of 1.96 dB at the same corner and a rise of 1.55 dB, and four corners (all ff at 105 C with cap low) lie past 1.8 dB.

## 6. With the tuned LO stage

The final `make corners` on 2026-12-25 with the tuned LO stage gives -24.09 dB at tt, a fall of 1.95 dB at ff_v162_t105_rhigh_clow and a rise of 1.52 dB at ss_v198_t105_rhigh_chigh. Four corners, all ff at 105 C with cap low, lie past the 1.8 dB aim (1.85 to 1.95 dB), as before. The LO stage does not enter the coupling, which is the ratio of two paths through the same mixer.
