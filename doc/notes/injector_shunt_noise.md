# Injector: noise of the receive-mode shunt

**Seen.** The first cut had C_inj of 67 fF (MIM 5.65 um square), a single 4 um shunt nfet and a 2.85 um by 6.5 um series resistor. The injector_nf bench gave 0.28 dB at tt and 0.49 dB at ss_hot, above the specification's 0.3 dB. A second trial that gave the resistor a larger share of the path impedance, with 88 fF (MIM 6.5 um square), a 20 um shunt and the resistor retrimmed to -24 dB, still gave 0.40 dB at ss_hot.

**Cause.** In receive mode C_inj goes to ground through the shunt, so the shunt's channel resistance sits in series with C_inj on g1 and its thermal noise reaches the gate. The noise grows with Ron and with C_inj squared, and Ron is largest at ss, 1.62 V and 105 C. C_inj also adds to the gate capacitance, which costs about 0.1 dB at 60 fF even with an ideal shunt.

**Fix.** The shunt is 20 um in four fingers and C_inj is 59 fF (MIM 5.3 um square). The series resistor (2.85 um by 4.39 um, about 650 ohm) and the switch then make about 800 ohm against 1.09 kohm for 1/(omega C_inj), which still keeps the four corners within 1.4 dB of tt in coupling.

**Run.** The injector_nf bench under signoff at the four corners gives 0.15 dB at tt, 0.17 dB at ss_cold, 0.24 dB at ss_hot and 0.10 dB at ff_cold.

The MIM later became 36 fF with no series resistor, for the split corners (see injector_rescap_crossing.md). In `signoff run signoff/dolmen_rx.toml` on 2026-12-24 the injector then adds 0.08 dB at tt, 0.05 dB at ss_cold, 0.11 dB at ss_hot and 0.07 dB at ff_cold.
