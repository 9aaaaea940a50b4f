stability: Edwards-Sinsky mu of the LNA with its coils, 0.1 to 10 GHz

.include $ROOT/spice/coil.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup    supply  0       {vdd}
Rsup    supply  vdd     1
Biref   vdd     iref    i=100u*(temper+273.15)/300.15
Rref    vdd     iref    1meg
Xbias   iref    vb_lna  vb_cas  vb_gm  vb_lo  vdd  0  bias

* ------------------------------------------------------------------------------
* LNA with coils, ports at the antenna and at d2
* ------------------------------------------------------------------------------
vport1  rf_in   0       dc 0  ac 1  portnum=1  z0=50
Cprf    rf_in   0       100f
XLg     rf_in   rf_g    coil  ind={ind_lg}
XLs     s1      0       coil  ind={ind_ls}
XLd     vdd     d2      coil  ind={ind_ld}
Xlna    rf_g    g1      s1    d2  vb_lna  vb_cas  vdd  0  lna

* port 2 through a bench DC block, so any passive load at d2 is covered
vport2  out2    0       dc 0  ac 1  portnum=2  z0=50
Cblock  out2    d2      100p

.control
set num_threads=1
sp dec 100 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"
.endc
.end
