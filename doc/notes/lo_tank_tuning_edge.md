# Edge of the LO tank's tuning

## 1. Observation

In the LO-alone transient at ss_cold on the schematic core (signoff's ngspice settings, 2026-12-25) the smaller differential LO peak of the first cut, with a tank MIM from each gate to vss, rose from 0.91 V to 1.42 V as each MIM grew from 12 um to 15 um a side, then fell to 0.94 V at 16 um and 0.46 V at 17 um. The fall at cap high came about 10% earlier in the MIM's side. The centre-tapped tank with a differential MIM showed the same edge, at 0.67 V with 7 um plates at ss, 1.62 V, -40 C, cap high.

## 2. Cause

Most of the tank's capacitance is the switch gates', and it grows with the swing, since each switch spends longer in inversion. Tuned at or below the LO, a larger swing pulls the resonance further down and the swing falls, so the tank has a fold in its response and drops to a low state past it. The hot corners swing most, so their edge comes first at cap high.

## 3. Fix

The tank MIM is sized on the drawn core, with the core's 46 fF of LO wiring a side, so that the swing still rises with the MIM at every corner. The following table gives lo_step's smaller peak for four plate sizes (`signoff sim signoff/crossings.toml lo_step` on 2026-12-25, extracted core).

| Plates | sf_v162_tm40_rlow_clow | tt | ff_v162_t105_rlow_chigh | ss_v198_t105_rhigh_chigh |
|---|---|---|---|---|
| 5.5 um | 0.876 V | 1.373 V | 1.843 V | 2.033 V |
| 5.75 um | 0.941 V | 1.497 V | 1.893 V | 2.134 V |
| 6.0 um | 1.015 V | 1.633 V | 1.823 V | 2.116 V |
| 6.25 um | 1.100 V | 1.759 V | 1.608 V | 1.948 V |

The hot corners at cap high peak near 5.75 um and fall beyond it, so the plates are 5.6 um, on the rising side at every corner. The least swing is then near 0.9 V at the cold corners with cap low.

## 4. Run

The LO-alone sweep of lo_step and device_voltage at all 64 corners with 5.6 um plates (meas/corners.py on 2026-12-25, extracted core) gives a least smaller peak of 0.901 V (sf_v162_tm40_rlow_clow) and at most 1.767 V on any device. conv_gain's lo_swing_v over the sweep is in doc/crossings.rst.
