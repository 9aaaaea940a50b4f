# The model's intercept against the two-tone run

## 1. Observation

The model's first IIP3 took M1 and M3 each as a polynomial in its gate-source voltage alone, with the second-order term fed back through the loop impedances at twice RF and at the 1 MHz beat. At tt it read a third-order intercept of -8.6 dBm, against -12.0 dBm for the third-order part of the two-tone transistor run of the same date (design note on the two-tone run). Its 1 MHz reading, with M3's beat passed by the LO's duty imbalance, came within 1.1 dB of the transistors only because the first LO buffer's imbalance was large.

## 2. Cause

Two terms were missing. M3's source rides on Lsm, so its body-source voltage swings at RF about as much as its gate-source voltage, and the body effect adds its own second- and third-order terms. Taking the body into the device surface moved M1's intercept from +4.7 to +2.5 dBm and M3's from -8.4 to -8.7 dBm, which was not enough. A two-tone transient of the LNA and M3 alone, with the LO buffer frozen at a phase that holds one switch on, read -7.9 dBm in M3's drain current, against -9.0 dBm from the model, so the LNA and transconductor were modelled within 1.1 dB and conservatively. The rest came from the switching pair, whose current split depends on the tail current during the transitions, so that it adds a third-order product of its own.

## 3. Fix

The model fits each RF device as a surface in gate-source and body-source voltage and solves it by the nonlinear current method, and it adds the switching pair's third-order term from DC sweeps of the tail current at each frozen LO phase, with the pair's square term in the 1 MHz leak. At tt it now reads -11.69 dBm at 1 MHz against -11.61 dBm on transistors, and at ss_hot -15.10 dBm against -14.57 dBm (CI run and `make two_tone` of 2026-12-24). The closed form with second-order feedback is one of the model's tests.
