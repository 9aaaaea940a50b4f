# ------------------------------------------------------------------------------
# decks.py    deck bodies of the model's block simulations
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from model.errors import ModelError
from model.netlist import INJECTED, SHUNT_OPEN, SHUNT_RF

ROOT = Path(__file__).resolve().parent.parent

F_LO       = 2.449e9
F_RF       = 2.451e9
F_IF       = 2e6
F_BEAT     = 1e6
F_INJECT   = 3e6
LO_EMF     = 0.63246
INJECT_EMF = 1e-3
T0         = 290.0

# the cells that the configuration supplies; the benches' own copies are dropped
CELL_FILES = ("lna", "gm_stage", "switch_pair", "injector", "rx_core", "bias", "lo_buffer")

# receiver nodes, as rx_top and the extracted core name them
NODES = {
    "g1": "xdut.xcore.g1", "s1": "xdut.s1", "mid": "xdut.xcore.xlna_mid",
    "g3": "xdut.xcore.xgm_g3", "s3": "xdut.s3", "tail": "xdut.xcore.tail",
    "m3_drain": "xdut.xcore.m3_drain", "m3_sense": "xdut.xcore.m3_sense",
    "switch_p_sense": "xdut.xcore.switch_p_sense", "switch_n_sense": "xdut.xcore.switch_n_sense",
}

TOP_FILE = ROOT / "spice" / "rx_top.spice"


def bench_text(name, top=None):
    """A bench file of the project with $ROOT filled in, its own include files
    inlined, and the cells' files left out, since the configuration supplies them.
    A top file, if given, stands in for spice/rx_top.spice."""
    path = ROOT / "benches" / name
    if not path.is_file():
        raise ModelError(f"bench file {path} is missing")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and Path(match[1]).stem in CELL_FILES:
            continue
        if match and Path(match[1]).parent == ROOT / "benches":
            lines.append(bench_text(Path(match[1]).name, top))
            continue
        if match and top and Path(match[1]) == TOP_FILE:
            lines.append(f".include {top}")
            continue
        lines.append(line)
    return "\n".join(lines)


def lo_buffer_node(net):
    ports = {"lo_in": "lo_in", "lo_p": "xdut.lo_p", "lo_n": "xdut.lo_n", "vdd": "vdd", "vss": "0"}
    return ports.get(net, f"xdut.xlo.{net}")


def ports(temp, lo_dc=False):
    """Antenna, LO and test ports with their bench impedances, sources at 290 K.

    The antenna source is noiseless, so the model adds its 290 K noise itself.
    """
    dtemp = T0 - 273.15 - temp
    lo = "vlo     lo_src    0   dc {lo_dc}  ac 0" if lo_dc else "vlo     lo_src    0   dc 0  ac 0"
    return f"""
.param loop_level=0 mon_level=0 iref_ptat=1 lo_dc=0
vrf     rf_src    0          dc 0  ac 1
Rrf     rf_src    rf_in      50    noisy=0
Cprf    rf_in     0          100f
{lo}
Rlo     lo_src    lo_in      50    dtemp={dtemp:.4g}
Cplo    lo_in     0          100f
vtest   test_src  0          dc 0
Rtest   test_src  test_in    50    dtemp={dtemp:.4g}
Cptest  test_in   0          100f
Iif     if_n      if_p       dc 0  ac 0
"""


def fixture(top=None):
    text = bench_text("fixture.inc", top)
    if top and f".include {top}" not in text:
        raise ModelError(f"the fixture does not include {TOP_FILE}")
    return text


def print_complex(name, expression):
    return f"let {name}_z = {expression}\nprint real({name}_z) imag({name}_z)"


# ------------------------------------------------------------------------------
# Static LO: gains, loop impedances, IF load, operating point
# ------------------------------------------------------------------------------

