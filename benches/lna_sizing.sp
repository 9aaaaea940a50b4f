lna_sizing: LNA noise figure over the input width, input retuned at each width, on the block schematics

.include $ROOT/spice/coil.spice

* The widths are swept, so the core's blocks run from their own schematics
* here, not from the drawn core.
.include $ROOT/spice/lna.spice
.include $ROOT/spice/gm_stage.spice
.include $ROOT/spice/switch_pair.spice
.param nf1_sweep=100 nf2_sweep=40 lg_sweep=7.25n ls_sweep=0.683n

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The bias block holds M1's gate voltage, so every width runs at the chosen
* current density and the current scales with the width.
vsup    supply  0       {vdd}
Rsup    supply  vdd     1
Biref   vdd     iref    i=100u*(temper+273.15)/300.15
Rref    vdd     iref    1meg
Xbias   iref    vb_lna  vb_cas  vb_gm  vb_lo  vdd  0  bias

* ------------------------------------------------------------------------------
* Antenna port, LNA and its load
* ------------------------------------------------------------------------------
* noiseless source, its 290 K noise is added to the figure below
vrf     src     0       dc 0  ac 1
Rsrc    src     rf_in   50    noisy=0
Cprf    rf_in   0       100f
XLg     rf_in   rf_g    coil  ind={lg_sweep}
XLs     s1      0       coil  ind={ls_sweep}
XLd     vdd     d2      coil  ind={ind_ld}
XLsm    s3      0       coil  ind={ind_lsm}
Xlna    rf_g    g1      s1    d2     vb_lna  vb_cas  vdd  0  lna  nf1={nf1_sweep}  nf2={nf2_sweep}
Xgm     d2      s3      tail  vb_gm  0       gm_stage
Xsw     tail    lo_p    lo_n  if_p   if_n    vdd     0    switch_pair
Xlo     lo_in   lo_p    lo_n  vb_lo  vdd     0       lo_buffer
XLlo    lo_p    lo_n    vdd   coil_tap  ind={ind_llo}  k={k_llo}
Rlo     lo_in   0       50
Rif     if_p    if_n    10k

.control
set num_threads=1

* widths in 5 um fingers, cascode near 2/5
compose fingers values 60 70 80 90 100 110 120 140
compose cascode values 24 28 32 36 40 44 48 56
let chosen = 4
let nf_db = fingers * 0
let omega = 2 * pi * 2.45e9
let kt4rs = 4 * 1.380649e-23 * 290 * 50

* real-part slope of Ls, from one step at the first width
let slope = 0
let ls = 0.683e-9
let k = 0
while k < length(fingers)
  let n1 = fingers[k]
  let n2 = cascode[k]
  let lg = 7.93e-9 * 100 / n1 - ls
  alterparam nf1_sweep = $&n1
  alterparam nf2_sweep = $&n2

  * retune Lg and Ls to a 50 ohm input at 2.45 GHz
  let step = 0
  while step < 4
    alterparam lg_sweep = $&lg
    alterparam ls_sweep = $&ls
    reset
    ac lin 1 2.45e9 2.45e9
    let zin = v(rf_in) / (-i(vrf))
    set result = $curplot
    setplot const
    let re_err = 50 - real({$result}.zin)
    let im_err = -imag({$result}.zin)
    destroy $result
    if slope = 0
      let ls_probe = ls * 1.1
      alterparam ls_sweep = $&ls_probe
      reset
      ac lin 1 2.45e9 2.45e9
      let zin = v(rf_in) / (-i(vrf))
      set result = $curplot
      setplot const
      let slope = (real({$result}.zin) - 50 + re_err) / (0.1 * ls)
      destroy $result
    end
    let dls = (re_err - im_err / 8) / (slope - omega / 8)
    let dlg = im_err / omega - dls
    let ls = ls + dls
    let lg = lg + dlg
    let step = step + 1
  end

  * noise figure to d2, source referred to 290 K
  alterparam lg_sweep = $&lg
  alterparam ls_sweep = $&ls
  reset
  noise v(d2) vrf lin 1 2.45e9 2.45e9
  set result = $curplot
  setplot const
  let nf_point = 10 * log10(1 + {$result}.inoise_spectrum^2 / kt4rs)
  let nf_db[k] = nf_point
  let lg_nh = lg * 1e9
  let ls_nh = ls * 1e9
  let w1_um = n1 * 5
  echo "sweep w1_um=$&w1_um lg_nh=$&lg_nh ls_nh=$&ls_nh nf_db=$&nf_point"
  destroy all
  let k = k + 1
end

let nf_chosen_db = nf_db[chosen]
let nf_min_db = vecmin(nf_db)
let nf_excess_db = nf_chosen_db - nf_min_db
echo "nf_chosen_db = $&nf_chosen_db"
echo "nf_min_db = $&nf_min_db"
echo "nf_excess_db = $&nf_excess_db"
.endc
.end
