* ------------------------------------------------------------------------------
* rx_core.spice    drawn core: LNA, transconductor, switches, injector
* ------------------------------------------------------------------------------

.subckt rx_core rf_g s1 d2 s3 lo_p lo_n if_p if_n test_in test_loop test_mon mon
+               vb_lna vb_cas vb_gm vdd vss

Xlna   rf_g     g1     s1     d2     vb_lna  vb_cas  vdd  vss              lna
Xgm    d2       s3     tail   vb_gm  vss                                   gm_stage
Xsw    tail     lo_p   lo_n   if_p   if_n    vdd     vss                   switch_pair
Xinj   test_in  g1     test_loop     test_mon        vb_lna  mon  vdd  vss  injector

.ends rx_core
