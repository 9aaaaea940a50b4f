injector_nf: LNA noise figure with and without the injector on the block schematics, and the core's

* A core without its injector has no layout, so the injector's share is taken
* between two chains of the block schematics, included here. The drawn core's
* own figure is printed beside it.

.param iref_ptat=1
.include $ROOT/benches/core_fixture.inc
.include $ROOT/spice/lna.spice
.include $ROOT/spice/gm_stage.spice
.include $ROOT/spice/switch_pair.spice
.include $ROOT/spice/injector.spice

* ------------------------------------------------------------------------------
* Drawn core, test mode off
* ------------------------------------------------------------------------------
* noiseless sources, their 290 K noise is added to the figures below
vant_c   ant_c_s      0            dc 0  ac 1
rant_c   ant_c_s      rf_in        50  noisy=0
cpad_c   rf_in        0            100f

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
* Noise figures at 2.45 GHz, to d2
* ------------------------------------------------------------------------------
* The source resistors are noiseless and 4 k T0 Rs at 290 K is added here, so
* the figure is referred to 290 K whatever the corner temperature. Each
* analysis opens a new plot, so each figure is kept as a variable.

.control
set num_threads=1
let kt4rs = 4 * 1.380649e-23 * 290 * 50
set kt4rs = "$&kt4rs"

noise v(d2) vant_c lin 1 2.45e9 2.45e9
let nf_core_db = 10 * log10(1 + inoise_spectrum^2 / $kt4rs)
set nf_core = "$&nf_core_db"

noise v(d2_w) vant_w lin 1 2.45e9 2.45e9
let nf_with_db = 10 * log10(1 + inoise_spectrum^2 / $kt4rs)
set nf_with = "$&nf_with_db"

noise v(d2_o) vant_o lin 1 2.45e9 2.45e9
let nf_without_db = 10 * log10(1 + inoise_spectrum^2 / $kt4rs)
let nf_added_db = $nf_with - nf_without_db

echo "nf_core_db = $nf_core"
echo "nf_with_db = $nf_with"
echo "nf_without_db = $&nf_without_db"
echo "nf_added_db = $&nf_added_db"
.endc
.end
