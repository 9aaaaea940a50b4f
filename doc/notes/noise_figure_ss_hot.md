# Noise figure at ss_hot

## 1. Observation

The first run of the model (`signoff sim signoff/dolmen_rx.toml model` at each corner on 2026-12-24, extracted core, first LO buffer) gave an SSB noise figure of 9.01 dB at tt, 8.42 dB at ss_cold, 14.38 dB at ss_hot and 9.61 dB at ff_cold, against the specification's 10 dB. tt and ff_cold came within 1 dB of the limit as well.

## 2. Cause

At ss_hot 65% of the noise factor came from the LO buffer's first stage, above all the thermal noise of the 10 kohm gate bias resistors XRg6 and XRg7 (about 5 each, in units of the antenna's own share) and the flicker noise of XM6 and XM7 (3.4 to 3.7 each). Their noise at the 2 MHz IF passed the 29 MHz high-pass of the switch-gate coupling about 23 dB down, met the buffer's gain on the way, and converted straight to the IF at each LO transition through the mean slope of the switching function. The same path carried the first stage's 40 mV DC difference, which skewed the LO's duty cycle (the design note on the symmetric LO drive).

After the buffer was revised (its first stage quieter and AC-coupled to the second, design notes on the LO path's noise and on the symmetric LO drive), the largest shares at ss_hot are the switching pair's own flicker noise during its transitions (about 2.0 each for the two switches) and the switch-gate returns (about 1.0 each). Both reach the IF through the mean slope of the switching function, so they grow with the tail current and fall with the LO's slope at the crossings. At ss_hot the LO is slowest (switching efficiency 0.80, against 0.96 at tt), and hot resistors and slow devices sit at the same corner.

## 3. Attempts

Each attempt below was run with the model bench at ss_hot, and at tt where shown. The second to fourth rows ran on intermediate versions of the revised buffer.

| Attempt | NF at ss_hot (dB) | Other figures | Why it missed |
|---|---|---|---|
| LO buffer revised: XRg6 and XRg7 2 kohm, XM6 and XM7 18 um, MIM coupling between the stages (kept) | 10.94 | 7.26 dB at tt, IIP3 -15.10 dBm at ss_hot | switching pair flicker and gate returns now lead |
| gate returns of 1.5 kohm in place of 3 kohm | 11.41 against 11.46 | switching efficiency 0.72 against 0.77 | the returns load the buffer, and the smaller LO slope gives back what the returns saved |
| M3's current about halved (its replica drawn 19.44 um in 4 fingers) | 9.28 | gain 1.3 dB lower at tt (19.67 dB on transistors) | the least-gain corner of the sweep (16.55 dB, 16.36 dB over mismatch) has no 1.3 dB to give |
| Lsm 0.15 nH in place of 1.5 nH | 9.99 | IIP3 -19.1 dBm at ss_hot | IIP3 under the specification's -18 dBm |

## 4. Status

With the kept buffer the model bench (meas/corners.py with the model bench on 2026-12-24) gives 7.26 dB at tt, 7.34 dB at ss_cold and 10.94 dB at ss_hot. Of the sweep's corners at 1.62 V and 105 C, all but the two sf corners with res low miss 10 dB, and the worst is 12.79 dB at ff_v162_t105_rhigh_clow, where fast devices draw the most current through the switching pair. A later run of the model bench at all 64 sweep corners (meas/corners.py on 2026-12-24, revised buffer, as `make model_corners` runs it) gave the same figures there, and two more misses at 1.98 V and 105 C, the ff corners with res high (10.37 and 10.07 dB); every cold corner holds the limit (7.76 dB at most). The row stays in signoff/pending with these figures.

Outside the drawn core nothing more was found: more LO slope needs more buffer current, and the buffer has about 0.5 mW of the 22 mW budget left at tt. The open route is inside the core, a switching pair with more gate area for its flicker noise, retuned with the LO buffer so that the LO swing keeps its 0.8 V.

## 5. Reach of the open route

The shares of the same 64-corner run (noise_sources.csv of each corner, in units of the antenna's own share) bound what a larger switching pair could give. At ss_hot the two switches hold 3.97 of a noise factor of 12.4, so a pair without any noise of its own would read about 9.3 dB there. At ff_v162_t105_rhigh_clow they hold 7.36 of 19.0, the gate returns 4.07 and the LO buffer 2.25, so the same ideal pair would still read about 10.7 dB. Four times the gate area quarters the flicker part; even with all of the switches' shares taken as flicker, that brings ss_hot to about 9.8 dB at best and leaves ff_v162_t105_rhigh_clow near 11.3 dB, before the added gate capacitance slows the LO and raises the other two shares. Closing the row at every sweep corner needs the LO's slope at the crossings raised as well, and the buffer's current for that lies outside the power budget.

## 6. Tuned LO stage

The open route was taken with a tuned LO stage (architecture, section 11). The second stage now drives the switch gates directly through a centre-tapped coil tapped at vdd with a differential MIM, so the 3 kohm returns and the coupling MIMs are gone and the gates see the coil's 11.5 ohm a side and 2 ohm of gate resistance at the IF. The switches have six times the gate area (96 um by 0.6 um each), the second stage draws 20 reference copies, and cascodes keep its devices within the kit's voltages (design notes on the common mode of the LO tank, on the edge of its tuning and on the device voltages of the tuned LO stage). The model now takes the transfer from a switch gate to the IF from an injection transient at each corner.

| Attempt | NF at ss_hot (dB) | Worst NF over the sweep (dB) | Other figures | Result |
|---|---|---|---|---|
| tuned LO stage, switches of six times the area, injected transfer (kept) | 7.19 | 8.17 (ff_v162_t105_rlow_clow) | 6.28 dB at tt, least IIP3 -11.5 dBm over the sweep | met, every corner under the 9.5 dB aim |

The figures come from `signoff sim signoff/dolmen_rx.toml model` at the specification's corners and meas/corners.py with the model bench at all 64 sweep corners on 2026-12-25 (extracted core, as `make model_corners` runs it). At the worst corner the two switches hold 1.03 of the noise factor, the LO buffer 0.07 and the tank coil under 0.01 (7.36, 2.25 and the returns' 4.07 before), and M1, the IF loads and Lg lead. The injected transfer reads -0.55 to +0.02 dB from the frozen phases' at the specification's corners. The row is met and leaves signoff/pending.
