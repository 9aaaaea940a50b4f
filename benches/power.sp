power: supply power with the LO applied, test mode off

.param rf_emf=0 lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1

.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.save i(vsup) v(supply)

.control
set num_threads=1

* 40 LO periods after 60 ns of settling
tran 10p 76.333n 0 10p
let supply_mw = -i(vsup) * v(supply) * 1e3
meas tran power_mw avg supply_mw from=60n to=76.333n
.endc
.end
