# Two-tone intermodulation on transistors

## 1. Testbench

The two_tone testbench drives the whole receiver (rx_top with the extracted core, the LO buffer and the bias network on their schematics) with two equal tones at 2.451 and 2.452 GHz from the 50 ohm antenna source and the 0 dBm LO at 2.449 GHz. The transient runs to 2.8 us with a 10 ps step. The window from 0.8 to 2.8 us holds 4902 and 4904 periods of the tones, 4898 of the LO and two of the 1 MHz line. The tone level is set by rf_emf, which the second tone follows.

meas/two_tone.py reads the wanted lines at 2 and 3 MHz and the third-order products at 1 MHz (2 f1 - f2) and 4 MHz (2 f2 - f1) in the differential IF. The tone level is the available power of each tone, taken from the source EMF of the same run. Each IIP3 is the tone level plus half the ratio in dB of the wanted line next to the product over the product. Every line of these frequencies falls on a multiple of 1 MHz, so the lines half a megahertz either side of a product hold only what the window has not resolved (settling and step noise). The script refuses a product that stands less than 20 dB above them. With the second tone off, the same script reads the lines at the product frequencies instead, which gives the floor of the simulation and the transform together.

Both product lines can also hold a second-order part. At 1 MHz it is the beat f2 - f1 in M3, and at 4 MHz the second harmonic of the 2 MHz line, and the LO's duty imbalance passes either to the differential IF (the design review's finding L5). A third-order part grows 3:1 with the tone level and a second-order part 2:1. Because both levels run with the same tone phases and window, `meas/two_tone.py --split` solves the two complex readings of each product line for the two parts.

## 2. Results

The following table gives the lines and intercepts of `make two_tone` at tt and ss_hot, the specification's corner of least model IIP3 (fs_v162_t105_rhigh_chigh, outside the corner set, reads the same within 0.01 dB in the model). The IF lines are differential amplitudes.

| Corner | Tone level | 2 MHz | 3 MHz | IM3, 1 MHz | IM3, 4 MHz | IIP3, 1 MHz | IIP3, 4 MHz |
|---|---|---|---|---|---|---|---|
| tt     | -30 dBm | 86.02 mV | 86.13 mV | 1.247 mV  | 1.189 mV  | -11.61 dBm | -11.40 dBm |
| tt     | -40 dBm | 28.20 mV | 28.23 mV | 0.0405 mV | 0.0344 mV | -11.57 dBm | -10.86 dBm |
| ss_hot | -30 dBm | 69.48 mV | 69.34 mV | 1.990 mV  | 1.678 mV  | -14.57 dBm | -13.84 dBm |
| ss_hot | -40 dBm | 23.43 mV | 23.39 mV | 0.1002 mV | 0.0565 mV | -16.31 dBm | -13.83 dBm |

The slopes between the two levels are given in the next table, in dB of line per dB of tone level.

| Corner | 2 MHz | 3 MHz | IM3, 1 MHz | IM3, 4 MHz |
|---|---|---|---|---|
| tt     | 0.97 | 0.97 | 2.98 | 3.08 |
| ss_hot | 0.94 | 0.94 | 2.60 | 2.94 |

At tt both products lie on the 3:1 slope. At ss_hot the 1 MHz line has a slope of 2.60, so a second-order part is large there and the intercept read at 1 MHz moves by 1.7 dB between the two levels. The split below gives the two parts of each line.

| Corner | Line | Tone level | Third-order part | Second-order part | IIP3 of the third-order part |
|---|---|---|---|---|---|
| tt     | 1 MHz | -40 dBm | 0.0391 mV | 0.0055 mV | -11.41 dBm |
| tt     | 1 MHz | -30 dBm | 1.235 mV  | 0.0553 mV | -11.57 dBm |
| tt     | 4 MHz | -30 dBm | 1.243 mV  | 0.0902 mV | -11.59 dBm |
| ss_hot | 1 MHz | -40 dBm | 0.0498 mV | 0.0648 mV | -13.28 dBm |
| ss_hot | 1 MHz | -30 dBm | 1.576 mV  | 0.648 mV  | -13.56 dBm |
| ss_hot | 4 MHz | -30 dBm | 1.649 mV  | 0.161 mV  | -13.76 dBm |

The third-order parts of the two lines agree within 0.2 dB, so the receiver's third-order intercept is -11.6 dBm at tt and -13.6 dBm at ss_hot. At ss_hot the second-order part of the 1 MHz line stands above the third-order part at -40 dBm, and it lowers the intercept read there to -16.31 dBm, 1.7 dB over the specification's -18 dBm.

The model reads its IIP3 at the 1 MHz line with tones of -30 dBm. Against this run it gives -11.69 dBm at tt (-11.61 dBm here) and -15.10 dBm at ss_hot (-14.57 dBm here), from the model bench on the same date.

## 3. Floor and step checks

The one-tone runs at -30 dBm give 0.00044 mV (tt) and 0.00042 mV (ss_hot) at 1 MHz, 39 dB and 47 dB under the smallest IM3 line at that frequency (-40 dBm). The lines half a megahertz beside the products are 0.0009 mV or less in every two-tone run. At 4 MHz the one-tone runs give 0.049 mV (tt) and 0.157 mV (ss_hot), the second harmonic of the 2 MHz line, of the same order as the split's second-order part at 4 MHz at -30 dBm (0.090 and 0.161 mV).

The step and settling checks below ran on the first LO buffer. A run at tt and -40 dBm with a 5 ps step moved the IM3 lines by -0.18 dB (1 MHz) and +0.29 dB (4 MHz) and the wanted line by 0.01 dB against the 10 ps step, so the intercepts change by under 0.2 dB. With 400 ns of settling, windows starting at 200, 300 and 400 ns read the 1 MHz line at -40 dBm as 0.0793, 0.0743 and 0.0715 mV, still falling, against 0.0703 mV after the 800 ns that the testbench now uses.

## 4. Runs

The figures of section 2 come from `make two_tone` on 2026-12-24 (TWO_TONE_CORNER = ss_hot), extracted core, with the revised LO buffer. Each of the six runs (two levels and one tone at each corner) took 81 to 96 s of CPU on one thread. doc/two_tone.png is drawn from the same run by doc/plot_two_tone.py from build/two_tone/two_tone.csv.

Two earlier runs on the same date used earlier LO buffers. With the second stage connected directly to the first, the 1 MHz line read -14.01 dBm at tt and -19.05 dBm at ss_hot with tones of -40 dBm, the latter under the specification's -18 dBm, with slopes of 2.60 and 2.31, and the third-order parts were the same as now within 0.5 dB. The MIM coupling between the stages cut the second-order part at 1 MHz by 17 dB at tt. A one-tone run through the first version of the script was refused because the tones differed by 152 dB, which led to the one-tone reading of section 3.
