# Bias: monitor load on vb_lna

## 1. Observation

With vb_lna taken from the LNA replica through a 10 kohm filter resistor, the 1 Mohm monitor load drops vb_lna by about 7.8 mV and M1's current by about 9% when test_mon is set. A 760 ohm resistor still moved it by 1.14% at tt.

## 2. Cause

The monitor draws vb_lna / 1 Mohm, about 0.77 uA, through the line's source resistance, and M1's current moves by gm/Id times that drop.

## 3. Fix

The filter resistor is 190 ohm (res_high_po 5.73 um by 2 um) with its 1.8 pF MIM.

## 4. Run

The bias bench prints mon_shift_pct: 0.62% at tt, 0.81% at ss_cold, 0.55% at ss_hot and 0.75% at ff_cold.
