* ------------------------------------------------------------------------------
* fixture.inc    receiver supply, reference, test bits and loads
* ------------------------------------------------------------------------------

* receiver levels and blocks, the listed ones taken from the configuration
.include $ROOT/spice/coil.spice
.include $ROOT/spice/rx_core.spice
.include $ROOT/spice/rx_top.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/lo_buffer.spice

* supply, 1 ohm series
vsup    supply    0          {vdd}
Rsup    supply    vdd        1

* reference current, PTAT from the SoC, or constant with iref_ptat=0
Biref   vdd       iref_src   i={100u*(1+iref_ptat*((temper+273.15)/300.15-1))}
vref    iref_src  iref       0
Rref    vdd       iref       1meg

* test bits, 1 kohm drivers, levels 0 or 1
vloop   loop_src  0          {loop_level*vdd}
Rloop   loop_src  test_loop  1k
vmon    mon_src   0          {mon_level*vdd}
Rmon    mon_src   test_mon   1k

* IF and monitor loads
Rif     if_p      if_n       10k
Cifp    if_p      0          0.5p
Cifn    if_n      0          0.5p
Rmonl   mon       0          1meg
Cmonl   mon       0          10p

Xdut    rf_in lo_in if_p if_n test_in test_loop test_mon mon iref vdd 0  rx_top
