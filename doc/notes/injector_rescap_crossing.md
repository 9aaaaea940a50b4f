# Injector: loopback coupling at the split resistor and capacitor corners

**Seen.** The .ac estimate of the loopback coupling stays within 1.4 dB of tt at the four corners, but moves by -2.3 dB with ss devices, 1.62 V, 105 C, res high and cap low, and by +2.2 dB with ff devices, 1.98 V, -40 C, res low and cap high, with vb_lna at 0.765 V. With vb_lna set for M1's PTAT current the same cases give -2.1 dB and +1.7 dB, and with tt devices at 1.8 V they give -1.9 dB and +1.6 dB.

**Cause.** The coupling goes as the antenna-side impedance at g1 over the impedance of the injection path, which is the series resistor and C_inj in quadrature. The two tolerances cancel only when the resistor and the MIM move in opposite directions. When the resistor rises and the capacitor falls, both terms of the path impedance grow by about 16%, and in the opposite case they shrink by 13 to 18%. The resistor's positive temperature coefficient and the switch's on-resistance add to the change.

**Fix.** None in this first cut. Over MIM sizes from 5.0 to 6.5 um square, each with the resistor retrimmed to -24 dB, the ss case stayed at -2.0 dB or beyond, so the ratio of resistance to reactance was chosen for the four corners and for the noise added in receive mode. The case is listed as open.

**Run.** An .ac (a scratch deck, not kept) of the LNA chain with the injector at 2.451 GHz, which compares the test-mode gain to d2 with the antenna-path gain, with the kit's resistor and capacitor parameters set apart from the device corner. The loopback bench on the whole receiver under signoff, with these two cases added as corners of a private configuration, agrees with it: -23.69 dB at tt, -25.77 dB (-2.08 dB) at ss, 1.62 V, 105 C, res high and cap low, and -21.97 dB (+1.73 dB) at ff, 1.98 V, -40 C, res low and cap high.
