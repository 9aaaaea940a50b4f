# Conversion gain at ss_cold and the IF load

## 1. Observation

With RL of 100 ohm, conv_gain read 18.3 dB at tt and 14.9 dB at ss_cold, below the specification's 16 dB. The LO swing was not the cause: raising it at ss_cold from 0.81 to 0.88 V moved the gain by 0.06 dB.

## 2. Cause

At -40 C the PTAT reference gives 0.78 times the typical currents, res low takes 14% off RL, and M3 ran 17.6% below its share through its drain voltage (see the note on M3's drain).

## 3. Fix

M3's replica holds its drain voltage, and RL is five 600 ohm units a side (120 ohm) in place of six. The highest gain, at ff_cold, stays under the 22 dB that the spread allows.

## 4. Run

conv_gain (signoff sim at the four corners): 19.9 dB at tt, 16.8 dB at ss_cold, 17.8 dB at ss_hot and 20.5 dB at ff_cold, a spread of 3.7 dB.
