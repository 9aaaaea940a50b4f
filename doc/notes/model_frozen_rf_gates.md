# Model gain at the hot corners with the tuned LO stage

## 1. Observation

A model bench sweep (meas/corners.py on 2026-12-25, extracted core, tuned LO stage, stopped after 38 of the 64 corners for the fix below) read the conversion gain up to 3.01 dB under the transistors' conv_gain transient, at ff_v198_t105_rhigh_chigh (18.11 dB against 21.12 dB). Ten of those corners, all at 105 C and most with cap high, were more than 1 dB off, ss_hot among them at 1.55 dB. Its switching efficiency there was 0.63, against 0.97 from the same phases' current split at the IF.

## 2. Cause

The gain takes the switching function's fundamental from an .ac at the RF at each frozen LO phase, so that the tail's capacitance is counted. Near the LO's peaks the on switch sits deep in triode under a gate 1 V or more above its drain, with a large gate-channel capacitance, and the tank holds that gate at a high impedance at the RF. The frozen .ac then sends much of M3's RF current into the gate. In the running circuit that capacitance moves with the LO, so the current it takes lands at the mixing products (the IF and twice the LO), where the coil and the tank MIM hold the gate low, and the loss does not occur as the frozen phase shows it.

## 3. Fix

The frozen phases ground both switch gates through 100 pF during their RF analyses alone, and open them (1e-18 F) for the operating points, the IF analyses and the noise. The following table gives the gain error for the three ways of reading the switching function (`signoff sim signoff/dolmen_rx.toml model` and meas/corners.py with the model bench on 2026-12-25).

| Corner | Gates on the tank at the RF | Gates grounded at the RF (kept) | Split at the IF alone |
|---|---|---|---|
| tt | 0.12 dB | 0.24 dB | +0.39 dB |
| ss_hot | 1.55 dB | 0.66 dB | +1.18 dB |
| ff_v198_t105_rhigh_chigh | 3.01 dB | 1.38 dB | +0.76 dB |

The first two columns read the model low and the last high, so the truth lies between a gate held at the RF and one that is not, and no frozen phase gives it.

## 4. Status

With the gates grounded the four corners of the specification agree within 0.66 dB (model_gain met), and the sweep's greatest error is in doc/crossings.rst and signoff/pending. A periodic small-signal analysis, which ngspice lacks, or a transient reading of the switching function would close the gap at the hot corners.
