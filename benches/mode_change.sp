mode_change: IF settling after test_mon and then test_loop rise, whole receiver

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* -60 dBm at the antenna port and 0 dBm LO available, the -40 dBm test tone
* (6.3246 mV EMF) applied for the second run only
.param rf_emf=632.46u lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.param mode_change=0.5u

* ------------------------------------------------------------------------------
* Receiver and bench
* ------------------------------------------------------------------------------
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.csparam supply_level={vdd}
.csparam mode_change={mode_change}

.save v(if_p) v(if_n) v(xdut.vb_lna)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* The changes run apart because loopback is defined with the antenna port
* terminated and its tone would land on the same IF line. The tester sets
* test_mon first, so the second run starts with the monitor on.

* each bit rises with the pin's 100 ps edge through its 1 kohm driver, the
* times kept as strings since destroy and reset drop the vectors
let edge_end = mode_change + 100p
set change = "$&mode_change"
set edge = "$&edge_end"
set high = "$&supply_level"

* receive mode, test_mon rising
alter @vmon[pwl] = [ 0 0 $change 0 $edge $high ]
tran 10p 2.5u 0 10p
wrdata mon.txt v(if_p) v(if_n) v(xdut.vb_lna)
destroy all

* monitor on, antenna port terminated, test tone on, test_loop rising
alterparam rf_emf = 0
alterparam test_emf = 6.3246m
alterparam mon_level = 1
reset
alter @vloop[pwl] = [ 0 0 $change 0 $edge $high ]
tran 10p 2.5u 0 10p
wrdata loop.txt v(if_p) v(if_n) v(xdut.vb_lna)
.endc
.end
