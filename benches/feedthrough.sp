feedthrough: LO at the IF with the LO alone, one mismatch sample a run

.param rf_emf=0 lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.save v(if_p) v(if_n)

.control
set num_threads=1

* the last 49 LO periods of 40 ns, 5 ps steps for the twice-LO line
tran 5p 40n 0 5p

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata feedthrough.txt v(if_p) v(if_n)
.endc
.end
