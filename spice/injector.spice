* ------------------------------------------------------------------------------
* injector.spice    loopback coupler into g1 and bias monitor switch
* ------------------------------------------------------------------------------

.subckt injector test_in g1 test_loop test_mon vb_lna mon vdd vss

* control inverters
XMlp   loop_b  test_loop  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMln   loop_b  test_loop  vss     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMmp   mon_b   test_mon   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMmn   mon_b   test_mon   vss     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* series resistor, about 650 ohm with its heads
XRinj  test_in  sw_in  vss  sky130_fd_pr__res_high_po  w=2.85  l=4.39                 $ wide, so the heads are under a fifth of it

* series gate
XMsn   sw_out  test_loop  sw_in   vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ about 160 ohm on, part of the series resistance
XMsp   sw_out  loop_b     sw_in   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ the path sits at 0 V, where the nfet carries it

* shunt, on in receive mode
XMsh   sw_out  loop_b     vss     vss  sky130_fd_pr__nfet_01v8  w=20   l=0.15  nf=4  ad=2.9    as=2.9    pd=21.16  ps=21.16  $ about 40 ohm, whose noise reaches g1 through C_inj

* coupler
XCinj  sw_out  g1  sky130_fd_pr__cap_mim_m3_1  w=5.3  l=5.3                           $ 59 fF, its edge term 6%

* bias monitor gate
XMon   mon     test_mon   vb_lna  vss  sky130_fd_pr__nfet_01v8  w=20   l=0.15  nf=2  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ weak inversion at ss, 1.62 V and -40 C
XMop   mon     mon_b      vb_lna  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* wire load, removed once drawn
Cwti   test_in  vss  5f
Cwsi   sw_in    vss  2f
Cwso   sw_out   vss  3f
Cwg    g1       vss  3f
Cwlb   loop_b   vss  3f
Cwmb   mon_b    vss  2f
Cwv    vb_lna   vss  5f
Cwm    mon      vss  10f

.ends injector
