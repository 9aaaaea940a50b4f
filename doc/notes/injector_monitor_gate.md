# Injector: monitor gate at the slow cold corner

**Seen.** With a 2 um nfet and a 4 um pfet in the gate from vb_lna to mon, mon read 18.7 mV below vb_lna at ss_cold with vb_lna at 0.765 V and 56 mV below it with vb_lna at 0.826 V, the level that gives M1 its PTAT current there. At tt the error was 1.2 mV.

**Cause.** At 1.62 V and -40 C the nfet sees about 0.8 V of gate drive against a threshold raised by the source sitting at vb_lna, and the pfet sees vb_lna against a threshold raised by its body at vdd. Both are in weak inversion, so the 0.77 uA taken by the 1 Mohm load drops tens of millivolts across the gate. Tying the pfet's well to vb_lna was also tried, and it moved the error by 2% with the 4 um pfet.

**Fix.** The nfet is 20 um in two fingers. Its weak-inversion conductance scales with width, and the load is a DC current, so the extra capacitance on vb_lna and mon does no harm.

**Run.** An operating-point run (a scratch deck, not kept) of the LNA chain with the injector and mon loaded by 1 Mohm and 10 pF, test_mon at 1, gives an error of 0.10 mV at tt and 1.3 mV at ss_cold with vb_lna at 0.765 V, and 5.9 mV at ss_cold with vb_lna at 0.825 V.
