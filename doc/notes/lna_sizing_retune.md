# lna_sizing: input retune

## 1. Observation

The first lna_sizing run retuned Lg and Ls away from the match at every width (Ls near 10 nH, noise figures of 5 to 9 dB).

## 2. Cause

The bench's finite-difference slope of the input's real part against Ls had its sign reversed, so each Newton step moved away from 50 ohm.

## 3. Fix

The slope is the probe's real part less the base real part, over the probe step.

## 4. Run

lna_sizing at tt (signoff sim): Ls from 0.44 to 0.85 nH and Lg from 10.4 to 6.3 nH over 300 to 700 um, and the curve in lna_sizing.png.
