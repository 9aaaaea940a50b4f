# Front layout: via4 on a MIM top plate

**Seen.** With via4 fields painted over the top plates of the cap_mim_m3_1 units, Magic's full DRC gave "Can't overlap those layers" and "This layer can't abut or partially overlap between subcells" on every unit, Cinj included.

**Cause.** The generator draws the whole top plate as the capm-to-met4 contact. Magic refuses a via4 stacked on that contact, and the via4 drawn in the parent cell also partly overlaps a contact of the subcell.

**Fix.** Each unit's top plate is extended on met4 into a tab beyond the capm edge, on the side away from the bottom-plate strip, and the via4s sit on the tab with 0.4 um or more to the nearest capm. In a two-row array the tabs of the lower row lie in a 2 um row gap. Met5 joins the tabs of one capacitor.

**Run.** Magic's full DRC and the KLayout deck through `signoff run` with DRC on the front half reported no violation after the change.
