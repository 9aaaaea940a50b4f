bias: branch currents against the reference at the corner supply, 1.62 V and 1.98 V

.param rf_emf=0 lo_emf=0 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.control
set num_threads=1

* LNA current shift when the monitor switch loads vb_lna with 1 Mohm
op
let receive_current = @r.xdut.xls.rloss[i]
set result = $curplot
setplot const
let receive_current = {$result}.receive_current
destroy $result
alterparam mon_level = 1
reset
op
let mon_shift_pct = 100 * abs(@r.xdut.xls.rloss[i] / const.receive_current - 1)
echo "mon_shift_pct = $&mon_shift_pct"
destroy all
alterparam mon_level = 0
reset

* M1 and M3 currents through the coils' series loss. The LO buffer's first
* tail is printed too but left out of the figure, because the buffer limits and
* its second tail sets its own current at ss_hot by design.
let worst = 0
foreach supply 0 1.62 1.98
  if $supply > 0
    alterparam vdd = $supply
    reset
  end
  op
  let reference = i(vref)
  let errors = vector(3)
  let errors[0] = 100 * (@r.xdut.xls.rloss[i] / (45 * reference) - 1)
  let errors[1] = 100 * (@r.xdut.xlsm.rloss[i] / (30 * reference) - 1)
  let errors[2] = 100 * (@m.xdut.xlo.xm8.msky130_fd_pr__nfet_01v8[id] / (10 * reference) - 1)
  set result = $curplot
  setplot const
  let lna_pct = {$result}.errors[0]
  let gm_pct = {$result}.errors[1]
  let lo_pct = {$result}.errors[2]
  echo "supply $supply: M1 $&lna_pct %, M3 $&gm_pct %, M8 $&lo_pct %"
  let largest = max(abs(lna_pct), abs(gm_pct))
  if largest > worst
    let worst = largest
  end
  destroy $result
end
echo "mirror_error_pct = $&worst"
.endc
.end
