injector_nf: LNA noise figure with and without the injector, test mode off

.include $ROOT/spice/coil.spice

* ------------------------------------------------------------------------------
* Supply, bias and a static LO, shared by both chains
* ------------------------------------------------------------------------------
vsup     supply       0            {vdd}
Rsup     supply       vdd          1
Biref    vdd          iref         i=100u*(temper+273.15)/300.15
Rref     vdd          iref         1meg
Xbias    iref         vb_lna       vb_cas  vb_gm  vb_lo  vdd  0  bias
Xlo      lo_in        lo_p         lo_n    vb_lo  vdd    0  lo_buffer
Rlo      lo_in        0            50

* ------------------------------------------------------------------------------
* Chain with the injector
* ------------------------------------------------------------------------------
vant_w   ant_w_s      0            dc 0  ac 1
rant_w   ant_w_s      rf_in_w      50  noisy=0
cpad_w   rf_in_w      0            100f
xlg_w    rf_in_w      rf_g_w       coil  ind={ind_lg}
xls_w    s1_w         0            coil  ind={ind_ls}
xld_w    vdd          d2_w         coil  ind={ind_ld}
xlsm_w   s3_w         0            coil  ind={ind_lsm}
xlna_w   rf_g_w       g1_w         s1_w    d2_w    vb_lna  vb_cas  vdd  0  lna
xgm_w    d2_w         s3_w         tail_w  vb_gm   0       gm_stage
xsw_w    tail_w       lo_p         lo_n    ifp_w   ifn_w   vdd     0    switch_pair
rif_w    ifp_w        ifn_w        10k

* test pins idle
rts_w    test_in_w    0            50
ctp_w    test_in_w    0            100f
rloop_w  test_loop_w  0            1k
rmon_w   test_mon_w   0            1k
rml_w    mon_w        0            1meg
cml_w    mon_w        0            10p
xinj_w   test_in_w    g1_w         test_loop_w  test_mon_w  vb_lna  mon_w  vdd  0  injector

* ------------------------------------------------------------------------------
* Chain without the injector
* ------------------------------------------------------------------------------
vant_o   ant_o_s      0            dc 0  ac 1
rant_o   ant_o_s      rf_in_o      50  noisy=0
cpad_o   rf_in_o      0            100f
xlg_o    rf_in_o      rf_g_o       coil  ind={ind_lg}
xls_o    s1_o         0            coil  ind={ind_ls}
xld_o    vdd          d2_o         coil  ind={ind_ld}
xlsm_o   s3_o         0            coil  ind={ind_lsm}
xlna_o   rf_g_o       g1_o         s1_o    d2_o    vb_lna  vb_cas  vdd  0  lna
xgm_o    d2_o         s3_o         tail_o  vb_gm   0       gm_stage
xsw_o    tail_o       lo_p         lo_n    ifp_o   ifn_o   vdd     0    switch_pair
rif_o    ifp_o        ifn_o        10k

* ------------------------------------------------------------------------------
* Noise figure at 2.45 GHz
* ------------------------------------------------------------------------------
* The source resistors are noiseless and 4 k T0 Rs at 290 K is added here, so
* the figure is referred to 290 K whatever the corner temperature.

.control
set num_threads=1

noise v(d2_w) vant_w lin 1 2.45e9 2.45e9
let nf_with_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))

* each analysis opens a new plot, so the first figure is kept as a variable
set nf_with = "$&nf_with_db"

noise v(d2_o) vant_o lin 1 2.45e9 2.45e9
let nf_without_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_added_db = $nf_with - nf_without_db

echo "nf_with_db = $nf_with"
echo "nf_without_db = $&nf_without_db"
echo "nf_added_db = $&nf_added_db"
.endc
.end
