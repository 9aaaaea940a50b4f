# LO drive AC-coupled to the switch gates

## 1. Observation

With the LO buffer's outputs wired straight to the switch gates (coupling MIMs shorted, gate-bias resistors removed, lo_buffer otherwise unchanged), lo_step left M3's stand-in with almost no headroom. The tail sat at 0.05 V (tt), 0.08 V (ss_cold), 0.04 V (ss_hot) and 0.14 V (ff_cold) at the LO crossing, and the stand-in sank 2.3 mA at ss_hot instead of 3.7 mA.

## 2. Cause

A DC-coupled CML output sits at vdd - I R / 2. With a PTAT tail and res_high_po loads, I R moves from about 0.67 to 1.5 times its typical value between ss_cold and ss_hot. A 0.8 V peak differential swing at ss_cold needs I R near 0.65 V there, which becomes about 1.45 V at ss_hot and puts the gates near 0.9 V. The switches need about 1.15 V of gate-source voltage at 1.9 mA each at ss_hot, and M3 needs 0.3 V more, so no single choice of I R holds both the swing and the headroom.

## 3. Fix

Each buffer output drives its switch gate through a 1.8 pF MIM, and each gate is returned to vdd through 3 kohm of res_high_po. The mean gate voltage is then vdd at every corner, whatever the buffer's own output level, and the tail sits at the switches' Vgs below it. The gates peak up to 0.65 V above vdd (2.53 V at ff_cold), while Vgs stays at or below 1.52 V and Vgd at or below 0.82 V.

The two gate-bias resistors set the differential noise at the switch gates below the coupling corner (about 27 MHz), which includes the IF. At 27 C that is 10 nV/rtHz, and the pair passes it to the IF at its mean transconductance 2 I / (pi A) into RL, about 1.7 nV/rtHz at A = 1.1 V and 3 mA. This is a hand estimate, not yet checked by the model's quasi-static .noise, and it is the reason the resistors are not made larger to free more swing.

## 4. Run

The table gives lo_step on the schematics at the four corners of the specification. lo_swing_v is the smaller of the two differential peaks.

| Corner | lo_swing_v (V) | tail_min_v (V) | if_dc_v (V) |
|---|---|---|---|
| tt | 1.05 | 0.62 | 1.645 |
| ss_cold | 0.90 | 0.51 | 1.517 |
| ss_hot | 0.91 | 0.42 | 1.393 |
| ff_cold | 0.96 | 0.83 | 1.849 |
