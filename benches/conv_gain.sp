conv_gain: conversion gain from the antenna port to the differential IF

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* -60 dBm and 0 dBm available from 50 ohm, as EMF amplitudes
.param rf_emf=632.46u lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1

* ------------------------------------------------------------------------------
* Receiver and bench
* ------------------------------------------------------------------------------
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.save v(rf_in) v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.xcore.tail) v(xdut.s3)

.control
set num_threads=1

* 200 ns to settle, then 1 us holding whole RF, LO and IF periods
tran 10p 1.2u 0 10p

let lo_diff = v(xdut.lo_gp) - v(xdut.lo_gn)
let m3_vds = v(xdut.xcore.tail) - v(xdut.s3)
let if_cm = (v(if_p) + v(if_n)) / 2
meas tran lo_high max lo_diff from=200n to=1.2u
meas tran lo_low min lo_diff from=200n to=1.2u
meas tran m3_vds_v min m3_vds from=200n to=1.2u
meas tran if_dc_v avg if_cm from=200n to=1.2u

* the smaller of the two peaks, since the duty cycle is not exactly half
let lo_swing_v = min(lo_high, -lo_low)
echo "lo_swing_v = $&lo_swing_v"

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata conv_gain.txt v(rf_in) v(if_p) v(if_n)
.endc
.end
