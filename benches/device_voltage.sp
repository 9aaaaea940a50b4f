device_voltage: largest terminal voltages of the switches and the LO stage, LO alone

.param rf_emf=0 lo_emf=0.63246 test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.include $ROOT/benches/ports.inc
.include $ROOT/benches/fixture.inc

.save v(vdd) v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.lo_p) v(xdut.lo_n) v(xdut.xcore.tail)
+     v(xdut.xlo.g9) v(xdut.xlo.g10) v(xdut.xlo.c9) v(xdut.xlo.c10) v(xdut.xlo.s2)

.control
set num_threads=1

* 30 ns to settle, then 73 whole LO periods
tran 5p 60n 30n 5p

* switches: M4 into if_n on lo_p, M5 into if_p on lo_n
let m4_vgs = vecmax(abs(v(xdut.lo_gp) - v(xdut.xcore.tail)))
let m4_vgd = vecmax(abs(v(xdut.lo_gp) - v(if_n)))
let m4_vds = vecmax(abs(v(if_n) - v(xdut.xcore.tail)))
let m5_vgs = vecmax(abs(v(xdut.lo_gn) - v(xdut.xcore.tail)))
let m5_vgd = vecmax(abs(v(xdut.lo_gn) - v(if_p)))
let m5_vds = vecmax(abs(v(if_p) - v(xdut.xcore.tail)))

* LO pair M9 and M10, and their cascodes M12 and M13 with gates at vdd
let m9_vgs = vecmax(abs(v(xdut.xlo.g9) - v(xdut.xlo.s2)))
let m9_vgd = vecmax(abs(v(xdut.xlo.g9) - v(xdut.xlo.c9)))
let m9_vds = vecmax(abs(v(xdut.xlo.c9) - v(xdut.xlo.s2)))
let m10_vgs = vecmax(abs(v(xdut.xlo.g10) - v(xdut.xlo.s2)))
let m10_vgd = vecmax(abs(v(xdut.xlo.g10) - v(xdut.xlo.c10)))
let m10_vds = vecmax(abs(v(xdut.xlo.c10) - v(xdut.xlo.s2)))
let m12_vgs = vecmax(abs(v(vdd) - v(xdut.xlo.c9)))
let m12_vgd = vecmax(abs(v(vdd) - v(xdut.lo_n)))
let m12_vds = vecmax(abs(v(xdut.lo_n) - v(xdut.xlo.c9)))
let m13_vgs = vecmax(abs(v(vdd) - v(xdut.xlo.c10)))
let m13_vgd = vecmax(abs(v(vdd) - v(xdut.lo_p)))
let m13_vds = vecmax(abs(v(xdut.lo_p) - v(xdut.xlo.c10)))

* largest of each kind, then of all
let switch_vgs_v = max(m4_vgs, m5_vgs)
let switch_vgd_v = max(m4_vgd, m5_vgd)
let switch_vds_v = max(m4_vds, m5_vds)
let lo_pair_vgs_v = max(m9_vgs, m10_vgs)
let lo_pair_vgd_v = max(m9_vgd, m10_vgd)
let lo_pair_vds_v = max(m9_vds, m10_vds)
let cascode_vgs_v = max(m12_vgs, m13_vgs)
let cascode_vgd_v = max(m12_vgd, m13_vgd)
let cascode_vds_v = max(m12_vds, m13_vds)
let device_v_max = max(max(max(switch_vgs_v, switch_vgd_v), max(switch_vds_v, lo_pair_vgs_v)), max(max(lo_pair_vgd_v, lo_pair_vds_v), max(max(cascode_vgs_v, cascode_vgd_v), cascode_vds_v)))

echo "switch_vgs_v = $&switch_vgs_v"
echo "switch_vgd_v = $&switch_vgd_v"
echo "switch_vds_v = $&switch_vds_v"
echo "lo_pair_vgs_v = $&lo_pair_vgs_v"
echo "lo_pair_vgd_v = $&lo_pair_vgd_v"
echo "lo_pair_vds_v = $&lo_pair_vds_v"
echo "cascode_vgs_v = $&cascode_vgs_v"
echo "cascode_vgd_v = $&cascode_vgd_v"
echo "cascode_vds_v = $&cascode_vds_v"
echo "device_v_max = $&device_v_max"
.endc
.end
