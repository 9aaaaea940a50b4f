* ------------------------------------------------------------------------------
* bias.spice    mirror bias from the PTAT reference current
* ------------------------------------------------------------------------------

.subckt bias iref vb_lna vb_cas vb_gm vb_lo vdd vss

* reference diode, low density so the mirror's drain sits near it
XMda   iref   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5   l=1    nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6
XMdb   iref   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5   l=1    nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6

* pmos feed, 50 uA reference
XMn1   pref   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5   l=1    nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6
XMp0   pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=80  l=1    nf=8  ad=11.6 as=14.5 pd=82.3 ps=102.9   $ 10 um fingers, 6.25 uA each

* branch sources, in 5 um fingers of the reference
XMp1   nlna   pref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=270 l=1    nf=27 ad=37.7 as=40.6 pd=267.5 ps=288.1   $ 168.75 uA, M1 over 25.7 less 3.6%, which centres its error over the corners
XMp2   nsw    pref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=270 l=1    nf=27 ad=37.7 as=40.6 pd=267.5 ps=288.1   $ 168.75 uA, M3 over 25.6 and the level shift
XMp3   ncas   pref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=40  l=1    nf=4  ad=5.8 as=8.7 pd=41.2 ps=61.7   $ 25 uA
XMp4   nlo    pref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=160 l=1    nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2   $ 100 uA

* LO tail reference
XMlo   nlo    nlo    vss    vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XRlo   nlo    vb_lo  vss    sky130_fd_pr__res_high_po  w=0.35  l=10                 $ 10 kohm filter
XClo   vb_lo  vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* cascode gate, two diodes
XMc1   ncas   ncas   nc2    vss  sky130_fd_pr__nfet_01v8  w=30  l=0.15 nf=6  ad=4.35 as=5.8  pd=35.2 ps=46.9
XMc2   nc2    nc2    vss    vss  sky130_fd_pr__nfet_01v8  w=30  l=0.15 nf=6  ad=4.35 as=5.8  pd=35.2 ps=46.9
XRcas  ncas   vb_cas vss    sky130_fd_pr__res_high_po  w=0.35  l=10
XCcas  vb_cas vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* LNA replica, M1 and M2 over 25.7, with 25.7 times the loss of Ls
XM2r   nlna   vb_cas m1r_d  vss  sky130_fd_pr__nfet_01v8  w=10  l=0.15 nf=2  ad=1.45 as=2.9  pd=10.6 ps=21.2   $ M2's 5 um fingers
XM1r   m1r_d  nlna   m1r_s  vss  sky130_fd_pr__nfet_01v8  w=19.44 l=0.15 nf=4 ad=2.82 as=4.23 pd=20.6 ps=30.9
XRs1   m1r_s  vss    vss    sky130_fd_pr__res_high_po  w=20  l=0.41                 $ 27.2 ohm
XRl1   nlna   vb_lna vss    sky130_fd_pr__res_high_po  w=5.73  l=2                 $ 190 ohm, so the monitor's load moves M1 by under 1%
XCl1   vb_lna vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* transconductor replica, M3 over 25.6, with 25.6 times the loss of Lsm
* M3's drain sits a switch Vgs below vdd, where the switch gates sit at DC, so
* the replica's drain is held there by a switch replica. A resistor shifts its
* gate down from the switch replica's drain, fed by 50 uA more from the pmos.
XM4r   nsw    vdd    m3r_d  vss  sky130_fd_pr__nfet_01v8  w=6    l=0.6  nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6   $ a switch at its mean density, W/L at 1/16
XM3r   m3r_d  ngm    m3r_s  vss  sky130_fd_pr__nfet_01v8  w=9.75 l=0.15 nf=2  ad=1.41 as=2.83 pd=10.3 ps=20.6   $ M3 over 25.6, which centres its error over the corners
XRs3   m3r_s  vss    vss    sky130_fd_pr__res_high_po  w=10  l=0.965                $ 74 ohm
XRsh   nsw    ngm    vss    sky130_fd_pr__res_high_po  w=1   l=22                   $ 7.5 kohm, 0.38 V at 50 uA
XMn2   ngm    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=5   l=1    nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6   $ 50 uA, level shift
XRl3   ngm    vb_gm  vss    sky130_fd_pr__res_high_po  w=0.35  l=10
XCl3   vb_gm  vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* wire load, schematic only
Cw1    nlna   vss    5f
Cw2    nsw    vss    5f
Cw3    pref   vss    5f
Cw4    nlo    vss    5f

.ends bias
