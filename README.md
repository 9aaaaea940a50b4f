# dolmen-rx

dolmen-rx is a 2.45 GHz receive front end for a Bluetooth-class radio on SKY130. An inductively degenerated cascode LNA drives the transconductor of a single-balanced current-commutating mixer, whose switching pair is driven by a two-stage CML buffer from a 0 dBm bench LO. The output is a differential IF at 2 MHz. A loopback injector couples a tester tone from a test pin into the LNA gate, and a mirror network fed by one PTAT reference current biases every block. The four coils are lumped models with a Q of 8 and lie outside the drawn core.

## 1. Block diagram

```
               Lg                        rx_core
 rf_in ──pad──UUU── rf_g ─[ lna ]── d2 ──[ gm_stage ]── tail ──[ switch_pair ]── if_p, if_n
                           │ g1 │ s1   │ Ld to vdd  │ s3          │ lo_p, lo_n (AC-coupled)
 test_in ──[ injector ]────┘    Ls     (tank)       Lsm         [ lo_buffer ]── lo_in
 test_loop, test_mon ─┘ └── mon                                    │ vb_lo
 iref ──[ bias ]── vb_lna, vb_cas (lna, injector), vb_gm (gm_stage), vb_lo (lo_buffer)
```

The LNA works into a low-impedance tank at d2, loaded by the coil's loss and by the transconductor's input, so it gives about 16 dB and the mixer the rest. The input width W1 sits at the minimum of the LNA noise figure with the cascode counted, and the transconductor width W3 at the maximum of the gain to its drain at a fixed 3 mA, where its gate loading of the tank is traded against its transconductance. The two curves are in doc/lna_sizing.png and doc/gm_sizing.png, drawn by doc/plot_sizing.py from the lna_sizing and gm_sizing runs at tt that `make plots` made on 2026-12-24 (schematic). The noise figure there is the LNA's to d2, referred to a 290 K source.

## 2. Results

The table gives every row of the specification with its worst figure over the four corners (tt; ss_cold ss 1.62 V -40 C res and cap low; ss_hot ss 1.62 V 105 C res and cap high; ff_cold ff 1.98 V -40 C res and cap high). All figures come from the schematic with estimated wire loads, from `signoff run signoff/dolmen_rx.toml` on 2026-12-24. Nothing is drawn or extracted yet, and the model does not exist yet.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Conversion gain, whole circuit at tt | 16 dB or more | 19.9 dB | tt | schematic |
| Conversion gain, every corner | 16 dB or more | 16.8 dB | ss_cold | schematic |
| Gain spread over the corners | 6 dB or less | 3.7 dB | 16.8 to 20.5 dB | schematic |
| S11, 2.40 to 2.48 GHz | -7 dB or better | -22.7 dB | tt | schematic (the row is for the extracted core) |
| LNA stability, least mu, 0.1 to 10 GHz | 1 or more | 1.034 | ss_hot | schematic |
| SSB noise figure | 10 dB or less | not measured | | model, not built |
| IIP3 | -18 dBm or more | not measured | | model, not built |
| Model gain against transistors | 1 dB or less | not measured | | model, not built |
| Loopback coupling at tt | -24 dB by design | -24.0 dB | tt | schematic |
| Loopback, rise and fall from tt | 2 dB or less | 1.53 dB, 1.66 dB | ss_hot, ss_cold | schematic |
| Power at 1.8 V, 27 C, tt | 22 mW or less | 20.9 mW | tt | schematic |
| LNA width, noise figure over the sweep's least | 0.1 dB or less | 0.00 dB | tt | schematic |
| Transconductor width, gain below the sweep's most | 0.2 dB or less | 0.05 dB | tt | schematic |
| Injector's added noise figure (stretch) | 0.3 dB or less | 0.11 dB | ss_hot | schematic |
| LO feedthrough at the IF, 20 mismatch samples (reported) | none | -22.9 to -21.7 dBV | tt | schematic |

The project holds its own rows as well, taken from the budgets and the design review.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Mirror error of M1 and M3, corner supply, 1.62 V and 1.98 V | 10% or less | 7.2% | ff_cold | schematic |
| LO at the switch gates, smaller differential peak | 0.8 V or more | 0.87 V | ss_cold | schematic |
| Least M3 drain-source voltage | 0.3 V or more | 0.41 V | ss_hot | schematic |
| LNA current change in monitor mode | 1% or less | 0.81% | ss_cold | schematic |
| LNA gain to M3's gate (printed) | none | 13.9 to 15.8 dB | | schematic |
| IF shift from a 1 mV LO input step (printed) | none | -0.050 to 0.005 mV | | schematic |

A second configuration, signoff/crossings.toml, holds the conversion gain, M3's headroom, the LO swing and the loopback window at six more corners that the specification's ranges allow: four crossings of supply, temperature and passives, and two split corners where the resistor and the MIM move apart. `signoff run signoff/crossings.toml` on 2026-12-24 passed, with the gain from 16.18 dB (ss, 1.62 V, 105 C, res and cap low) to 20.49 dB and the loopback within 1.91 dB of tt. doc/crossings.rst records these and each block's shortest bench at the crossings.

Rows and parts that are not met or not built yet are listed in signoff/pending, which CI prints.

## 3. Use

Two commands cover normal work, from the project's root. The first runs the whole receiver at tt and prints its conversion gain. The second runs the tests: the measurement scripts' tests, then `signoff run` on every configuration in signoff/, then the pending list.

    make gain
    make test

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice and the SKY130 kit under $PDK_ROOT. signoff builds nothing and judges the benches and rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 4. Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, rx_core, rx_top and the coil model with its values |
| benches/ | ngspice decks and the shared fixture |
| meas/ | FFT, gain, loopback and feedthrough scripts |
| signoff/ | the two configurations, the copied limits and the pending list |
| tests/ | pytest tests of the measurement scripts |
| doc/ | design review, crossing runs, design notes and the sizing curves with their script |
