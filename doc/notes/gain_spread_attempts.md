# Gain spread and least gain over the 64-corner sweep

## 1. Observation

The first circuit gave 14.53 dB at its lowest corner (ff, 1.62 V, 105 C, res low, cap high) and 21.05 dB at its highest (ff, 1.98 V, -40 C, res high, cap low), a spread of 6.52 dB. The aim was 16.5 dB or more at every corner, under 22 dB at the highest and a spread of about 5.5 dB, with the drawn core (LNA, transconductor, switching pair, injector) left as it is.

## 2. Cause

Three parts add up to the spread. The load resistors' corner (14%) and temperature coefficient account for about 2.4 dB, and they sit in the drawn switching pair. The fast devices at 105 C and 1.62 V lose about 1.9 dB against the slow ones in the LNA and the transconductor, where more current buys nothing back (see the note on the gain at fast, hot, low supply). The tank loses 1.5 to 2.2 dB at either cap corner, and lost 1.0 dB more at cap high than at cap low where the gain is lowest (see the note on the tank at the MIM corners).

## 3. Attempts

Each attempt below missed at least one aim.

| Attempt | Least gain (dB) | Greatest gain (dB) | Spread (dB) | Why it missed |
|---|---|---|---|---|
| Ld 0.6945 nH alone, centred with tt devices | 14.70 | 20.81 | 6.11 | centred for tt, not for 105 C; no gain added |
| as above with Ls 0.6 nH, LO buffer of 38 copies and 4% less current in M1's and M3's feeds | 15.46 | 21.41 | 5.95 | mirror error 9.5% at ss_cold |
| Ld 0.685 nH, Ls 0.55 nH, LO buffer as above, feeds as before (kept) | 16.10 | 21.95 | 5.85 | least gain and spread, see section 4 |
| kept set with Lsm 1.3 nH and the 4% less current | 16.08 | 21.97 | 5.89 | highest gain at the 22 dB edge |
| tank MIM 2.7 pF (drawn LNA), Ld 1.30 nH, Lsm 3 nH, Ls 0.683 nH, M3 replica resistor 146 ohm | 16.62 | 21.85 | 5.23 | transconductor width 0.47 dB below the best of the sweep (limit 0.2 dB), whose best moves to 150 um |
| tank MIM 2.7 pF and M3 of 150 um (drawn LNA and transconductor), M3 replica at 1/15.2, Ld 1.35 nH, Lsm 3.5 nH | | | | width at its optimum, but the product of LNA gain and Gm3 spreads 2.28 dB between the lowest and highest corners (2.22 dB with 250 um and Lsm 3 nH) and is 0.56 dB lower at the lowest, so not swept |
| tank MIM 4.0 pF (drawn LNA), Ld 0.92 nH, Lsm 1.5 nH | | | | LNA gain +1.8 dB at the lowest corner but +2.5 dB at ff_v198_tm40_rhigh_clow, so not swept |

The first row comes from lna_gain at all 65 corners with each corner's mixer term taken from the first sweep. The second, fourth and fifth rows come from conv_gain at the twelve lowest and eight highest corners of the first sweep and tt. The kept row is the whole sweep. The last two were judged on lna_gain at five corners and gm_sizing at tt (shortfall 0.00 dB and 0.11 dB).

## 4. Status

The kept set holds the specification's 16 dB at every corner and its 6 dB spread, with the highest corner 0.05 dB under 22 dB. It misses the 16.5 dB aim by 0.40 dB at ff_v162_t105_rlow_chigh and the 5.5 dB spread by 0.35 dB. Outside the drawn core nothing more was found: more current does not help at the lowest corner, and any coil that adds gain adds as much or more at the highest.

Within the drawn core, the 2.7 pF tank MIM met both aims at the twenty-one corners tried (S11 -20.2 dB at tt, least mu 1.031, mirror error 7.1% at the specification's four corners, injector 0.11 dB, power 21.70 mW and the LNA width at its optimum), but it moves the best transconductor width to 150 um, and at that width the spread it saved comes back. It is not proposed as it stands. The joint sizing of M3 with a smaller tank MIM, with Lsm and the load resistors in the same search, is the open route to the aims.

## 5. On the drawn core

Once the core was drawn, the sweep moved to its extraction, with Lg of 5.8 nH, Ld of 0.64 nH, C_inj of 50 fF and M1's feed 3.6% lower (notes on the input retune and on the mirror error). A first `make corners` on 2026-12-24 with these values and M1's fingers joined at both ends gave 16.30 dB at ff_v162_t105_rlow_clow and 22.22 dB at ff_cold, a spread of 5.93 dB, with two corners under 16.5 dB. Lg of 5.6 nH, Ld of 0.643 nH and C_inj of 53 fF (note on the input after extraction) then gave, in the final `make corners` on 2026-12-24, 16.61 dB at ff_v162_t105_rlow_chigh and 22.36 dB at ff_cold, a spread of 5.75 dB, with no corner under 16.5 dB. Raising vb_cas by 0.19 V (M1's drain-source voltage from 0.35 V to 0.54 V at the lowest corner) added only 0.04 dB to the LNA there, so the cascode's headroom is not the lever. The 16.5 dB aim is met, the 5.5 dB spread and the 22 dB top are not, and the specification's 16 dB and 6 dB hold at every corner. The 20 mismatch samples at the lowest corner, in `signoff run signoff/crossings.toml` on 2026-12-24, range from 16.34 to 16.75 dB.

## 6. With the tuned LO stage

The tuned LO stage and the larger switches (design notes on the common mode of the LO tank and on the noise figure at ss_hot) first raised the gain, by 1.9 dB at tt with single-ended tank MIMs and by about 0.4 dB with the centre-tapped coil. On the drawn core the hot, low-supply corners gained most, up to 2.1 dB at ff_v162_t105_rhigh_chigh, because the switches' lower Vgs leaves M3 more drain voltage there, and the cold corners with cap low gained nothing, so the least gain moved to ss_v162_tm40_rlow_clow. A run of the LO-alone transient with more LO at that corner (1.27 V against 1.01 V) added only 0.15 dB, so its gain is not set by the LO. The IF load was then trimmed from five 600 ohm units a side to five 553 ohm units (0.7 dB) to bring the least gain back near its earlier level and the highest down with it.

The final `make corners` on 2026-12-25 (extracted core, tuned LO stage, trimmed load, M3's replica at 1/25.6) gives the following.

| Figure | Before the tuned LO stage | Tuned LO stage |
|---|---|---|
| Least gain | 16.55 dB (ff_v162_t105_rlow_chigh) | 16.88 dB (ss_v162_tm40_rlow_clow) |
| Highest gain | 22.45 dB (ff_cold) | 22.63 dB (ff_cold) |
| Spread | 5.90 dB | 5.75 dB |
| Gain at tt | 21.20 dB | 21.04 dB |

The spread is 0.15 dB narrower than before and the 16.5 dB aim holds with 0.38 dB to spare. The 5.5 dB spread and the 22 dB top are still not met, by 0.25 dB and 0.63 dB.
