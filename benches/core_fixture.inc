* ------------------------------------------------------------------------------
* core_fixture.inc    drawn core with coils, bias and a static LO
* ------------------------------------------------------------------------------

* core, coils and the blocks around it, the listed ones taken from the configuration
.include $ROOT/spice/coil.spice
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice

* supply, 1 ohm series
vsup    supply    0          {vdd}
Rsup    supply    vdd        1

* reference current, PTAT from the SoC, or constant with iref_ptat=0
Biref   vdd       iref       i={100u*(1+iref_ptat*((temper+273.15)/300.15-1))}
Rref    vdd       iref       1meg
Xbias   iref      vb_lna     vb_cas  vb_gm  vb_lo  vdd  0  bias

* LO buffer idle, its input on the bench's 50 ohm
Xlo     lo_in     lo_p       lo_n    vb_lo  vdd    0    lo_buffer
Rlo     lo_in     0          50
Cplo    lo_in     0          100f

* coils, M3's source current read through vs3
XLg     rf_in     rf_g       coil  ind={ind_lg}
XLs     s1        0          coil  ind={ind_ls}
XLd     vdd       d2         coil  ind={ind_ld}
XLsm    s3_coil   0          coil  ind={ind_lsm}
XLlo    lo_p      lo_n       vdd   coil_tap  ind={ind_llo}  k={k_llo}
vs3     s3        s3_coil    0

* test pins idle, IF and monitor loads
Rtest   test_in   0          50
Cptest  test_in   0          100f
Rloop   test_loop 0          1k
Rmon    test_mon  0          1k
Rmonl   mon       0          1meg
Cmonl   mon       0          10p
Rif     if_p      if_n       10k
Cifp    if_p      0          0.5p
Cifn    if_n      0          0.5p

Xcore   rf_g  s1  d2  s3  lo_p  lo_n  if_p  if_n  test_in  test_loop  test_mon  mon
+       vb_lna  vb_cas  vb_gm  vdd  0  rx_core
