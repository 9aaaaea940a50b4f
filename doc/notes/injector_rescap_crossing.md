# Injector: loopback coupling at the split resistor and capacitor corners

## 1. Observation

With a series res_high_po of about 650 ohm, the injector switch and a 59 fF C_inj, the loopback coupling stayed within 0.6 dB of tt at the four corners, but read -25.78 dB (2.08 dB below tt) with ss devices, 1.62 V, 105 C, res high and cap low, and -21.98 dB (1.72 dB above) with ff devices, 1.98 V, -40 C, res low and cap high. These came from the loopback bench under signoff sim with the two split corners added in a private configuration, not kept.

## 2. Cause

The coupling goes as the antenna-side impedance at g1 over the impedance of the injection path, the resistor and C_inj in quadrature. The resistor's and the MIM's tolerances cancel only when they move in opposite directions, as at every corner of the specification's set. The kit's resistor and MIM corners are independent, and when the resistor rises and the MIM falls both terms of the path impedance grow. The resistor's temperature coefficient and the switch's on-resistance at 1.62 V and 105 C add to it. A trial with 420 ohm and a 4.4 um MIM, run the same way on a private copy of the injector that was not kept, still gave 2.0 dB at the same crossing.

## 3. Fix

The path is the MIM alone: a 20 um series nfet of about 40 ohm and C_inj of 36 fF (4.12 um square), sized for -24 dB at tt. The coupling then follows the MIM's own corner, which spreads it to about 1.7 dB at the corners but keeps every corner and crossing inside 2 dB. The MIM is under the 50 fF first planned for its edge term, and at this size the edge term moves it by about 1% more than at 50 fF at the cap corners. The smaller MIM also lowers the noise added in receive mode.

## 4. Run

`signoff run signoff/crossings.toml` on 2026-12-24: -24.01 dB at tt, a largest rise of 1.53 dB (ss_hot) and a largest fall of 1.91 dB (ff, 1.98 V, -40 C, res and cap low), over the four corners, the four crossings and the two split corners. The split corners read -25.52 dB and -22.73 dB.
