# Device voltages of the tuned LO stage

## 1. Observation

The first cut of the tuned second stage had M9 and M10 drive the tank directly, with their gates biased at 0.72 vdd and 20 reference copies in the tail. An LO-alone transient on the schematic core at 1.98 V (signoff's ngspice settings, 2026-12-25) put their drain-source voltage at 2.31 V at ff, 105 C, res and cap high, 2.24 V at ss, 105 C, res and cap low, and 1.88 V at ff, -40 C, against the 1.95 V that the kit's 1.8 V models cover. Raising the gate bias to 0.8 vdd lifted the common source to 0.61 V at 1.98 V and still left 2.25 V.

## 2. Cause

The tank swings each drain about its DC level, which is vdd, so a drain peaks at vdd plus the single-ended swing. The PTAT reference gives 1.6 times the cold current at 105 C, and the tank's impedance is higher with the pair switching than at its operating point, so the hottest corners at 1.98 V swing 1.0 to 1.2 V a side against 0.45 V at the coldest. A higher common source that keeps the drain-source voltage under 1.95 V at the top leaves M9 and M10 no room at the drains' troughs, so no gate bias serves both ends.

## 3. Fix

Cascodes M12 and M13 (48 um, gates at vdd) stand between the pair and the tank. Their sources sit a Vgs below vdd whatever the swing, so M9 and M10 see under 0.8 V, and each cascode sees the swing plus its own Vgs. The gate bias of M9 and M10 is 0.78 vdd, from a divider of vdd.

## 4. Run

The LO-alone transient at all 64 sweep corners on the schematic core (2026-12-25) gives at most 1.79 V on any terminal pair of M4, M5, M9, M10, M12 and M13, on the cascodes at fs, 1.98 V, 105 C, res low and cap high. The device_voltage bench prints the same figures, and crossings.toml holds it at most 1.95 V at its corners at 1.98 V.
