# Settling in the lo_step measurement

## 1. Observation

An early lo_step compared the IF differential mean over 12 LO periods before the 1 mV step with 12 periods after it, in one run. Scratch variants of the buffer read up to 2.4 mV at ss_hot, far above the 0.3 to 0.5 mV that the LO path can give through the switching duty cycle.

## 2. Cause

The bias networks (10 to 40 ns) were still settling from the start of the LO, and their drift of the IF offset was read as the step's effect. On the present schematics with no step applied, the same two windows around 24 ns still differ by 0.55 mV at ss_hot.

## 3. Fix

The bench runs the same transient twice, without and with the step (alterparam), and subtracts the IF means over the same whole-period windows, so the drift cancels. lo_step_if_mv is read 30 ns after the step, when the input DC block and the coupling to the switch gates have settled, and shows the LO path's DC gain. The mean over the 12 periods that follow the step is printed as lo_step_early_mv.

## 4. Run

lo_step_if_mv is within 0.011 mV of zero at tt, ss_cold and ff_cold and -0.038 mV at ss_hot, where the input DC block (10 kohm and 1 pF, both high at that corner) has not fully settled after 30 ns. lo_step_early_mv is 0.11 to 0.39 mV.

lo_step now runs on the whole receiver (rx_top with the bench fixture) rather than on the LO buffer and switching pair alone, with the same two-run subtraction. In `signoff run signoff/dolmen_rx.toml` on 2026-12-24 it gives lo_step_if_mv of -0.003 mV at tt, 0.005 mV at ss_cold, -0.050 mV at ss_hot and -0.012 mV at ff_cold.
