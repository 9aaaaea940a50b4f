* ------------------------------------------------------------------------------
* lo_buffer.spice    two-stage LO buffer, tuned second stage
* ------------------------------------------------------------------------------

.subckt lo_buffer lo_in lo_p lo_n vb_lo vdd vss

* input DC block and gate bias at 0.75 vdd
XCin  lo_in  g6     sky130_fd_pr__cap_mim_m3_1  w=22  l=22                $ 1 pF
XRg6  vin    g6     vss  sky130_fd_pr__res_high_po  w=0.69  l=3.2         $ 2 kohm, 80 MHz with XCin
XRg7  vin    g7     vss  sky130_fd_pr__res_high_po  w=0.69  l=3.2
XCg7  g7     vss    sky130_fd_pr__cap_mim_m3_1  w=22  l=22
XRd1  vdd    vin    vss  sky130_fd_pr__res_high_po  w=0.69  l=52          $ four equal 25 kohm units
XRd2  vin    d2     vss  sky130_fd_pr__res_high_po  w=0.69  l=52
XRd3  d2     d3     vss  sky130_fd_pr__res_high_po  w=0.69  l=52
XRd4  d3     vss    vss  sky130_fd_pr__res_high_po  w=0.69  l=52
XCd   vin    vss    sky130_fd_pr__cap_mim_m3_1  w=16  l=16

* first stage, single-ended in, 10 reference copies
XM6   mid_n  g6     s1   vss  sky130_fd_pr__nfet_01v8  w=18  l=0.15  nf=6   ad=2.61 as=3.48 pd=19.7 ps=26.3
XM7   mid_p  g7     s1   vss  sky130_fd_pr__nfet_01v8  w=18  l=0.15  nf=6   ad=2.61 as=3.48 pd=19.7 ps=26.3
XM8   s1     vb_lo  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.5   nf=10  ad=2.9 as=3.48 pd=22.9 ps=27.5
XR1p  vdd    mid_p  vss  sky130_fd_pr__res_high_po  w=1.41  l=4.43         $ 1.3 kohm with the head
XR1n  vdd    mid_n  vss  sky130_fd_pr__res_high_po  w=1.41  l=4.43

* interstage coupling
* The single-ended drive leaves the first stage's outputs a DC difference
* (about 40 mV at tt) that skews the LO's duty cycle, so they are AC-coupled
* to the second stage, whose gates are biased from a divider of vdd.
XCc9  mid_p  g9     sky130_fd_pr__cap_mim_m3_1  w=19  l=19                $ 0.72 pF, 15 MHz with XRb9
XCc10 mid_n  g10    sky130_fd_pr__cap_mim_m3_1  w=19  l=19
XRb9  g9     g_cm   vss  sky130_fd_pr__res_high_po  w=0.69  l=30          $ 15 kohm
XRb10 g10    g_cm   vss  sky130_fd_pr__res_high_po  w=0.69  l=30
XRgu  vdd    g_cm   vss  sky130_fd_pr__res_high_po  w=0.35  l=22          $ 0.78 vdd
XRgd  g_cm   vss    vss  sky130_fd_pr__res_high_po  w=0.35  l=78
XCgm  g_cm   vss    sky130_fd_pr__cap_mim_m3_1  w=16  l=16

* second stage, 20 reference copies, tuned load
* The centre-tapped coil (rx_top, off the core) ties lo_p and lo_n to vdd,
* and the drains drive the switch gates directly, so at the IF the gates see
* only the coil's few ohms. The drains swing up to 1.1 V above vdd at 105 C,
* so cascodes with their gates at vdd take that swing off M9 and M10.
XM9   c9     g9     s2   vss  sky130_fd_pr__nfet_01v8  w=36  l=0.15  nf=12  ad=5.22 as=6.09 pd=39.5 ps=46.1
XM10  c10    g10    s2   vss  sky130_fd_pr__nfet_01v8  w=36  l=0.15  nf=12  ad=5.22 as=6.09 pd=39.5 ps=46.1
XM12  lo_n   vdd    c9   vss  sky130_fd_pr__nfet_01v8  w=48  l=0.15  nf=16  ad=6.96 as=7.83 pd=52.6 ps=59.2   $ wide, for a low Vgs under the drain's swing
XM13  lo_p   vdd    c10  vss  sky130_fd_pr__nfet_01v8  w=48  l=0.15  nf=16  ad=6.96 as=7.83 pd=52.6 ps=59.2
XM11  s2     vb_lo  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=0.5   nf=20  ad=5.8 as=6.38 pd=45.8 ps=50.4

* tank capacitor, two plates swapped for symmetry
* About a third of the differential capacitance, the rest the switch gates',
* the drains' and the core's LO wiring. The gates' capacitance rises with the
* swing, so a tank tuned below the LO collapses its swing; at this size the
* swing still rises with the MIM at every corner, cap high and 105 C included.
XCtp  lo_p   lo_n   sky130_fd_pr__cap_mim_m3_1  w=5.6  l=5.6
XCtn  lo_n   lo_p   sky130_fd_pr__cap_mim_m3_1  w=5.6  l=5.6

* wire load, kept, since the buffer stays schematic
Cw1   g6     vss    5f
Cw2   s1     vss    5f
Cw3   mid_p  vss    5f
Cw4   mid_n  vss    5f
Cw5   s2     vss    5f
Cw6   c9     vss    5f
Cw7   c10    vss    5f
Cw8   lo_p   vss    25f                                                   $ with the tank MIM's met3 plate
Cw9   lo_n   vss    25f
Cw10  g9     vss    11f                                                   $ with the interstage MIM's met3 plate
Cw11  g10    vss    11f

.ends lo_buffer
