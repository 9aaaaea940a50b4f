* ------------------------------------------------------------------------------
* rx_top.spice    receiver: core, LO buffer, bias and coils
* ------------------------------------------------------------------------------

.subckt rx_top rf_in lo_in if_p if_n test_in test_loop test_mon mon iref vdd vss

Xcore  rf_g  s1  d2  s3  lo_gp  lo_gn  if_p  if_n  test_in  test_loop  test_mon  mon
+      vb_lna  vb_cas  vb_gm  vdd  vss  rx_core

Xlo    lo_in  lo_p    lo_n    vb_lo   vdd    vss                           lo_buffer
Xbias  iref   vb_lna  vb_cas  vb_gm   vb_lo  vdd  vss                      bias

* coils, off the drawn core
XLg    rf_in  rf_g  coil  ind={ind_lg}
XLs    s1     vss   coil  ind={ind_ls}
XLd    vdd    d2    coil  ind={ind_ld}
XLsm   s3     vss   coil  ind={ind_lsm}
XLlo   lo_p   lo_n  vdd   coil_tap  ind={ind_llo}  k={k_llo}

* switch gates, from the drawn poly, contacts and wiring of each net
* Neither the kit's models (rgatemod 0) nor the capacitance-only extraction
* hold it, and it loads the LO tank, so it stands here, noise and all.
Rgp    lo_p   lo_gp  2.0
Rgn    lo_n   lo_gn  2.0

.ends rx_top
