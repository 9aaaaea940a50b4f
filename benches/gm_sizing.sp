gm_sizing: antenna port to transconductor drain over the M3 width, at fixed M3 current, on the block schematics

.include $ROOT/spice/coil.spice

* The widths are swept, so the core's blocks run from their own schematics
* here, not from the drawn core.
.include $ROOT/spice/lna.spice
.include $ROOT/spice/gm_stage.spice
.include $ROOT/spice/switch_pair.spice
.param nf3_sweep=50 rep_fingers=5 ctank_sweep=5.44p

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup    supply  0       {vdd}
Rsup    supply  vdd     1
Biref   vdd     iref    i=100u*(temper+273.15)/300.15
Rref    vdd     iref    1meg
Xbias   iref    vb_lna  vb_cas  vb_spare  vb_lo  vdd  0  bias

* M3 held at 3 mA by a bench diode of 1/10 of M3, with 10 times the loss of Lsm
Iset    vdd     vb_gm   300u
Xrep    vb_gm   vb_gm   rep_s   0   sky130_fd_pr__nfet_01v8  w={5*rep_fingers}  l=0.15  nf={rep_fingers}
+               ad={0.725*rep_fingers} as={0.725*rep_fingers} pd={5.29*rep_fingers} ps={5.29*rep_fingers}
Rrep    rep_s   0       28.86
Crep    vb_gm   0       10p

* ------------------------------------------------------------------------------
* Antenna port, LNA, transconductor and its load
* ------------------------------------------------------------------------------
vrf     src     0       dc 0  ac 1
Rsrc    src     rf_in   50
Cprf    rf_in   0       100f
XLg     rf_in   rf_g    coil  ind={ind_lg}
XLs     s1      0       coil  ind={ind_ls}
XLd     vdd     d2      coil  ind={ind_ld}
XLsm    s3      0       coil  ind={ind_lsm}
Xlna    rf_g    g1      s1    d2      vb_lna  vb_cas  vdd  0  lna  ctank={ctank_sweep}
Xgm     d2      s3      drain vb_gm   0       gm_stage  nf3={nf3_sweep}
vdrain  tail    drain   0
Xsw     tail    lo_p    lo_n  if_p    if_n    vdd     0    switch_pair
Xlo     lo_in   lo_p    lo_n  vb_lo   vdd     0       lo_buffer
XLlo    lo_p    lo_n    vdd   coil_tap  ind={ind_llo}  k={k_llo}
Rlo     lo_in   0       50
Rif     if_p    if_n    10k

* tank probe, off but for the retune
iprobe  0       d2      dc 0  ac 0

.control
set num_threads=1

* M3 widths in 5 um fingers
compose fingers values 20 30 40 50 60 80 100 120 160
let chosen = 3
let gain_db = fingers * 0
let omega = 2 * pi * 2.45e9
let ctank = 5.44e-12

let k = 0
while k < length(fingers)
  let n3 = fingers[k]
  let nrep = n3 / 10
  alterparam nf3_sweep = $&n3
  alterparam rep_fingers = $&nrep

  * retune the tank: cancel the susceptance seen at d2
  let step = 0
  while step < 2
    alterparam ctank_sweep = $&ctank
    reset
    alter vrf acmag = 0
    alter iprobe acmag = 1
    ac lin 1 2.45e9 2.45e9
    let yd2 = 1 / v(d2)
    set result = $curplot
    setplot const
    let ctank = ctank - imag({$result}.yd2) / omega
    destroy $result
    let step = step + 1
  end

  * gain from the port voltage to M3's drain current
  alterparam ctank_sweep = $&ctank
  reset
  ac lin 1 2.45e9 2.45e9
  let gm_total = mag(i(vdrain) / v(rf_in))
  let m3_current = 0
  set result = $curplot
  setplot const
  let gain_point = 20 * log10({$result}.gm_total)
  let gain_db[k] = gain_point
  let w3_um = n3 * 5
  let ctank_pf = ctank * 1e12
  echo "sweep w3_um=$&w3_um ctank_pf=$&ctank_pf gain_dbs=$&gain_point"
  destroy all
  let k = k + 1
end

let gain_chosen_db = gain_db[chosen]
let gain_best_db = vecmax(gain_db)
let gain_shortfall_db = gain_best_db - gain_chosen_db
echo "gain_chosen_dbs = $&gain_chosen_db"
echo "gain_shortfall_db = $&gain_shortfall_db"
.endc
.end
