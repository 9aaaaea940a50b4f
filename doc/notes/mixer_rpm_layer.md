# Mixer layout: poly resistors written without their implant

## 1. Observation

The first LVS of the drawn mixer half failed on every poly resistor. Rg and the ten load units extracted as res_generic_po, and the schematic holds res_high_po, so the three merged resistor classes had no partner. The GDS held no layer 86/20 (RPM), while a GDS of the same resistor cell written alone in a fresh Magic session held it.

## 2. Cause

The drawing script ran Magic's DRC in style drc(full) before it wrote the GDS. After that check, in the same session, Magic wrote the resistor cells without RPM, although `cif list ostyle` still reported gdsii. Without RPM the extraction reads the p+ poly body as generic poly.

## 3. Fix

The GDS is written before any DRC runs in the session. The same script without the DRC step writes 86/20 in both res_high_po cells.

## 4. Run

With the GDS written first, signoff's DRC (KLayout deck and Magic's full rules) and LVS on the mixer half alone pass, and LVS reports 20 devices and 9 ports matched.