def static_body(temp):
    n = NODES
    vgs1 = f"v({n['g1']}) - v({n['s1']})"
    vgs3 = f"v({n['g3']}) - v({n['s3']})"
    vbs1 = f"-v({n['s1']})"
    vbs3 = f"-v({n['s3']})"
    m3 = f"v({n['m3_sense']})"
    bands = band_frequencies()
    lines = [ports(temp), fixture(), ".control", "set num_threads=1", "op",
             f"print v({n['g1']}) v({n['s1']}) v({n['mid']}) v({n['g3']}) v({n['s3']}) v({n['m3_drain']}) v(if_p) v(if_n)",
             f"print v({n['m3_sense']})"]

    # antenna to M3's gate and drain, and the EMF to M3's drain in every band
    lines += [f"ac lin 1 {F_RF} {F_RF}", "echo at rf",
              print_complex("port", "v(rf_in)"), print_complex("gate3", f"v({n['g3']})"),
              print_complex("drain3", m3), print_complex("vgs1", vgs1), print_complex("vgs3", vgs3),
              print_complex("vbs1", vbs1), print_complex("vbs3", vbs3)]
    for label, frequency in bands:
        lines += [f"ac lin 1 {frequency} {frequency}", f"echo at {label}", print_complex("drain3", m3)]

    # loop impedances seen by M1's and M3's channels
    lines += ["alter @vrf[acmag]=0"]
    for role, vgs, vbs in (("m1", vgs1, vbs1), ("m3", vgs3, vbs3)):
        lines += [f"alter @i.xdut.xcore.itest_{role}[acmag]=1"]
        for label, frequency in (("fund", F_RF), ("second", 2 * F_RF), ("beat", F_BEAT)):
            lines += [f"ac lin 1 {frequency} {frequency}", f"echo at {role}_{label}", print_complex("vgs", vgs),
                      print_complex("vbs", vbs)]
        lines += [f"alter @i.xdut.xcore.itest_{role}[acmag]=0"]

    # IF load, a differential current into if_p
    lines += ["alter @iif[acmag]=1"]
    for label, frequency in (("if", F_IF), ("beat", F_BEAT)):
        lines += [f"ac lin 1 {frequency} {frequency}", f"echo at load_{label}", print_complex("vif", "v(if_p) - v(if_n)")]
    lines += [".endc"]
    return "\n".join(lines)


def band_frequencies(harmonics=(1, 3, 5, 7)):
    """The IF itself and both sidebands of each odd LO harmonic."""
    bands = [("band_0", F_IF)]
    for n in harmonics:
        bands += [(f"band_{n}_lower", n * F_LO - F_IF), (f"band_{n}_upper", n * F_LO + F_IF)]
    return bands


def rf_noise_body(temp):
    """M3's drain current noise in every band, LO static, gate resistances in."""
    lines = [ports(temp), fixture(), ".control", "set num_threads=1"]
    for label, frequency in band_frequencies():
        lines += [f"noise v({NODES['m3_sense']}) vrf lin 1 {frequency} {frequency} 1",
                  f"echo at {label}", "print all", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# LO alone: the switch gates and the second stage's split over whole periods
# ------------------------------------------------------------------------------

LO_SETTLE = 60e-9
LO_PERIODS = 8


def lo_body(holds, currents, gates):
    nets = sorted({lo_buffer_node(net) for pair in holds.values() for net in pair})
    stop = LO_SETTLE
    start = stop - (LO_PERIODS + 1) / F_LO
    saved = " ".join([*(f"v({net})" for net in [*nets, *gates.values(), "vdd", "if_p", "if_n"]), *currents])
    return f"""
.param rf_emf=0 lo_emf={LO_EMF} test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
{bench_text('ports.inc')}
{fixture()}
.control
set num_threads=1
save {saved}
tran 2p {stop:.6g} {start:.6g} 2p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata lo_alone.txt {saved}
.endc
"""


# ------------------------------------------------------------------------------
# Injection: a tone in series with one switch gate, RF off
# ------------------------------------------------------------------------------

INJECT_SETTLE = 100e-9
INJECT_PERIODS = 1


def injection_window():
    """Start and stop of the read, whole periods of the injected tone after the settling time."""
    return INJECT_SETTLE, INJECT_SETTLE + INJECT_PERIODS / F_INJECT


def injection_body():
    """The LO on, RF off and the tone in series with one switch gate."""
    start, stop = injection_window()
    margin = 2 / F_LO
    return f"""
.param rf_emf=0 lo_emf={LO_EMF} test_emf=0 loop_level=0 mon_level=0 iref_ptat=1
.param inject_emf={INJECT_EMF} inject_freq={F_INJECT}
{bench_text('ports.inc')}
{fixture()}
.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.xcore.inject_sense)
tran 10p {stop + margin:.6g} {start - margin:.6g} 10p
let if_diff = v(if_p) - v(if_n)
let inject = v(xdut.xcore.inject_sense)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata injection.txt if_diff inject
.endc
"""


# ------------------------------------------------------------------------------
# LO frozen: transfer curve, then the phases
# ------------------------------------------------------------------------------

def hold_params(hold_values):
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in hold_values.items())


