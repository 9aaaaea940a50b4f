# Bias: pmos feed of the replica branches

## 1. Observation

The first bias cut fed the replica branches from a pmos mirror with 0.5 um devices of 10 um, referenced to an nmos copy of the 2 um by 0.5 um iref diode. The branch currents came out 7 to 14% low at tt, and at ss_cold (1.62 V) the pmos gate sat at 0.43 V.

## 2. Cause

pfet_01v8 needs about 1.15 V of source-gate voltage at 2.4 uA/um and 1.3 V at ss_cold, so the nmos copy worked at 0.3 to 0.7 V of drain voltage while the iref diode sat at 1.1 V. The short pmos devices then lost more current through their own drain-voltage difference.

## 3. Fix

The reference diode is two 5 um by 1 um fingers at low density, so its drain sits at 0.87 V near the copy's. The pmos devices are 1 um long in 10 um fingers of 6.25 uA, and the LO tail reference is its own diode fed from them.

## 4. Run

The bias bench (signoff sim, bias, at the four corners) gives the M1 and M3 errors in the table of the design review, section on R7, all within 7.2%.
