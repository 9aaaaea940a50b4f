lo_step: LO swing, headroom and a 1 mV step at the LO input, whole receiver

.param rf_emf=0 lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
option method=gear
save v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.xcore.tail) v(if_p) v(if_n)

* windows of whole LO periods on a 2 ps grid, the step falling at period 59
* (24.1 ns): one just after it, one 30 ns later once both couplings settle
let period = 1 / 2.449e9
let i_early = floor(61 * period / 2p)
let i_early_end = floor(73 * period / 2p)
let i_late = floor(132 * period / 2p)
let i_late_end = floor(146 * period / 2p)

* run without the step, which also gives the static figures
tran 2p 60n 0
linearize v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.xcore.tail) v(if_p) v(if_n)
let vdiff = v(xdut.lo_gp) - v(xdut.lo_gn)
let ifd = v(if_p) - v(if_n)
let ifc = (v(if_p) + v(if_n)) / 2
let lo_win = vdiff[i_late, i_late_end]
* the smaller of the two peaks, since the duty cycle is not exactly half
let lo_pos = vecmax(lo_win)
let lo_neg = -vecmin(lo_win)
let lo_swing = lo_pos
if lo_neg < lo_pos
  let lo_swing = lo_neg
end
let tail_min = vecmin(v(xdut.xcore.tail)[i_late, i_late_end])
let if_dc = mean(ifc[i_late, i_late_end])
let early_flat = mean(ifd[i_early, i_early_end])
let late_flat = mean(ifd[i_late, i_late_end])

* gate-drain voltage of M4 at the first rising LO crossing of the window
let k = i_late
while vdiff[k] >= 0 or vdiff[k + 1] < 0
  let k = k + 1
end
let vgd = v(xdut.lo_gp)[k] - v(if_n)[k]

* kept as strings across the change of plot
set fig_swing = "$&lo_swing"
set fig_tail = "$&tail_min"
set fig_if = "$&if_dc"
set fig_vgd = "$&vgd"
set early_flat = "$&early_flat"
set late_flat = "$&late_flat"
set i_early = "$&i_early"
set i_early_end = "$&i_early_end"
set i_late = "$&i_late"
set i_late_end = "$&i_late_end"

* same run with the step
alterparam lo_step = 1m
reset
tran 2p 60n 0
linearize v(if_p) v(if_n)
let ifd = v(if_p) - v(if_n)
let early_mv = (mean(ifd[$i_early, $i_early_end]) - $early_flat) * 1000
let late_mv = (mean(ifd[$i_late, $i_late_end]) - $late_flat) * 1000

echo "lo_swing_v = $fig_swing"
echo "tail_min_v = $fig_tail"
echo "if_dc_v = $fig_if"
echo "lo_step_if_mv = $&late_mv"
echo "lo_step_early_mv = $&early_mv"
echo "switch_vgd_v = $fig_vgd"
.endc
.end