def frozen_prelude(temp, hold_values, top):
    return "\n".join([ports(temp, lo_dc=True), hold_params(hold_values),
                      f".param inject_emf=0 inject_freq={F_INJECT}", fixture(top),
                      "Lhif_p  if_p  hif_p  1", "Vhif_p  hif_p  0  dc {hold_if_p}",
                      "Lhif_n  if_n  hif_n  1", "Vhif_n  hif_n  0  dc {hold_if_n}"])


def transfer_body(temp, hold_values, top, currents, low, high, step):
    return f"""
{frozen_prelude(temp, hold_values, top)}
.control
set num_threads=1
save {' '.join(currents)}
dc vlo {low:.6g} {high:.6g} {step:.6g}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata transfer.txt {' '.join(currents)}
.endc
"""


# tail current swept at each phase for the switching pair's own curvature
SWITCH_SWEEP = 1.2e-3


def phases_body(temp, hold_values, top, currents, gates, levels, holds, harmonics=7, operating_points_only=False):
    n = NODES
    split = f"(v({n['switch_p_sense']}) - v({n['switch_n_sense']})) / v({n['m3_sense']})"
    inject = f"@v.xdut.xcore.vinject_{INJECTED}[acmag]"
    lines = [frozen_prelude(temp, hold_values, top), ".control", "set num_threads=1",
             "alter @vrf[acmag]=0", "alter @i.xdut.xcore.itest_m3[acmag]=1"]
    for index, level in enumerate(levels):
        lines += [f"alter @vlo[dc]={level:.9g}"]
        lines += [f"alter @{source}[dc]={value:.9g}" for source, value in holds[index].items()]
        lines += ["op", f"echo phase {index}", f"print v({gates['lo_p']}) v({gates['lo_n']})",
                  f"let stage_p = {currents[0]}", f"let stage_n = {currents[1]}", "print stage_p stage_n"]
        if operating_points_only:
            continue
        lines += [f"ac lin 1 {F_IF} {F_IF}", print_complex("split_0", split)]
        lines += [f"alter @c.xdut.xcore.cshunt_{role}[capacitance]={SHUNT_RF:g}" for role in ("switch_p", "switch_n")]
        lines += [f"ac lin {harmonics} {F_LO} {harmonics * F_LO}", f"let split_z = {split}"]
        lines += [f"let split_{k}_re = real(split_z[{k - 1}])\nlet split_{k}_im = imag(split_z[{k - 1}])\n"
                  f"print split_{k}_re split_{k}_im" for k in range(1, harmonics + 1)]
        lines += [f"alter @c.xdut.xcore.cshunt_{role}[capacitance]={SHUNT_OPEN:g}" for role in ("switch_p", "switch_n")]
        lines += ["alter @i.xdut.xcore.itest_m3[acmag]=0", f"alter {inject}=1",
                  f"ac lin 1 {F_INJECT} {F_INJECT}", print_complex("inject", "v(if_p) - v(if_n)"),
                  f"alter {inject}=0", "alter @vlo[acmag]=1",
                  f"noise v(if_p, if_n) vlo lin 1 {F_IF} {F_IF} 1", "print all",
                  "alter @vlo[acmag]=0",
                  f"dc i.xdut.xcore.itest_m3 {-SWITCH_SWEEP:.6g} {SWITCH_SWEEP * 1.001:.6g} {SWITCH_SWEEP / 12:.6g}",
                  f"let split = v({n['switch_p_sense']}) - v({n['switch_n_sense']})",
                  f"let total = v({n['switch_p_sense']}) + v({n['switch_n_sense']})",
                  "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                  f"wrdata switch_{index}.txt split total",
                  "alter @i.xdut.xcore.itest_m3[acmag]=1", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Device polynomials: M1 and M3 alone at their operating points
# ------------------------------------------------------------------------------

SWEEP_HALF = 0.08
SWEEP_STEP = 0.004


def replica_body(device, vgs, vds, vbs):
    parameters = " ".join(device.line.split()[6:])
    return f"""
vd   d  0  dc {vds:.9g}
vg   g  0  dc {vgs:.9g}
vb   b  0  dc {vbs:.9g}
Xrep d  g  0  b  {device.model} {parameters}
.control
set num_threads=1
dc vg {vgs - SWEEP_HALF:.9g} {vgs + SWEEP_HALF + SWEEP_STEP / 2:.9g} {SWEEP_STEP} vb {vbs - SWEEP_HALF:.9g} {vbs + SWEEP_HALF + SWEEP_STEP / 2:.9g} {SWEEP_STEP}
let drain = -i(vd)
let body = v(b)
set wr_singlescale
set wr_vecnames
set numdgt=14
wrdata replica.txt drain body
.endc
"""
