# Symmetric LO drive at the switch gates

## 1. Observation

The differential LO at the switch gates peaked at +1.055 V and -1.122 V at tt, and in an LO-only transient the switching function was positive for 51.4% of each period. The feedthrough bench read a systematic IF offset of 8.25 mV at tt without mismatch, and a mean of 9.70 mV over its 20 samples. The same imbalance carries M3's second-order product to the IF (design review of the architecture, section 2, item L5).

## 2. Cause

The first stage is driven at M6's gate alone, while XCg7 holds M7's gate, so the common source s1 follows half of the LO. At tt it swings 0.47 V peak to peak, 0.24 V of it at the LO frequency. The capacitance on s1 and the output conductance of M8 then draw a common-mode current in step with the drive, and the stage's gain differs between the two half periods. Its outputs carried a DC difference of 40 mV (mid_p above mid_n) and a second harmonic of 4% of the fundamental, and the second stage raised the difference to 73 mV at its outputs. The coupling MIMs to the switch gates remove the mean, which leaves a longer positive half period with the smaller peak.

Two runs of the LO-only transient placed the cause in the tail. With M8 replaced by an ideal 0.8 mA source, the first stage's DC difference fell to 12 mV and the IF offset to 5.5 mV. A 60 fF capacitor across that source brought them back to 64 mV and 7.0 mV. The tail's impedance at the LO is mostly capacitance, so a longer or cascoded tail device cannot remove the effect.

## 3. Fix

The first stage drives the second through two 0.72 pF MIMs (XCc9, XCc10). Each second-stage gate is biased through 15 kohm (XRb9, XRb10) from mid_cm, the mean of mid_p and mid_n taken through two 38 kohm resistors and raised by a twelfth of its remaining drop to vdd through 210 kohm. The second stage therefore sees equal gate levels whatever the first stage's DC difference, and it switches at the zero crossings of an input without a mean. The coupling's high-pass corner of 15 MHz also keeps the first stage's low-frequency noise out of the second stage (design note on the LO path's noise).

The coupling costs the second stage about 6% of its input, through the MIMs' division against the gates of M9 and M10 and the 11 fF of met3 plate on each gate, which the wire load holds. At ff, 1.62 V, 105 C and res low the conversion gain follows the LO amplitude closely, so the first stage now has 10 reference copies (8 before) and the second 35 (38 before). M6 and M7 are 18 um wide (36 um before), which lightens the load on mid_p and mid_n. The pull-up on mid_cm raises the second stage's bias at 105 C, where the first stage's larger I R drop would otherwise starve M9 and M10. The receiver draws 8 uA less at tt than before.

## 4. Attempts

The attempts below, all run on 2026-12-24, were not kept. The LO-only transient is the feedthrough bench's deck with the buffer variant in place, run with signoff's ngspice settings, and its figures are read over the bench's window (the last 49 LO periods before 40 ns).

| Attempt | Result | Why it was not kept |
|---|---|---|
| Coupling of 1 pF, 10 kohm gate bias and 10 kohm sensing, both stages as before | IF offset 1.37 mV at tt, but 0.826 V of LO at sf_v162_tm40_rlow_clow (0.871 V before), LO-only transient | the resistors load the first stage's outputs, so the sensing resistors became 38 kohm and M6 and M7 narrower |
| No coupling, each first-stage gate biased partly from its own drain (45 kohm from vin, 19 kohm from the drain, 1 pF at the node) | IF offset 3.9 mV at tt, LO-only transient | the feedback corrects only part of the DC difference and none of the second harmonic |
| Coupling as kept, 8 and 38 copies, gates at 0.94 of the common mode (300 kohm to vss) | least gain 16.35 dB at ff_v162_t105_rlow_chigh and a spread of 6.06 dB, `signoff sim signoff/crossings.toml conv_gain --samples 0` | the second stage is short of drive at fast, hot, low supply |
| 10 and 36 copies, gates at the common mode itself | 0.840 V of LO at ss_v162_t105_rhigh_chigh, LO-only transient | the second stage is starved at 105 C, so the pull-up was added |
| 10 and 36 copies with a 108 kohm pull-up | supply current 12.05 mA at tt against 11.97 mA before, LO-only transient | more current than before, so 35 copies and 210 kohm |

## 5. Runs

