# M1's gate fed from both ends

## 1. Observation

The first drawing of the front half asked the kit's generator for M1 with top and bottom gate contacts, yet each of its 100 fingers came out contacted at one end only, top and bottom in turn. The two metal 1 gate bars were joined at both ends, but every finger was still fed from a single end, which gives four times the gate resistance of a finger fed from both.

## 2. Cause

At L 0.15 um the finger pitch (0.48 um) is narrower than a poly contact pad and its spacing, so the generator forces alternating contacts whenever nf is above 1.

## 3. Fix

layout/front.tcl paints poly bars along both pad rows, 0.33 um tall and 0.11 um clear of the diffusion, between each pair of pads on the same side. Each finger's free end then meets its neighbours' pads through about one square of poly, against the 33 squares of the finger itself. M1's poly is one piece over the whole device.

## 4. Run

`signoff run signoff/rx_core.toml --only drc,lvs` passed after the change on 2026-12-24. A KLayout read of the GDS shows M1's poly merged into one shape of 47.85 um by 5.88 um. The extraction gained 7 fF on g1, which moved S11 at tt from -13.12 dB to -12.98 dB and the least gain of the CI corners from 16.32 dB to 16.30 dB.
