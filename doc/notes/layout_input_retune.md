# Input and tank after extraction

## 1. Observation

The first extraction of the drawn core, with the coils of the schematic (Lg 7.25 nH, Ld 0.685 nH, Ls 0.55 nH), read S11 of -10.3 dB and an LNA gain to M3's gate of 14.7 dB at tt, where the schematic read -17.5 dB and 16.9 dB. At ff, 1.62 V, 105 C, res low, the conversion gain was 14.9 dB with cap high and 17.9 dB with cap low.

## 2. Cause

Magic's capacitances moved both resonances down. The input gains the bottom plate of Cin on rf_g (61 fF), 46 fF from g1 to vss and 99 fF from s1 to M1's drain, and d2 gains about 400 fF (278 fF to vdd from its met4 and met5 over the tank's bottom plates, 76 fF to vss and 40 fF to M1's drain). The tank then peaked below the band at cap high, and the input match moved off 2.45 GHz.

## 3. Fix

Both coils lie outside the drawn core and were retuned on the extracted core. Lg went from 7.25 nH to 5.8 nH, which puts S11 near its best (-14.5 dB at tt, Lg of 5.6 to 6.4 nH all under -13 dB). Ld went from 0.685 nH to 0.64 nH, where the cap corners at the lowest corner give 16.62 dB (cap high) and 16.44 dB (cap low) instead of 14.9 and 17.9 dB. The loopback then read -26.8 dB at tt, so C_inj went from 36 fF to 50 fF (4.12 um by 5.85 um, grown in one direction because a square of 4.9 um came within 1.34 um of the metal 3 beside it, rule capm.11), which returns it to -24.0 dB.

The first sweep of the drawn core with these values left its least gain at 16.30 dB (ff_v162_t105_rlow_clow), with cap low 0.12 dB under cap high, and its 20 mismatch samples there reached down to 16.003 dB. Lg then went to 5.6 nH, which adds about 0.35 dB at every corner and leaves S11 at -12.6 dB at tt, and Ld to 0.643 nH, which brings the two cap corners of the least-gain corner within 0.03 dB (16.64 and 16.62 dB in signoff sim). C_inj went to 53 fF (4.12 um by 6.15 um) to hold -24.0 dB at tt with the smaller Lg.

## 4. Run

signoff sim of s11, lna_gain and conv_gain on signoff/crossings.toml with the extracted core on 2026-12-24, at tt and the corners named, with the coils set by --at. The whole sweep on the extracted core is in the crossing runs document, section 7.
