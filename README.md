# dolmen-rx

dolmen-rx is a 2.45 GHz receive front end for a Bluetooth-class radio on SKY130. An inductively degenerated cascode LNA drives the transconductor of a single-balanced current-commutating mixer, whose switching pair is driven from a 0 dBm bench LO by a two-stage buffer, a CML stage and a cascoded stage with a tuned load whose drains drive the switch gates directly. The output is a differential IF at 2 MHz. A loopback injector couples a tester tone from a test pin into the LNA gate, and a mirror network fed by one PTAT reference current biases every block. The four coils of the signal path and the LO stage's centre-tapped coil are lumped models with a Q of 8 and lie outside the drawn core, which holds the LNA, the transconductor, the switching pair and the injector.

## 1. Block diagram

```
               Lg                        rx_core
 rf_in ──pad──UUU── rf_g ─[ lna ]── d2 ──[ gm_stage ]── tail ──[ switch_pair ]── if_p, if_n
                           │ g1 │ s1   │ Ld to vdd  │ s3          │ lo_p, lo_n (DC, tank)
 test_in ──[ injector ]────┘    Ls     (tank)       Lsm         [ lo_buffer ]── lo_in
 test_loop, test_mon ─┘ └── mon                                    │ vb_lo, Llo tapped at vdd
 iref ──[ bias ]── vb_lna, vb_cas (lna, injector), vb_gm (gm_stage), vb_lo (lo_buffer)
```

The LNA works into a low-impedance tank at d2, loaded by the coil's loss and by the transconductor's input, so it gives about 17 dB to M3's gate at tt on the drawn core and the mixer the rest. The input width W1 sits at the minimum of the LNA noise figure with the cascode counted, and the transconductor width W3 at the maximum of the gain to its drain at a fixed 3 mA, where its gate loading of the tank is traded against its transconductance. The two curves are in doc/lna_sizing.png and doc/gm_sizing.png, drawn by doc/plot_sizing.py from the lna_sizing and gm_sizing runs at tt made on 2026-12-25 (schematic), as `make plots` runs them. The noise figure there is the LNA's to d2, referred to a 290 K source.

## 2. Layout

The core, rx_core, is drawn in Magic by layout/rx_core.tcl from the kit's device generators, in two halves. The front half (layout/front.tcl) holds M1 (100 fingers of 5 um) with its cascode above it under the tank MIM, each in a guard ring, the input, bypass, tank and decoupling MIMs, and the injector in one row. The mixer half (layout/mixer.tcl) holds M3 beside its coupling MIM, the switching pair, the load resistors and the IF MIMs. The switching pair is a cross-coupled quad in its own guard ring: two rows of 24 fingers, M4 in the north-west and south-east halves and M5 in the other two, each half in units of two fingers about a shared drain, with a dummy at each end of each row. The kit's generator contacts M1's fingers at alternate ends, because a row of poly contacts does not fit the finger pitch, so poly bars between the contact pads join each finger's free end to its neighbours' pads, and every finger is fed from both ends. The switches' longer fingers take a contact at both ends. A poly bar over each half row's finger ends adds three rows of contacts, and a metal 4 track over each bar feeds both ends of every finger, so the contacts and wiring add about 0.9 ohm to the 1.1 ohm of each switch's poly (design note on the switching pair's gate feed). The halves join through a 3 um d2 stub and the supply rails. The core measures 293.5 um by 86.9 um.

![rx_core](doc/rx_core_layout.png)

The picture is drawn by doc/plot_layout.py from the GDS that `make layout` built on 2026-12-25. Each MIM's bottom plate sits on the node that tolerates its capacitance to the substrate, as the following table gives.

| MIM | Top plate | Bottom plate |
|---|---|---|
| Cin, 5 pF | g1 | rf_g, beside the pad's own capacitance |
| Ct, 5.45 pF | d2 | vdd |
| Cdec, 5 pF | vss | vdd |
| Ccas, 1.8 pF | vb_cas | vss |
| Cc, 4 pF | g3 | d2, inside the tank |
| C_inj, 53 fF | g1 | sw_out, the switched node |
| IF filter, two 0.8 pF | if_p, if_n | if_n, if_p |

`make layout` writes the GDS to build/gds/, has signoff extract it, and merges the extraction's parallel fingers into build/extracted/rx_core_merged.spice, which the models configurations simulate through the `extracted` key. Magic's netlist holds 258 MOSFETs and the merged one 15, with the same 108 wiring capacitors, and a conv_gain transient of the receiver takes 29.8 s of CPU on the merged netlist against 150 s on Magic's own (the design note on the merged extraction).

## 3. Results

The table gives every row of the specification with its worst figure over the specification's four corners (tt; ss_cold ss 1.62 V -40 C res and cap low; ss_hot ss 1.62 V 105 C res and cap high; ff_cold ff 1.98 V -40 C res and cap high), and in its last column the worst over the 64-corner sweep and tt, which sets the margins (`make corners` and `make model_corners` on 2026-12-25, tuned LO stage; the source is the same as the row's). A row marked not swept was run only at its configuration's corners or at tt. The core rows run on the extracted core, with the LO buffer and the bias network on their schematics, from `signoff run signoff/dolmen_rx.toml` in the CI run (`.ci/run` on a clean clone) of 2026-12-25. The two sizing rows run on the block schematics, since they sweep the widths. The model's rows come from the model bench of the same run, and the noise figure is an estimate from .noise.

