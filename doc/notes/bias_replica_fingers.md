# Bias: replica finger width and count

## 1. Observation

Replicas drawn as a single finger, or with fingers narrower than the device they copy, read 6 to 24% away from it at the same bias. A 4 um two-finger copy of the 5 um fingers of M2 moved M1's current by up to 11% at ff_cold.

## 2. Cause

The kit's nfet_01v8 is binned by finger width, and a single-finger device differs from a multi-finger one of the same finger width. Plain ngspice without the HSPICE compatibility that signoff sets bins by total width instead, which hides this.

## 3. Fix

Every replica has two or more fingers of the copied device's own finger width: M1r 4 of 4.86 um, M2r 2 of 5 um, M3r 2 of 4.95 um. Design runs are made through signoff sim so that they use its ngspice settings.

## 4. Run

The bias bench at the four corners, at the corner supply, 1.62 V and 1.98 V.
