# Two-tone intermodulation on transistors

## 1. Testbench

The two_tone testbench drives the whole receiver (rx_top with the extracted core, the LO buffer and the bias network on their schematics) with two equal tones at 2.451 and 2.452 GHz from the 50 ohm antenna source and the 0 dBm LO at 2.449 GHz. The transient runs to 2.8 us with a 10 ps step. The window from 0.8 to 2.8 us holds 4902 and 4904 periods of the tones, 4898 of the LO and two of the 1 MHz line. The tone level is set by rf_emf, which the second tone follows.

meas/two_tone.py reads the wanted lines at 2 and 3 MHz and the third-order products at 1 MHz (2 f1 - f2) and 4 MHz (2 f2 - f1) in the differential IF. The tone level is the available power of each tone, taken from the source EMF of the same run. Each IIP3 is the tone level plus half the ratio in dB of the wanted line next to the product over the product. Every line of these frequencies falls on a multiple of 1 MHz, so the lines half a megahertz either side of a product hold only what the window has not resolved (settling and step noise). The script refuses a product that stands less than 20 dB above them. With the second tone off, the same script reads the lines at the product frequencies instead, which gives the floor of the simulation and the transform together.

Both product lines can also hold a second-order part. At 1 MHz it is the beat f2 - f1 in M3, and at 4 MHz the second harmonic of the 2 MHz line, and the LO's duty imbalance passes either to the differential IF (the design review's finding L5). A third-order part grows 3:1 with the tone level and a second-order part 2:1. Because both levels run with the same tone phases and window, `meas/two_tone.py --split` solves the two complex readings of each product line for the two parts.

## 2. Results

The following table gives the lines and intercepts of `make two_tone` at tt and ss_hot. The IF lines are differential amplitudes.

| Corner | Tone level | 2 MHz | 3 MHz | IM3, 1 MHz | IM3, 4 MHz | IIP3, 1 MHz | IIP3, 4 MHz |
|---|---|---|---|---|---|---|---|
| tt     | -30 dBm | 84.75 mV | 84.87 mV | 1.309 mV  | 1.206 mV  | -11.89 dBm | -11.52 dBm |
| tt     | -40 dBm | 27.83 mV | 27.87 mV | 0.0368 mV | 0.0249 mV | -11.21 dBm | -9.51 dBm  |
| ss_hot | -30 dBm | 65.39 mV | 65.24 mV | 1.859 mV  | 1.602 mV  | -14.54 dBm | -13.90 dBm |
| ss_hot | -40 dBm | 22.03 mV | 21.98 mV | 0.1071 mV | 0.0640 mV | -16.87 dBm | -14.64 dBm |

The slopes between the two levels are given in the next table, in dB of line per dB of tone level.

| Corner | 2 MHz | 3 MHz | IM3, 1 MHz | IM3, 4 MHz |
|---|---|---|---|---|
| tt     | 0.97 | 0.97 | 3.10 | 3.37 |
| ss_hot | 0.95 | 0.94 | 2.48 | 2.80 |

At tt both products lie near the 3:1 slope. At ss_hot the 1 MHz line has a slope of 2.48, between 3:1 and 2:1, so a second-order part is large there and the intercept read at 1 MHz moves by 2.3 dB between the two levels. The split below gives the two parts at -40 dBm, where the second-order part weighs most.

| Corner | Line | Third-order part | Second-order part | IIP3 of the third-order part |
|---|---|---|---|---|
| tt     | 1 MHz | 0.0437 mV | 0.0091 mV | -11.96 dBm |
| tt     | 4 MHz | 0.0443 mV | 0.0196 mV | -12.01 dBm |
| ss_hot | 1 MHz | 0.0440 mV | 0.0832 mV | -13.01 dBm |
| ss_hot | 4 MHz | 0.0457 mV | 0.0267 mV | -13.17 dBm |

The third-order parts of the two lines agree within 0.2 dB, so the receiver's third-order intercept is -12.0 dBm at tt and -13.1 dBm at ss_hot. Read at -30 dBm, they come out 0.16 to 0.28 dB lower, because the wanted lines are compressed there (slopes of 0.94 to 0.97). At ss_hot the second-order part of the 1 MHz line is 5.5 dB above the third-order part at -40 dBm, and it lowers the intercept read there to -16.87 dBm.

The specification's IIP3 row (-18 dBm, read at 1 MHz) is judged on the model. This run reads 1.1 dB above it at ss_hot, while the third-order cascade alone would give about 3.9 dB more. A model without the IM2 path of finding L5 would therefore read high at ss_hot by that much, and the figure at 1 MHz depends on the tone level chosen.

## 3. Floor and step checks

The one-tone runs at -30 dBm give 0.00038 mV (tt) and 0.00035 mV (ss_hot) at 1 MHz, 39.7 dB and 49.7 dB under the smallest IM3 line at that frequency (-40 dBm). The lines half a megahertz beside the products are 0.0007 mV or less in every two-tone run. At 4 MHz the one-tone runs give 0.125 mV (tt) and 0.206 mV (ss_hot), the second harmonic of the 2 MHz line. That is of the same order as the split's second-order part at 4 MHz at -30 dBm (0.196 and 0.267 mV).

A run at tt and -40 dBm with a 5 ps step moved the IM3 lines by -0.18 dB (1 MHz) and +0.29 dB (4 MHz) and the wanted line by 0.01 dB against the 10 ps step, so the intercepts change by under 0.2 dB. With 400 ns of settling, windows starting at 200, 300 and 400 ns read the 1 MHz line at -40 dBm as 0.0793, 0.0743 and 0.0715 mV, still falling, against 0.0703 mV after the 800 ns that the testbench now uses.

## 4. Runs

The figures of section 2 come from `make two_tone` on 2026-12-24 (TWO_TONE_CORNER = ss_hot), extracted core, with the LO buffer that couples its second stage through MIMs. Each of the six runs (two levels and one tone at each corner) took 81 to 96 s of CPU on one thread, 525 s in all. doc/two_tone.png is drawn from the same run by doc/plot_two_tone.py from build/two_tone/two_tone.csv.

An earlier `make two_tone` on the same date, with the LO buffer's second stage connected directly to the first, gave the same third-order parts (-12.0 dBm at tt, -13.1 dBm at ss_hot) but second-order parts at 1 MHz of 0.064 mV (tt) and 0.167 mV (ss_hot) at -40 dBm. It read -14.01 dBm at tt and -19.05 dBm at ss_hot at 1 MHz and -40 dBm, the latter under the specification's -18 dBm, with slopes of 2.60 and 2.31. The MIM coupling cut the second-order leak by 17 dB at tt and 6 dB at ss_hot. That run's one-tone run at ss_hot had already picked up the changed buffer, so the whole target was run again. The step and settling checks of section 3 ran on the earlier buffer. A one-tone run through the first version of the script was refused because the tones differed by 152 dB, which led to the one-tone reading above.
