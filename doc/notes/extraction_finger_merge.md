# Extracted core: fingers merged

## 1. Observation

Magic extracts the core as 224 MOSFETs, one a finger (M1 alone is 100), with 20 MIM units, 12 resistors and 109 wiring capacitors. A conv_gain transient of the receiver on that netlist took 150 s of CPU at ss, 1.62 V, -40 C, res and cap low, and 168 s at tt, close to the 3 minute budget, and the loopback bench runs two such transients.

## 2. Cause

ngspice's time grows with the number of devices, and the core's wide devices are 40 to 100 fingers each.

## 3. Fix

layout/merge_fingers.py merges the fingers that share gate, body, length and finger width and whose drain and source join the same two nets into one device with nf fingers, its drain and source areas and perimeters summed by net. The MIM units stay apart, because the kit's MIM model adds its edge term to each unit, and the wiring capacitors and resistors pass through unchanged. The merged netlist holds 15 MOSFETs and is given through the extracted key, where signoff checks that it matches the schematic and holds Magic's capacitance. The same transient takes 29.8 s of CPU.

The two netlists do not agree exactly, because the kit's models take some corner terms from a device's total width. At tt the merged netlist reads 0.2 to 0.3 dB less conversion gain (17.61 dB against 17.90 dB on the first extraction), and at ff, 1.98 V, -40 C it gives M1 about 4% less current than one device a finger at the same bias. The merged netlist describes the devices as the schematic and the bias replicas do, with nf, so the replicas track it.

## 4. Run

`time ngspice -b run.sp` on the conv_gain deck that signoff wrote for ss_v162_tm40_rlow_clow in `make corners` on 2026-12-24, once with the merged core (29.8 s) and once with Magic's netlist in its place (150.1 s). The tt figures are from signoff sim of conv_gain with and without the extracted key.
