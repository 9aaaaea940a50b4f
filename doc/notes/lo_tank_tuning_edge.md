# Edge of the LO tank's tuning

## 1. Observation

In the LO-alone transient at ss_cold on the schematic core (2026-12-25) the smaller differential LO peak rose from 0.91 V to 1.42 V as each single-ended tank MIM grew from 12 um to 15 um a side, then fell to 0.94 V at 16 um and 0.46 V at 17 um. The fall at cap high came about 10% earlier in the MIM's side, and the centre-tapped tank with a differential MIM showed the same edge, at 0.67 V with 7 um plates at ss, 1.62 V, -40 C, cap high.

## 2. Cause

About 60% of the tank's capacitance is the switch gates', and it grows with the swing, since each switch spends longer in inversion. Tuned at or below the LO, a larger swing pulls the resonance further down and the swing falls, so the tank has a fold in its response and drops to a low state past it.

## 3. Fix

The tank MIM is sized to keep the resonance above the LO at both cap corners, with 25% of capacitance in hand before the edge at cap high (6.25 um plates against about 7 um at the edge). The swing then rises with the MIM's capacitance at every corner.

## 4. Run

The LO-alone transient at all 64 sweep corners gives a least smaller peak of 0.96 V (sf, 1.62 V, -40 C, res low, cap low) and 1.57 V at tt. conv_gain's lo_swing_v over the sweep on the drawn core is in doc/crossings.rst.
