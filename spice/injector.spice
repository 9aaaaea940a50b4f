* ------------------------------------------------------------------------------
* injector.spice    loopback coupler into g1 and bias monitor switch
* ------------------------------------------------------------------------------

.subckt injector test_in g1 test_loop test_mon vb_lna mon vdd vss

* control inverters
XMlp   loop_b  test_loop  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMln   loop_b  test_loop  vss     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMmp   mon_b   test_mon   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMmn   mon_b   test_mon   vss     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* series gate
* The path is a capacitor alone, so that the coupling follows the MIM and not
* the resistor and MIM together, which move apart in silicon.
XMsn   sw_out  test_loop  test_in  vss  sky130_fd_pr__nfet_01v8  w=20   l=0.15  nf=4  ad=2.9    as=2.9    pd=21.16  ps=21.16  $ about 40 ohm on, small against C_inj
XMsp   sw_out  loop_b     test_in  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ the path sits at 0 V, where the nfet carries it

* shunt, on in receive mode
XMsh   sw_out  loop_b     vss     vss  sky130_fd_pr__nfet_01v8  w=20   l=0.15  nf=4  ad=2.9    as=2.9    pd=21.16  ps=21.16  $ about 40 ohm, whose noise reaches g1 through C_inj

* coupler
XCinj  g1  sw_out  sky130_fd_pr__cap_mim_m3_1  w=4.12  l=6.15                         $ 53 fF, -24 dB at tt, bottom plate on the switched node

* bias monitor gate
XMon   mon     test_mon   vb_lna  vss  sky130_fd_pr__nfet_01v8  w=20   l=0.15  nf=2  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ weak inversion at ss, 1.62 V and -40 C
XMop   mon     mon_b      vb_lna  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends injector
