* ------------------------------------------------------------------------------
* switch_pair.spice    mixer switching pair with resistor loads
* ------------------------------------------------------------------------------

.subckt switch_pair tail lo_p lo_n if_p if_n vdd vss

* switches, 24 fingers each for a common centroid
* Their flicker noise reaches the IF while both conduct, so the gate area is
* sized for it; the LO tank absorbs the gate capacitance.
XM4   if_n  lo_p  tail  vss  sky130_fd_pr__nfet_01v8  w=96  l=0.6  nf=24  ad=13.92 as=15.08 pd=103 ps=111.5
XM5   if_p  lo_n  tail  vss  sky130_fd_pr__nfet_01v8  w=96  l=0.6  nf=24  ad=13.92 as=15.08 pd=103 ps=111.5

* loads, five 553 ohm units a side
XRLp1 vdd   if_p  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLp2 vdd   if_p  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLp3 vdd   if_p  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLp4 vdd   if_p  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLp5 vdd   if_p  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLn1 vdd   if_n  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLn2 vdd   if_n  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLn3 vdd   if_n  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLn4 vdd   if_n  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6
XRLn5 vdd   if_n  vss  sky130_fd_pr__res_high_po  w=2.85  l=3.6

* LO filter across the IF, plates swapped for symmetry
XCf1  if_p  if_n  sky130_fd_pr__cap_mim_m3_1  w=20  l=20
XCf2  if_n  if_p  sky130_fd_pr__cap_mim_m3_1  w=20  l=20

.ends switch_pair
