s11: input match at the antenna port, 2.40 to 2.48 GHz

.param loop_level=0 mon_level=0 iref_ptat=1
.include $ROOT/benches/fixture.inc

* ------------------------------------------------------------------------------
* Ports, LO static
* ------------------------------------------------------------------------------
vport1  rf_in     0   dc 0  ac 1  portnum=1  z0=50
Cprf    rf_in     0   100f
vport2  test_in   0   dc 0  ac 1  portnum=2  z0=50
Cptest  test_in   0   100f
Rlo     lo_in     0   50
Cplo    lo_in     0   100f

.control
set num_threads=1
sp lin 81 2.40e9 2.48e9
let s11_trace = db(s_1_1)
let s11_db = vecmax(s11_trace)
echo "s11_db = $&s11_db"

* trace for the datasheet curve
set wr_singlescale
set wr_vecnames
wrdata s11.txt s11_trace
.endc
.end
