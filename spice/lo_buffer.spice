* ------------------------------------------------------------------------------
* lo_buffer.spice    two-stage CML LO buffer, AC-coupled to the switches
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
* to the second stage. Its gates sit at the first stage's output common mode
* raised by a twelfth of the remaining drop to vdd, which keeps the second
* stage steering at 105 C, where that common mode is lowest.
XCc9  mid_p  g9     sky130_fd_pr__cap_mim_m3_1  w=19  l=19                $ 0.72 pF, 15 MHz with XRb9
XCc10 mid_n  g10    sky130_fd_pr__cap_mim_m3_1  w=19  l=19
XRb9  g9     mid_cm vss  sky130_fd_pr__res_high_po  w=0.69  l=30          $ 15 kohm
XRb10 g10    mid_cm vss  sky130_fd_pr__res_high_po  w=0.69  l=30
XRcp  mid_p  mid_cm vss  sky130_fd_pr__res_high_po  w=0.69  l=80          $ 38 kohm
XRcn  mid_n  mid_cm vss  sky130_fd_pr__res_high_po  w=0.69  l=80
XRcu  vdd    mid_cm vss  sky130_fd_pr__res_high_po  w=0.35  l=210         $ 210 kohm

* second stage, differential in, 35 reference copies
* M11 leaves saturation at ss_hot, where I R is highest, and limits its own
* current. That keeps M9 and M10 steering instead of both sitting in triode.
XM9   out_n  g9     s2   vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=8   ad=3.48 as=4.35 pd=26.3 ps=32.9
XM10  out_p  g10    s2   vss  sky130_fd_pr__nfet_01v8  w=24  l=0.15  nf=8   ad=3.48 as=4.35 pd=26.3 ps=32.9
XM11  s2     vb_lo  vss  vss  sky130_fd_pr__nfet_01v8  w=70  l=0.5   nf=35  ad=10.4 as=10.4 pd=82.4 ps=82.4
XR2p  vdd    out_p  vss  sky130_fd_pr__res_high_po  w=1.41  l=1.75         $ 680 ohm with the head
XR2n  vdd    out_n  vss  sky130_fd_pr__res_high_po  w=1.41  l=1.75

* coupling to the switch gates
* The gates return to vdd so that M3 keeps 0.3 V at ss_hot. They peak up to
* 0.65 V above vdd, with Vgs and Vgd of the switches still under 1.6 V.
* The returns set the gates' differential noise at the IF, so they stay
* near 3 kohm although they load the second stage.
XCcp  out_p  lo_p   sky130_fd_pr__cap_mim_m3_1  w=30  l=30                $ 1.8 pF
XCcn  out_n  lo_n   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XRsp  vdd    lo_p   vss  sky130_fd_pr__res_high_po  w=0.69  l=5.25        $ 3 kohm
XRsn  vdd    lo_n   vss  sky130_fd_pr__res_high_po  w=0.69  l=5.25

* wire load, kept, since the buffer stays schematic
Cw1   g6     vss    5f
Cw2   s1     vss    5f
Cw3   mid_p  vss    5f
Cw4   mid_n  vss    5f
Cw5   s2     vss    5f
Cw6   out_p  vss    10f
Cw7   out_n  vss    10f
Cw8   lo_p   vss    25f                                                   $ with the coupling MIM's met3 plate
Cw9   lo_n   vss    25f
Cw10  g9     vss    11f                                                   $ with the interstage MIM's met3 plate
Cw11  g10    vss    11f

.ends lo_buffer
