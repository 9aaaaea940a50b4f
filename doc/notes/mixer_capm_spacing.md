# Mixer layout: metal 3 near the coupling MIM

## 1. Observation

Magic's full rules counted 13 errors in the first drawing of the mixer half. Two groups came from the coupling MIM Cc: capm.8 at the d2 pad and capm.11 at the g3 landing. The rest were mcon and metal 1 spacing at a corner of the switch pair's tap ring. A later move of the IF pads gave one met3.2 violation (0.2 um between the if_n and if_p landings), found by both the KLayout deck and Magic.

## 2. Cause

The d2 pad's via2 sat under the corner of Cc's capacitor layer, and capm.8 keeps a via2 at least 0.1 um outside it. The g3 landing, the metal 3 under the via3 that takes the top plates down to the gate, began 0.65 um from the capacitor layer, and capm.11 asks 1.34 um between it and any metal 3 of another net. At the ring corner, the contacts of the west side came closer to those of the top side than the 0.19 um of mcon.2.

## 3. Fix

The d2 via2 ends at x = 1.0 um, 0.2 um short of the capacitor layer, and the pad reaches the bottom plate on metal 3. The g3 landing starts 1.4 um from the capacitor layer. The ring's side contacts stop 0.5 um short of each corner, and metal 1 fills the corners. The if_p landing starts 0.35 um above the if_n one.

## 4. Run

Magic's full rules in the drawing script count no error, and signoff's DRC on the mixer half passes on both decks.
