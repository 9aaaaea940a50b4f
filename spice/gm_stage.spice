* ------------------------------------------------------------------------------
* gm_stage.spice    mixer transconductor, degenerated common source
* ------------------------------------------------------------------------------

.subckt gm_stage d2 s3 tail vb_gm vss nf3=50

* coupling from the LNA tank
XCc    g3    d2    sky130_fd_pr__cap_mim_m3_1  w=45  l=45                          $ 4 pF, about 13 times Cgs3, bottom plate on d2

* gate bias
XRg    vb_gm g3   vss  sky130_fd_pr__res_high_po  w=0.35  l=24                     $ about 24 kohm

* transconductor, 5 um fingers, moderate inversion at 3 mA
XM3    tail  g3    s3    vss  sky130_fd_pr__nfet_01v8  w={5*nf3}  l=0.15  nf={nf3}
+                   ad={0.725*nf3} as={0.725*nf3} pd={5.29*nf3} ps={5.29*nf3}

.ends gm_stage