| Row | Limit | Worst | Where | Source | Worst over the 64-corner sweep |
|---|---|---|---|---|---|
| Conversion gain, whole circuit at tt | 16 dB or more | 21.04 dB | tt | extracted core | not swept |
| Conversion gain, every corner | 16 dB or more | 16.88 dB | ss_cold | extracted core | 16.88 dB, ss_v162_tm40_rlow_clow (ss_cold) |
| Gain spread over the corners | 6 dB or less | 5.75 dB | 16.88 to 22.63 dB | extracted core | 5.75 dB |
| S11, 2.40 to 2.48 GHz | -7 dB or better | -12.3 dB | ss_cold | extracted core | -11.0 dB, ff_v162_t105_rlow_clow |
| LNA stability, least mu, 0.1 to 10 GHz | 1 or more | 1.029 | ss_hot, at 10 GHz | extracted core | 1.028, ss_v198_tm40_rlow_chigh |
| SSB noise figure (estimate) | 10 dB or less | 7.19 dB | ss_hot (6.28 dB at tt) | model | 8.17 dB, ff_v162_t105_rlow_clow |
| IIP3, IM3 at 1 MHz | -18 dBm or more | -11.52 dBm | ff_cold | model | -11.52 dBm, ff_cold |
| Model gain against transistors | 1 dB or less | 0.66 dB | ss_hot | model | 1.40 dB, not met at seven corners, ff_v162_t105_rhigh_chigh |
| Loopback coupling at tt | -24 dB by design | -24.09 dB | tt | extracted core | not swept |
| Loopback, rise and fall from tt | 2 dB or less | 1.45 dB, 1.44 dB | ss_hot, ss_cold | extracted core | 1.52 dB, 1.95 dB, ss_v198_t105_rhigh_chigh, ff_v162_t105_rhigh_clow |
| Power at 1.8 V, 27 C, tt | 22 mW or less | 20.35 mW | tt | extracted core | not swept |
| LNA width, noise figure over the sweep's least | 0.1 dB or less | 0.00 dB | tt | block schematics | not swept |
| Transconductor width, gain below the sweep's most | 0.2 dB or less | 0.00 dB | tt | block schematics | not swept |
| Injector's added noise figure (stretch) | 0.3 dB or less | 0.09 dB | ss_hot | block schematics | 0.11 dB, ff_v162_t105_rlow_chigh |
| LO feedthrough at the IF, 20 mismatch samples (reported) | none | -22.3 to -20.8 dBV | tt | extracted core | not swept |

