# Transconductor width

## 1. Observation

The first cut had M3 at 600 um, for the 30 mS of the first budget. The gm_sizing sweep at 3 mA, with the tank retuned at each width and the switching pair as M3's load, showed the gain to M3's drain falling from 200 um upwards, 1.3 dB down at 600 um.

## 2. Cause

A wide M3 at a fixed 3 mA works in weak inversion, where its gate loading of d2 grows faster than its transconductance. The interior maximum lies near 200 to 250 um, where M3's input conductance is comparable to the tank coil's loss.

## 3. Fix

M3 is 250 um in 50 fingers, its coupling MIM 4 pF, and the tank MIM 5.45 pF. Gm3 is near 23.6 mS at tt, not 30 mS, and the LNA gives 15.8 dB to M3's gate.

## 4. Run

gm_sizing at tt (signoff sim on 2026-12-24): the curve in gm_sizing.png, gain_shortfall_db 0.05 dB. lna_gain at tt: 15.8 dB, gm3_ms 23.6.
