# IF settling after a mode change

## 1. Testbench

The mode_change testbench runs the whole receiver (rx_top with the extracted core, the LO buffer and the bias network on their schematics) twice for 2.5 us with a 10 ps step. In the first run the receiver is in receive mode with -60 dBm at 2.451 GHz on the antenna port, and test_mon rises at 0.5 us. The second run starts in monitor mode with the antenna port terminated in its 50 ohm and -40 dBm at the test pin, and test_loop rises at 0.5 us. The two changes run apart because loopback is defined with the antenna port terminated, and an antenna tone would fall on the same IF line as the test tone. Each bit rises in 100 ps at its source and reaches its pin through the fixture's 1 kohm driver.

meas/mode_change.py averages the differential IF over one LO period, then reads the 2 MHz amplitude in a window of one IF period (500 ns) that slides on a 1 ns grid, and places each reading at its window's centre. The settling time is the time from the change to the last reading outside 0.1 dB of the final one, which is read in the last window of the run, and the run must hold a whole window of settled readings before its end. The window sets the resolution. An instant step reads 244 ns, while an exponential recovery slower than the window reads close to its own 0.1 dB time.

## 2. Results

The following table gives the figures at the four corners of the specification. The largest excursion is taken over the windows that lie wholly after the change.

| Corner | test_mon settling | test_mon excursion | test_loop settling | test_loop excursion | CPU, both runs |
|---|---|---|---|---|---|
| tt      | 666 ns | -1.98 dB | 249 ns | -0.07 dB | 150 s |
| ss_cold | 636 ns | -5.74 dB | 244 ns | -0.01 dB | 153 s |
| ss_hot  | 688 ns | -1.02 dB | 251 ns | -0.12 dB | 151 s |
| ff_cold | 741 ns | -1.98 dB | 251 ns | -0.11 dB | 144 s |

When test_mon rises, vb_lna shares its charge with the monitor load and falls from 0.73 to 0.81 V (by corner) to between 0.14 and 0.17 V within 1 ns. The mirror brings it back within 1% of its final value in 61 to 86 ns. g1 follows vb_lna through its 24 kohm bias resistor and the 5 pF DC block, so the IF reading is lowest 250 to 350 ns after the change and returns within 0.1 dB after 0.64 to 0.74 us, close to the 0.6 us that the design review's finding L6 estimated. ss_cold has the deepest dip, but ff_cold settles slowest, so `make mode_change` runs tt and ff_cold rather than ss_hot. At ff_cold a ripple of up to 0.08 dB remains in the envelope from 1.3 to 1.7 us. A ripple 0.02 dB larger would move that corner's figure out to about 1.6 us, so the figure has little margin against the 0.1 dB band.

The settled amplitude in monitor mode lies 0.03 dB (tt, ss_hot, ff_cold) to 0.06 dB (ss_cold) below the receive-mode IF of the conv_gain runs at the same corner, the cost of the monitor load's share of the LNA current. The loopback change reads 244 to 251 ns, which is the window's own response to an instant step, so the injector's switching settles faster than this method resolves, with no later excursion beyond 0.12 dB.

## 3. Runs

The table of section 2 comes from `signoff sim signoff/dolmen_rx.toml mode_change --corner C -j 1` at each corner and `make mode_change` on 2026-12-24, with the LO buffer's second stage connected directly to the first. The CPU times are user time for the two transients of each corner, one thread each. After the LO buffer's stages were coupled through MIMs, `make mode_change` on the same date gave 676 ns (excursion -1.61 dB) after test_mon and 250 ns after test_loop at tt, and 768 ns (-1.73 dB) and 251 ns (-0.10 dB) at ff_cold, which stays the slowest corner.
