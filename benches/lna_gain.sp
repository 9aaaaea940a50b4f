lna_gain: LNA gain from the antenna port to M3's gate, into the transconductor

.include $ROOT/spice/coil.spice

vsup    supply  0       {vdd}
Rsup    supply  vdd     1
Biref   vdd     iref    i=100u*(temper+273.15)/300.15
Rref    vdd     iref    1meg
Xbias   iref    vb_lna  vb_cas  vb_gm  vb_lo  vdd  0  bias

vrf     src     0       dc 0  ac 1
Rsrc    src     rf_in   50
Cprf    rf_in   0       100f
XLg     rf_in   rf_g    coil  ind={ind_lg}
XLs     s1      0       coil  ind={ind_ls}
XLd     vdd     d2      coil  ind={ind_ld}
XLsm    s3      0       coil  ind={ind_lsm}
Xlna    rf_g    g1      s1    d2     vb_lna  vb_cas  vdd  0  lna
Xgm     d2      s3      drain vb_gm  0       gm_stage
vdrain  tail    drain   0
Xsw     tail    lo_p    lo_n  if_p   if_n    vdd     0    switch_pair
Xlo     lo_in   lo_p    lo_n  vb_lo  vdd     0       lo_buffer
Rlo     lo_in   0       50
Rif     if_p    if_n    10k
Cifp    if_p    0       0.5p
Cifn    if_n    0       0.5p

.control
set num_threads=1
ac lin 1 2.451e9 2.451e9
let a_lna = mag(v(xgm.g3) / v(rf_in))
let g_m3 = mag(i(vdrain) / v(xgm.g3))
let lna_gain_db = 20 * log10(a_lna)
let gm3_ms = g_m3 * 1e3
echo "lna_gain_db = $&lna_gain_db"
echo "gm3_ms = $&gm3_ms"
.endc
.end
