# Bias: M3's drain voltage against its replica

## 1. Observation

With M3's replica as a plain diode, the bias bench read M3's current 6.5% low at tt, 17.6% low at ss_cold, 11.6% low at ss_hot and 13.9% high at ff_cold, and 16.8% low at tt with a 1.62 V supply. The conversion gain at ss_cold was 14.9 dB.

## 2. Cause

The switch gates return to vdd, so M3's drain sits one switch Vgs below vdd, from 0.43 V (ss_hot) to 0.80 V (ff_cold), while the diode replica sits at its own Vgs near 0.77 V. An L 0.15 um device changes its current by 10 to 20% over that gap through drain-induced barrier lowering.

## 3. Fix

The replica's drain is held by a switch replica (2 um by 0.3 um) whose gate is at vdd, like the real switches' mean gate voltage, so it follows vdd and the switches' threshold. A 7.5 kohm resistor carrying 50 uA of the pmos feed shifts M3r's gate down from the switch replica's drain, which keeps both devices in saturation from 1.62 to 1.98 V. The shift is limited to 0.38 V at tt because it grows 1.5 times at ss_hot, where the pmos feed runs out of headroom.

## 4. Run

The bias bench gives M3 within 4.5% at every corner and supply. conv_gain then gives 16.8 dB at ss_cold (with the load change of the note on the IF load).
