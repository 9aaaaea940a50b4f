# Low-frequency noise of the LO path

## 1. Observation

A .noise of v(if_p, if_n) at 2 MHz at tt gave 32.2 nV/rtHz at the IF, of which the LO buffer made 29.3 nV/rtHz. The deck is the feedthrough bench's receiver with the LO source at 0 V, so both switch gates sit at vdd and the pair is held at a crossing. The first stage made nearly all of the buffer's share, as section 5 gives: the flicker noise of M6 and M7 (36 um by 0.15 um) and the thermal noise of the 10 kohm gate bias resistors XRg6 and XRg7.

## 2. Cause

Noise at 2 MHz on the first stage's gates moves its output, the second stage passes it, and the 29 MHz high-pass of the 1.8 pF couplings with their 3 kohm returns lets part of it onto the switch gates. There it reaches the IF during the switching transitions. XCin and XCg7 are 80 kohm at 2 MHz, so each gate carries the full thermal noise of its 10 kohm bias resistor (12.9 nV/rtHz) besides the flicker noise of its device.

## 3. Fix

XRg6 and XRg7 are 2 kohm, which keeps the input corner at 80 MHz with the 1 pF of XCin and cuts their noise power by five. The interstage coupling of the design note on the symmetric LO drive puts a 15 MHz high-pass between the two stages, so the static gain from a first-stage gate to the IF falls from 1.05 to 0.128. M6 and M7 are 18 um wide, since their flicker noise no longer sets the figure. The coupling's gate bias resistors XRb9 and XRb10 (15 kohm) add their own noise at the second stage's gates, and they are now the largest share of the buffer's after the switch-gate returns.

## 4. Attempts

These variants were tried on an earlier set (8 and 38 reference copies, M6 and M7 at 24 um, a 1 pF coupling with 10 kohm gate bias), which gave 0.851 V of LO at sf_v162_tm40_rlow_clow in the LO-only transient of the design note on the symmetric LO drive.

| Attempt | LO at sf_v162_tm40_rlow_clow | Why it was not kept |
|---|---|---|
| Second-stage gate bias of 5 kohm | 0.827 V | the bias resistors load the first stage's outputs |
| M9 and M10 at 0.2 um length, for less flicker noise | 0.831 V | the longer gates load the first stage and slow the second |
| M6 and M7 kept at 36 um | 0.839 V | more capacitance on mid_p and mid_n |

## 5. Runs

The .noise deck of section 1 was run at tt on 2026-12-24 with signoff's ngspice settings, before and after the change. The table gives each LO buffer device's contribution to the IF noise at 2 MHz.

| Device | Before (nV/rtHz) | After (nV/rtHz) |
|---|---|---|
| XM6, XM7, each | 14.20 | 2.33 |
| XRg6, XRg7, each | 13.49 | 0.75 |
| XRsp, XRsn, each | 6.15 | 6.15 |
| XM9, XM10, each | 2.94 | 3.24 |
| XRb9, XRb10, each | | 3.59 |
| XR1p, XR1n, each | 0.74 | 0.10 |
| LO buffer | 29.34 | 11.60 |
| Whole receiver at the IF | 32.23 | 17.66 |

Flicker noise makes 98% or more of each MOSFET's share. M6, M7, XRg6 and XRg7 together fall from 27.69 to 3.46 nV/rtHz, a ratio of 64 in noise power. The whole buffer falls by a ratio of 6.4 in power.

The static .noise counts each stage's low-frequency gain as if the switches sat at a crossing all the time. To check it with the LO running, a 1 mV, 2 MHz source was put in series with one bias resistor in a transient of the receiver at tt on the same day, and the IF's 2 MHz line was read from 200 ns to 1.2 us. The table compares that gain with the static .ac gain from the same point.

| Point | Static before (V/V) | Static after (V/V) | With the LO, before (V/V) | With the LO, after (V/V) |
|---|---|---|---|---|
| First-stage gate (XRg7) | 1.050 | 0.128 | 0.223 | 0.077 |
| Second-stage gate (XR1p before, XRb9 after) | 0.160 | 0.230 | 0.123 | 0.136 |
| Switch gate (XRsp) | 0.873 | 0.873 | 0.263 | 0.252 |

With the LO running, the first stage's noise still reaches the IF at 0.077 V/V, because the first stage limits, so its noise also moves the LO's edges, which the high-pass passes. Scaling each static share by the ratio of the two gains at its point gives the buffer's IF noise with the LO running as 7.3 nV/rtHz before and 5.2 nV/rtHz after, a ratio of 1.9 in power, with the first stage's part down by a ratio of 8. The second stage (M9, M10, XRb9 and XRb10) then makes 16.4 of the 27.0 nV^2/Hz, and the switch-gate returns 6.3.

The model bench also freezes the LO, at a set of phases, and its figures move the same way. The table gives `signoff sim signoff/dolmen_rx.toml model --corner tt,ss_hot --samples 0` on 2026-12-24, before and after the change, with the LO buffer's share of the IF noise without the switch-gate returns.

| Corner | SSB noise figure, before | SSB noise figure, after | LO buffer's share, before | LO buffer's share, after |
|---|---|---|---|---|
| tt | 9.01 dB | 7.26 dB | 33.9% | 4.5% |
| ss_hot | 14.37 dB | 10.94 dB | 64.7% | 12.2% |

The model reads the LO path quasi-statically as well, so it does not see the part of the first stage's noise that reaches the IF through the LO's edges. The transient check puts the buffer's gain at a ratio of 1.9 in noise power rather than the static 6.4, and the model's improvement in noise figure should be read with that in mind.
