* ------------------------------------------------------------------------------
* ports.inc    antenna, LO and test tones for transient benches
* ------------------------------------------------------------------------------

* antenna port, 50 ohm with pad, a second tone for two-tone runs
.param rf_freq=2.451e9 rf2_emf=0 rf2_freq=2.452e9
vrf     rf_src    rf_mid     dc 0  sin(0 {rf_emf} {rf_freq})
vrf2    rf_mid    0          dc 0  sin(0 {rf2_emf} {rf2_freq})
Rrf     rf_src    rf_in      50
Cprf    rf_in     0          100f

* LO port, unterminated gate, with a step for the LO path's DC gain
.param lo_step=0 lo_freq=2.449e9
vlo     lo_src    lo_base    dc 0  sin(0 {lo_emf} {lo_freq})
vstep   lo_base   0          pulse(0 {lo_step} 24.0915n 100p 100p 1u 2u)
Rlo     lo_src    lo_in      50
Cplo    lo_in     0          100f

* test pin
vtest   test_src  0          dc 0  sin(0 {test_emf} 2.451e9)
Rtest   test_src  test_in    50
Cptest  test_in   0          100f
