# Front layout: generator guard ring corners and idle gate pads

**Seen.** Magic's full DRC reported mcon.2 and mcon.1 at the top-right and bottom-right corners of M1's and M2's guard rings, and met1.6 (minimum area) on the unused gate pads of the single-finger injector devices.

**Cause.** With metal requested on two adjacent sides of a guard ring (viagt and viagr), the generator draws overlapping corner contacts. A single-finger device is contacted at both ends of its gate, and the 0.29 by 0.23 um pad at the end that is not wired is below the 0.083 um2 minimum on its own.

**Fix.** Guard rings carry metal on the top and bottom sides only, and the sides are tied through the south substrate row and the ring-to-ring strap. The unused pad is grown to 0.29 by 0.29 um.

**Run.** Magic's full DRC in the batch drawing run, and `signoff run` with DRC on the front half, reported no violation after the change.