Every row of the specification is met at its four corners. The highest gain, 22.63 dB at ff_cold, lies over the printed 22 dB of the gain_top row, which gates nothing. Over the sweep the model's gain is more than 1 dB from the transistors at seven corners at 105 C, and signoff/pending lists it (design note on the model gain at the hot corners). The two-tone transistor run has not been made again with the tuned LO stage (design note on the two-tone run). The project holds its own rows as well, taken from the budgets and the design review, from the same run.

| Row | Limit | Worst | Where | Source | Worst over the 64-corner sweep |
|---|---|---|---|---|---|
| Mirror error of M1 and M3, corner supply, 1.62 V and 1.98 V | 10% or less | 7.1% | ff_cold | extracted core | 8.5%, sf_v162_tm40_rlow_clow |
| Mirror error over 20 mismatch samples, mean and three sigma (printed) | 10% | -0.7% to 16.3% | tt | extracted core | not swept |
| LO at the switch gates, smaller differential peak | 0.8 V or more | 0.95 V | ss_cold | extracted core | 0.918 V, sf_v162_tm40_rlow_clow |
| Least M3 drain-source voltage | 0.3 V or more | 0.58 V | ss_hot | extracted core | 0.539 V, fs_v162_t105_rhigh_clow |
| LNA current change in monitor mode | 1% or less | 0.84% | ss_cold | extracted core | 0.91%, ss_v162_tm40_rhigh_clow |
| LNA gain to M3's gate (printed) | none | 14.9 to 17.4 dB | | extracted core | not swept |
| Least mu from 1 to 5 GHz (printed) | none | 1.043 | | extracted core | not swept |
| IF offset over 20 mismatch samples, mean and sigma (printed) | none | -0.82 mV, 1.05 mV | tt | extracted core | not swept |
| IF shift from a 1 mV LO input step (printed) | none | -0.004 to 0.000 mV | | extracted core | not swept |

A second configuration, signoff/crossings.toml, holds the conversion gain, M3's headroom, the LO swing and the loopback window at the worst corner of each row over a sweep of all 64 combinations of process (ss, ff, sf, fs), supply, temperature, res and cap, run on the extracted core by `make corners` with each LO buffer in turn (2026-12-24 and 2026-12-25); it keeps the worst corners of all three. It also holds 20 mismatch samples of the gain at the corner of least gain, the largest device voltages of the tuned LO stage at 1.98 V, and the model at the noise figure's worst swept corner. `signoff run signoff/crossings.toml` in the same CI run passed with the following figures.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Conversion gain, sweep's worst corners | 16 dB or more | 16.88 dB | ss_v162_tm40_rlow_clow | extracted core |
| Conversion gain, 20 mismatch samples there | 16 dB or more | 16.28 dB | sample 8 (16.28 to 17.34 dB) | extracted core |
| Gain spread | 6 dB or less | 5.75 dB | 16.88 to 22.63 dB | extracted core |
| Loopback, rise and fall from tt | 2 dB or less | 1.52 dB, 1.95 dB | ss_v198_t105_rhigh_chigh, ff_v162_t105_rhigh_clow | extracted core |
| Least M3 drain-source voltage | 0.3 V or more | 0.539 V | fs_v162_t105_rhigh_clow | extracted core |
| LO swing | 0.8 V or more | 0.918 V | sf_v162_tm40_rlow_clow | extracted core |
| Largest gate-source, gate-drain or drain-source voltage of M4, M5 and the LO stage's pair and cascodes | 1.95 V or less | 1.76 V | fs_v198_t105_rlow_chigh | extracted core |
| SSB noise figure (estimate) | 10 dB or less | 8.17 dB | ff_v162_t105_rlow_clow | model |

Over the whole sweep (`make corners` on 2026-12-25, extracted core, tuned LO stage) the blocks' short benches are worst as the following table gives.

