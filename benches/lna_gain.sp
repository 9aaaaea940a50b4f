lna_gain: LNA gain from the antenna port to M3's gate, in the core

.param iref_ptat=1
.include $ROOT/benches/core_fixture.inc

vrf     src     0       dc 0  ac 1
Rsrc    src     rf_in   50
Cprf    rf_in   0       100f

.control
set num_threads=1
ac lin 1 2.451e9 2.451e9

* M3's source current stands for its drain current at RF
let a_lna = mag(v(xcore.xgm.g3) / v(rf_in))
let g_m3 = mag(i(vs3) / v(xcore.xgm.g3))
let lna_gain_db = 20 * log10(a_lna)
let gm3_ms = g_m3 * 1e3
echo "lna_gain_db = $&lna_gain_db"
echo "gm3_ms = $&gm3_ms"
.endc
.end
