# Second stage in the LO buffer

## 1. Observation

A single CML stage (M6, M7, M8 and resistor loads) AC-coupled to the switches could not hold 0.8 V peak differential at ss_cold and ss_hot together. With the pair's gates biased from a vdd divider, 5 kohm gate-bias resistors at the switches and 25 reference copies in the tail, the best point found gave 0.80 V at ss_cold and 0.79 V at ss_hot. Raising the tail to 40 copies, taking the pair's bias from the output common mode, and trying pair widths of 16 to 96 um left the weaker of the two corners at 0.85 V or below, and at 0.84 V or below with the 3 kohm gate-bias resistors that the IF noise allows. These swings are the mean of the positive and negative differential peaks.

## 2. Cause

The second input gate is AC-grounded, so the common source of M6 and M7 must rise by most of the input swing before M7 turns off. At ss_hot, where I R is 1.5 times its typical value, the output of M6 falls to the level of that source node (0.36 V against 0.37 V), M6 enters triode and holds the source down, and M7 never turns fully off. Its output swung 0.63 V peak to peak against 1.13 V on the other side. At ss_cold, where I R is 0.67 times typical, the same stage is short of swing. A lower pair bias helps ss_hot and starves the tail at ss_cold, so no bias point serves both.

## 3. Fix

M6 and M7 now form a 0.8 mA first stage with 1.3 kohm loads, which converts the single-ended LO to a differential one. A second pair, M9 and M10, driven differentially from it, switches up to 3.0 mA into 850 ohm loads and drives the coupling MIMs. Both tails are copies of the bias reference (8 and 30). At ss_hot the second tail leaves saturation and limits its own current to 1.6 mA, which keeps M9 and M10 steering. The buffer draws 3.13 mA at tt, so 0.63 mA of the receiver's spare current is used. A second tail of 25 copies (2.91 mA in all) gave 0.84 V at ss_cold on the smaller of the two differential peaks, which left too little margin for the whole receiver.

## 4. Run

lo_step, which reads the smaller differential peak, gives 0.90 V at ss_cold and 0.91 V at ss_hot (1.05 V at tt, 0.96 V at ff_cold). The crossings listed in the dolmen-rx architecture, section 7 (ff 1.62 V 105 C res high, ss 1.62 V 105 C res low, ss 1.62 V -40 C res high, ff 1.98 V -40 C res low) give 0.91 V or more, and a constant 100 uA reference gives 0.89 V or more.
