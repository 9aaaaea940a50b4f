two_tone: third-order intermodulation of the whole receiver, two equal tones

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* -30 dBm per tone and 0 dBm LO available from 50 ohm, as EMF amplitudes
.param rf_emf=20m lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.param tran_step=10p

* ------------------------------------------------------------------------------
* Receiver and bench
* ------------------------------------------------------------------------------
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

* The second tone takes the first one's level here, after ports.inc has set
* it to zero for the other benches. ngspice resolves it from the last
* definition of rf_emf, so a level given with --at moves both tones.
.param rf2_emf={rf_emf}
.csparam tran_step={tran_step}

.save v(rf_src) v(rf_in) v(if_p) v(if_n)

.control
set num_threads=1

* 800 ns to settle, then 2 us holding whole periods of both tones, the LO,
* the 1 MHz beat and the half-MHz bins that the floor is read from. With
* 400 ns the 1 MHz line still fell by 4% per 100 ns of delay at -40 dBm.
tran $&tran_step 2.8u 0 $&tran_step

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata two_tone.txt v(rf_src) v(rf_in) v(if_p) v(if_n)
.endc
.end
