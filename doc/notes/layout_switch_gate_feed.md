# Switching pair: gate feed and LO wiring

## 1. Observation

The first drawing of the resized switches (96 um by 0.6 um, 24 fingers each) kept the single row of the 16-finger pair, 48 fingers in ABBA units of two with dummies at the ends. Every finger was contacted at both ends, but Magic's extraction gave 76.5 fF of wiring capacitance on lo_p and 75.4 fF on lo_n, 31.3 fF of it between the two nets. The LO tank of the first cut of the tuned stage held about 730 fF a side, and the buffer's wire load holds nothing for the switches' wiring.

## 2. Cause

In one row the A and B units alternate, so each side of the row needs a bus for each net. The four buses ran side by side for 45 um, each net's gate bars reached the outer bus under the other net's inner bus, and unlike bars faced each other 0.29 um apart at 24 boundaries. The generator also gives each finger end a single poly contact, 152 ohm, which alone would add 3.2 ohm to each switch's gate.

## 3. Fix

The pair is now a cross-coupled quad of two rows of 24 fingers. M4 takes the north-west and south-east halves and M5 the other two, each half in units of two fingers about a shared drain, with a dummy at each row end. Each half row's finger ends then belong to one net, so one metal 4 track over each end feeds them, and the two tracks of a half row meet in a column beyond its dummy. The middle tracks swap over once at the axis, lo_p on metal 4 and lo_n over it on metal 5. A poly bar over each half row's finger ends joins them and takes a contact between each pair of fingers and three more rows, 452 contacts a net. The drains rise beside the rows' ends and the tail up the axis, so that the stacks from the bars to the tracks lie along the bars. The LO ports moved to metal 4.

The following table gives each switch's gate resistance, estimated from the drawn geometry with the kit's sheet and contact resistances, since the extraction holds capacitance only.

| Part | lo_p | lo_n |
|---|---|---|
| Poly, Rsh W/(12 n^2 L) at 48.2 ohm per square | 1.12 ohm | 1.12 ohm |
| Poly contacts and their metal 1 contacts | 0.37 ohm | 0.37 ohm |
| Bars, stacks, tracks, columns and the swap | 0.33 ohm | 0.36 ohm |
| Run to the port at the core's east edge | 0.17 ohm | 0.17 ohm |
| In all | 1.98 ohm | 2.02 ohm |

The extraction now gives 46.2 fF on lo_p and 46.8 fF on lo_n, 6.4 fF of it between them.

## 4. Run

`make layout` and `signoff run signoff/rx_core.toml` on 2026-12-25 passed DRC, LVS, the S11 row (-12.55 dB at tt, the worst of its three corners) and the crossed-finger fault. The capacitances are those of build/extracted/rx_core_merged.spice from that build, and the resistances come from the drawn GDS of the same build.

`signoff sim signoff/dolmen_rx.toml conv_gain` then ran on the merged extraction at the specification's four corners, on the first cut of the tuned LO stage (two separate coils and a tank MIM from each gate to vss), once as built and once with the LO nets' wiring capacitors taken out of the merged netlist. The following table gives its conversion gain and LO swing.

| Corner | Gain, as built | LO swing, as built | Gain, no LO wiring | LO swing, no LO wiring |
|---|---|---|---|---|
| tt | 23.52 dB | 1.754 V | 23.16 dB | 1.456 V |
| ss_cold | 18.68 dB | 1.154 V | 18.42 dB | 0.953 V |
| ss_hot | 22.93 dB | 1.663 V | 22.96 dB | 1.802 V |
| ff_cold | 24.85 dB | 1.569 V | 24.54 dB | 1.360 V |

The wiring brought that tank's resonance nearer the LO at three corners and past it at ss_hot, where the caps are high. The tank as built (a centre-tapped coil and a differential MIM) was retuned for this wiring, and the LO swing and the gain over the sweep are in the design notes on the LO tank and in doc/crossings.rst.
