# Mirror error on the extracted core

## 1. Observation

With the core simulated from its extraction, the bias bench read M1 10.95% over its share of the reference at ff_cold (ff, 1.98 V, -40 C), against 7.4% with the core's schematic, so the mirror row failed. The same bench with 20 mismatch samples at tt gave a mean plus three sigma of 17.5%.

## 2. Cause

At ff and -40 C the extracted M1 carries 3.3% more current than the schematic's at the same gate, source and drain voltages (4.10 mV against 3.97 mV across Ls's loss), which the replica does not see. On top of that, M1's error rises by about 7% from 1.62 V to 1.98 V, through the L 1 um pmos feed and the cascode's drain-induced shift. The spread over mismatch comes from the replicas, which are 1/25 of M1 and M3 at L 0.15 um and give about 3% of branch current per sigma.

## 3. Fix

M1's pmos feed went from 28 to 27 fingers (3.6% less), which centres M1's error over the corners: 4.4% at tt, 6.8% at ss_cold, 5.2% at ss_hot and 7.0% at ff_cold, every supply included. A trial with the reference diodes and their copies at 20 um by 4 um and the pmos feed at L 2 um cut the rise with supply from 7% to 5% but left the mismatch spread at 17.2% (three sigma), so it was not kept. Halving the spread needs replicas of four times the area and about 0.5 mA more, which the 22 mW power row does not leave, so the mismatch row is printed, and the conversion gain's own mismatch row in signoff/crossings.toml is the binding one.

## 4. Run

bias at the specification's four corners through signoff sim on 2026-12-24, with and without --schematic, and with 20 samples at tt for each variant.