| Row | Limit | Worst over the sweep | Where | Source |
|---|---|---|---|---|
| S11, 2.40 to 2.48 GHz | -7 dB or better | -11.0 dB | ff_v162_t105_rlow_clow | extracted core |
| Least mu, 0.1 to 10 GHz | 1 or more | 1.028 | ss_v198_tm40_rlow_chigh | extracted core |
| Mirror error of M1 and M3 | 10% or less | 8.5% | sf_v162_tm40_rlow_clow | extracted core |
| LNA current change in monitor mode | 1% or less | 0.91% | ss_v162_tm40_rhigh_clow | extracted core |
| Injector's added noise figure (stretch) | 0.3 dB or less | 0.11 dB | ff_v162_t105_rlow_chigh | block schematics |
| Largest device voltage, switches and LO stage | 1.95 V or less | 1.77 V | fs_v198_t105_rhigh_chigh | extracted core |

The model bench at all 64 sweep corners (meas/corners.py on 2026-12-25, as `make model_corners` runs it) gives noise figures up to 8.17 dB (ff_v162_t105_rlow_clow), every corner under the 9.5 dB aim, and every cold corner under 6.6 dB. Over the sweep its least IIP3 is -11.52 dBm (ff_cold).

The drawn core was to keep 0.5 dB over 16 dB at every sweep corner, a spread of about 5.5 dB, the highest gain under 22 dB and the loopback within 1.8 dB of tt. The gain keeps its 0.5 dB at every corner (16.88 dB at the least), though mismatch takes some samples there to 16.28 dB. The spread, the highest gain and the loopback's margin are not met, and signoff/pending lists them with their best figures. doc/crossings.rst holds the sweep's table, each row's worst corner and each block's short bench at every sweep corner, and the design notes record the attempts. A third configuration, signoff/rx_core.toml (kind analog), holds the drawn core's DRC and LVS and its S11 at tt, ss_hot and ff_cold, and passed in the same CI run. The datasheet, doc/datasheet.rst, gives every figure with its source and run.

The CI run took 15 minutes on 8 cores (84 CPU minutes). Of its four planted faults (three in circuits and one in the layout), three were caught: the gate coil entered with Ls's value, the LO tank's MIM entered ten times too long, which moves the model's noise figure past its limit, and the layout's crossed finger. The fourth, Lsm written as 0.15 nH, no longer takes the model's IIP3 under its limit with the tuned LO stage, and signoff/pending lists it as a miss. The design has no logic, so there is no logic flow and no logic fault.

Rows and parts that are not met or not built yet are listed in signoff/pending, which CI prints.

## 4. Model

The model (model/) computes the receiver's conversion gain, SSB noise figure and IIP3 at one corner from block simulations at that corner, and runs as the command bench `model` in signoff/dolmen_rx.toml, on the extracted core with the LO buffer and the bias network on their schematics. It prints numbers only and exits non-zero when a simulation fails or an output is missing. Each run takes about 2 minutes of CPU.

The gain is |A_lna| |Gm3| (2/pi) eta |Z_if|. A_lna (rf_in to M3's gate) and Gm3 (M3's gate to its drain current, probed by a 0 V source in the drain lead) come from an .ac of the whole receiver with the LO static, and Z_if is the single-ended IF load at 2 MHz. eta is the fundamental of the switching function over that of an ideal square wave. The switching function comes from 32 phases of one LO period. An LO-only transient gives the switch gate voltages and the second LO stage's current split at each phase, and the receiver is then frozen there, where an .ac gives the pair's current split. The switch gates are DC-coupled to the tank coil, so each phase is held by a DC source in series with each half of the coil, set to the gate's transient voltage less vdd and corrected once for the coil's I R. lo_in sits at the DC level whose split matches the transient's, and the buffer's input and interstage MIMs are held at their mean voltage through a 1 H choke and a source. The same bench runs the conv_gain transient of rx_top and reads it with meas/gain.py, and gain_error_db is the difference.

