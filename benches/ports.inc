* ------------------------------------------------------------------------------
* ports.inc    antenna, LO and test tones for transient benches
* ------------------------------------------------------------------------------

* antenna port, 50 ohm with pad
vrf     rf_src    0          dc 0  sin(0 {rf_emf} 2.451e9)
Rrf     rf_src    rf_in      50
Cprf    rf_in     0          100f

* LO port, unterminated gate, with a step for the LO path's DC gain
.param lo_step=0
vlo     lo_src    lo_base    dc 0  sin(0 {lo_emf} 2.449e9)
vstep   lo_base   0          pulse(0 {lo_step} 24.0915n 100p 100p 1u 2u)
Rlo     lo_src    lo_in      50
Cplo    lo_in     0          100f

* test pin
vtest   test_src  0          dc 0  sin(0 {test_emf} 2.451e9)
Rtest   test_src  test_in    50
Cptest  test_in   0          100f
