* ------------------------------------------------------------------------------
* lna.spice    inductively degenerated cascode LNA, first cut
* ------------------------------------------------------------------------------

.subckt lna rf_g g1 s1 d2 vb_lna vb_cas vdd vss nf1=100 nf2=40 ctank=5.45p

* input DC block
XCin   g1    rf_g  sky130_fd_pr__cap_mim_m3_1  w=50  l=50                            $ 5 pF, 13 ohm at 2.45 GHz, tuned out by Lg, bottom plate on the pad side

* gate bias
XRg    vb_lna g1  vss  sky130_fd_pr__res_high_po  w=0.35  l=24                     $ about 24 kohm, well above the 50 ohm input

* input device, 5 um fingers
XM1    mid   g1    s1    vss  sky130_fd_pr__nfet_01v8  w={5*nf1}  l=0.15  nf={nf1}
+                   ad={0.725*nf1} as={0.725*nf1} pd={5.29*nf1} ps={5.29*nf1}

* cascode, near 2/5 of M1
XM2    d2    vb_cas  mid  vss  sky130_fd_pr__nfet_01v8  w={5*nf2}  l=0.15  nf={nf2}
+                   ad={0.725*nf2} as={0.725*nf2} pd={5.29*nf2} ps={5.29*nf2}
XCcas  vb_cas vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30                          $ 1.8 pF, cascode gate AC ground

* tank capacitor, Ld is outside
XCt    d2    vdd   sky130_fd_pr__cap_mim_m3_1  w={sqrt(ctank*5e14)}  l={sqrt(ctank*5e14)}

* supply decoupling
XCdec  vss   vdd   sky130_fd_pr__cap_mim_m3_1  w=50  l=50                          $ 5 pF, bottom plate shared with the tank's on vdd

.ends lna