Every run below was made on 2026-12-24 on the extracted core, with the buffer and the bias network on their schematics. The first table gives the specification's corners from `signoff sim signoff/dolmen_rx.toml conv_gain lo_step power feedthrough --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, before and after the change. The LO peaks are conv_gain's lo_high and lo_low, the swing is lo_step's, and the offset is the feedthrough bench's without mismatch.

| Corner | Gain (dB) | LO peaks (V) | lo_swing_v (V) | m3_vds_v (V) | Power (mW) | IF offset (mV) | lo_step_if_mv (mV) |
|---|---|---|---|---|---|---|---|
| tt, before | 21.113 | +1.055, -1.122 | 1.054 | 0.606 | 21.521 | 8.25 | -0.005 |
| tt, after | 21.205 | +1.145, -1.153 | 1.144 | 0.617 | 21.508 | 0.12 | 0.007 |
| ss_cold, before | 17.420 | +0.885, -0.983 | 0.884 | 0.523 | 14.956 | 2.85 | 0.005 |
| ss_cold, after | 17.436 | +0.934, -0.943 | 0.933 | 0.526 | 14.837 | -1.87 | 0.007 |
| ss_hot, before | 19.678 | +0.925, -1.069 | 0.926 | 0.423 | 20.280 | 17.90 | -0.050 |
| ss_hot, after | 19.327 | +0.904, -0.947 | 0.902 | 0.427 | 20.225 | 5.08 | 0.046 |
| ff_cold, before | 22.356 | +0.952, -1.008 | 0.951 | 0.809 | 20.672 | 7.43 | -0.017 |
| ff_cold, after | 22.446 | +1.130, -1.157 | 1.130 | 0.816 | 20.681 | 1.22 | 0.004 |

The twice-LO line at the IF fell from -56.9 dBV to -70.0 dBV at tt. In the model bench, `signoff sim signoff/dolmen_rx.toml model --corner tt,ss_hot --samples 0`, the switching function's mean, which passes M3's second-order product to the IF, fell from 0.0197 to 0.0029 at tt and from 0.0190 to 0.0081 at ss_hot. Its IIP3 is now -11.7 dBm at tt and -15.1 dBm at ss_hot (-13.6 dBm and -15.7 dBm before). The following table gives the mismatch run, `signoff sim signoff/dolmen_rx.toml feedthrough --corner tt`.

| IF offset over 20 samples | Before | After |
|---|---|---|
| Mean | 9.70 mV | 1.12 mV |
| Sigma | 1.95 mV | 1.61 mV |
| Range | 6.27 to 13.90 mV | -1.64 to 4.08 mV |

The table below gives the crossing corners from `signoff sim signoff/crossings.toml conv_gain lo_step --samples 0`. The spread is the highest gain less the least.

| Row | Before | After | Where, after |
|---|---|---|---|
| Least conversion gain | 16.608 dB | 16.545 dB | ff_v162_t105_rlow_chigh |
| Highest conversion gain | 22.356 dB | 22.446 dB | ff_cold |
| Spread | 5.75 dB | 5.90 dB | |
| Least M3 drain-source voltage | 0.410 V | 0.418 V | fs_v162_t105_rhigh_clow |
| Least LO swing | 0.871 V | 0.899 V | fs_v162_t105_rhigh_clow |

At ff_v162_t105_rlow_chigh the 20 mismatch samples of `signoff sim signoff/crossings.toml conv_gain --corner ff_v162_t105_rlow_chigh --samples 20` range from 16.36 to 16.645 dB (16.34 to 16.75 dB before, as section 3 of the dolmen-rx overview records). The gain at fs_v162_t105_rhigh_clow fell from 19.12 dB to 18.80 dB, and the highest gain rose 0.09 dB further past the 22 dB aim.

The LO-only transient at all 64 sweep corners gives the smaller LO peak at 0.892 V or more (0.871 V before), now least at ss_v162_t105_rhigh_clow, which the crossing configuration does not hold. A conv_gain deck with the same corner gives 18.89 dB and 0.897 V there (19.21 dB and 0.917 V before). The largest IF offset over the sweep fell from 20.0 mV to 14.6 mV and the median from 7.6 mV to 1.1 mV. The largest offsets now lie at 1.98 V, 105 C and res high (14.6 mV at ff_v198_t105_rhigh_clow, 8.8 mV before), where the first stage's I R drop is about 1.5 times its tt value, so the stage limits and its second harmonic passes the coupling.
