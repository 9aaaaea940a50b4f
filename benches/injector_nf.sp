injector_nf: LNA noise figure of the core against its blocks' schematics without the injector

* The chain with the injector is the core as drawn. The chain without it is
* made of the LNA, transconductor and switching pair schematics, included
* here, so on the extracted core the figure also carries the layout's own
* parasitics and reads high, never low.

.include $ROOT/benches/core_fixture.inc
.include $ROOT/spice/lna.spice
.include $ROOT/spice/gm_stage.spice
.include $ROOT/spice/switch_pair.spice

* ------------------------------------------------------------------------------
* Chain with the injector, test mode off
* ------------------------------------------------------------------------------
* noiseless sources, their 290 K noise is added to the figures below
vant_w   ant_w_s      0            dc 0  ac 1
rant_w   ant_w_s      rf_in        50  noisy=0
cpad_w   rf_in        0            100f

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

.control
set num_threads=1

noise v(d2) vant_w lin 1 2.45e9 2.45e9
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