The noise figure is an estimate from .noise and is labelled so. The antenna resistor is noiseless in every deck and the model adds its 290 K noise through the gain, whatever the corner. The devices ahead of the switching pair (LNA, transconductor, coils, injector, bias, and the gate resistance of each RF device from its fingers) are read as M3's drain current noise at the IF and at both sidebands of the LO's first, third, fifth and seventh harmonics, each passed by its switching coefficient. The switching pair, its gate resistance, the tank coil, the loads and the LO buffer are read from .noise at the IF at each frozen phase, flicker included. Their white noise averages in power over the phases, and their low-frequency noise, which reaches the IF only through the mean of its transfer, averages in root density. A voltage at a switch gate passes to the IF while both switches conduct, which a frozen phase sees without the tail's capacitance or the mean switch current. The bench therefore runs a transient with the LO on, the RF off and a 1 mV, 3 MHz source in series with one switch gate, and reads the IF over one whole period of the tone (switching_transfer_vv). The low-frequency noise of every source at the switch gates (the switches' flicker noise, their gate resistance, the tank coil and the LO buffer) is scaled by the square of that transfer over the frozen phases' own (switching_transfer_ratio_db). The IF loads never pass a crossing and keep their frozen-phase figures. The bench prints each block's share of the noise factor, and writes every source's part to noise_sources.csv in its run folder.

The IIP3 is read for two tones of -30 dBm at 2.451 and 2.452 GHz with IM3 at 1 MHz. M1 and M3 are each a surface i(vgs, vbs) fitted to a DC sweep of a device copy at its operating point, driven by the gate and body voltages of the .ac and fed back through the loop impedances that a test current across the channel sees at RF, twice RF and the 1 MHz beat. Their third-order products come from the nonlinear current method, and the switching pair adds its own from DC sweeps of the tail current at each frozen phase. The three intercepts are cascaded in phase. M3's 1 MHz beat and the pair's square term pass to the IF through the switching function's mean, the LO's duty imbalance, and add to the IM3 line in phase. The bench prints the slope of that line against the tone level, which is 3 for a pure third-order product.

tests/test_model.py checks the equations and readers on known answers: Friis and the intercept cascade for two unequal blocks in both orders, an ideal switching pair (2/pi), the intercept of a cubic device and the closed form with second-order feedback, a matched 6 dB pad at 105 C through ngspice (6.89 dB, and 6.0 dB must fail), an injection reading with a known transfer, the injected scaling of two unequal sources in both orders, and missing, garbled and failed simulation outputs, the injection's among them.

## 5. Use

Two commands cover normal work, from the project's root. The first runs the whole receiver at tt and prints its conversion gain. The second runs the tests: the project's own script tests, the drawn core's GDS and extraction, then `signoff run` on every configuration in signoff/, then the pending list.

    make gain
    make test

`make layout` alone rebuilds the GDS and the merged extraction, and `make corners` runs the 64-corner sweep and the blocks' short benches at every sweep corner (about 50 minutes with its four parallel runs, or 30 with eight, outside CI). The following targets make the records that are too long for CI, and their results are in the datasheet (doc/datasheet.rst) and the design notes.

| Target | Runs | CPU |
|---|---|---|
| `make two_tone` | two tones at -30 and -40 dBm and one tone, at tt and TWO_TONE_CORNER (ss_hot) | about 9 min |
| `make mode_change` | test_mon, then test_loop, rising partway through a run, at tt and ff_cold | about 5 min |
| `make constant_current` | conv_gain at the four corners and power at tt, with a constant and a PTAT reference | about 8 min |
| `make model_corners` | the model bench at all 64 sweep corners and tt | about 150 min (about 40 min with its four parallel runs) |
| `make datasheet_plots` | S11 and gain over the band, and the noise shares of the last `signoff run` | about 12 min |

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice, Magic and the SKY130 kit under $PDK_ROOT. signoff builds nothing and judges the benches, rows, DRC and LVS. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The plot scripts need matplotlib, which CI does not use.

## 6. Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, rx_core, rx_top and the coil model with its values |
| layout/ | the Magic scripts of the core and the finger-merging script for its extraction |
| benches/ | ngspice decks and the shared fixtures |
| model/ | the model: its block simulations, equations and bench |
| meas/ | FFT, gain, loopback, feedthrough, two-tone, mode-change and corner-sweep scripts |
| signoff/ | the three configurations, the copied limits and the pending list |
| tests/ | pytest tests of the scripts, their cases, and the planted faults |
| doc/ | design review, crossing runs, design notes, the sizing curves and the layout picture with their scripts |
