loopback: test-mode IF over the antenna-path gain, -40 dBm at the test pin

* antenna run first, -60 dBm at rf_in, test mode off
.param rf_emf=632.46u lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.save v(rf_in) v(if_p) v(if_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* antenna path
tran 10p 1.2u 0 10p
wrdata antenna.txt v(rf_in) v(if_p) v(if_n)
destroy all

* test mode, antenna port terminated in its 50 ohm
alterparam rf_emf = 0
alterparam test_emf = 6.3246m
alterparam loop_level = 1
reset
tran 10p 1.2u 0 10p
wrdata test.txt v(rf_in) v(if_p) v(if_n)
.endc
.end
