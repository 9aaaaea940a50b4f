# ------------------------------------------------------------------------------
# __main__.py    the model at one corner, as signoff's model bench
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

from model import decks, equations, netlist, ngspice
from model.characterise import Corner
from model.errors import ModelError

TONE_DBM = -30.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the model as signoff's model bench")
    return value


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def model_gain(corner):
    return equations.conversion_gain(corner.a_lna, corner.gm3, equations.switching_efficiency(corner.c[1]),
                                     corner.z_if)


def transistor_gain_db(folder, header, cells):
    """The conv_gain transient of rx_top at this corner, read by meas/gain.py."""
    folder = Path(folder)
    ngspice.run(folder, "conv_gain", decks.bench_text("conv_gain.sp").split("\n", 1)[1].rsplit(".end", 1)[0],
                header, cells)
    read = subprocess.run([sys.executable, str(decks.ROOT / "meas" / "gain.py"), "conv_gain.txt",
                           "--rf", str(decks.F_RF), "--lo", str(decks.F_LO), "--if", str(decks.F_IF),
                           "--start", "200e-9", "--stop", "1200e-9"],
                          cwd=folder, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if read.returncode != 0:
        raise ModelError(f"meas/gain.py failed on the transistor run: {read.stderr.strip()}")
    return ngspice.values(read.stdout, ["gain_db"])["gain_db"]


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise(corner):
    """SSB noise factor at 290 K and each source group's part of it, all at the IF output."""
    z2 = abs(corner.z_if) ** 2
    c = corner.c
    bands = {0: "band_0", **{(n, side): f"band_{n}_{'lower' if side < 0 else 'upper'}"
                             for n in (1, 3, 5, 7) for side in (-1, 1)}}

    source = {key: equations.source_noise(abs(corner.source_transfer[label]) ** 2) for key, label in bands.items()}
    source_signal = equations.folded({0: 0.0, (1, 1): source[(1, 1)]}, c) * z2
    source_total = equations.folded(source, c) * z2

    # ahead of the switches: M3's drain current in every band, through the switching function
    added = {}
    sources = corner.if_sources
    for name in set().union(*(corner.rf_density[label] for label in bands.values())):
        if not netlist.matches(name, sources["behind"]):
            density = {key: corner.rf_density[label].get(name, 0.0) for key, label in bands.items()}
            added[name] = equations.folded(density, c) * z2

    # behind them: the frozen phases
    parts = {}
    for name in set().union(*corner.if_density):
        if netlist.matches(name, sources["behind"]):
            parts[name] = equations.frozen_noise([phase.get(name, 0.0) for phase in corner.if_density],
                                                 [phase.get(name, 0.0) for phase in corner.if_flicker],
                                                 netlist.matches(name, sources["white"]))

    # Low-frequency noise at the switch gates takes the injected transfer.
    # The switches' white noise keeps its frozen-phase power average, because
    # it folds from every LO harmonic's sidebands and the injection measures
    # only the transfer's mean at low frequency.
    added.update(equations.injected_noise(parts, lambda name: netlist.matches(name, sources["gates"]),
                                          transfer_ratio(corner)))

    with open(corner.folder.parent / "noise_sources.csv", "w") as table:
        table.write("source,group,share_of_factor\n")
        for name, value in sorted(added.items(), key=lambda item: -item[1]):
            table.write(f"{name},{group(name, corner)},{value / source_signal:.5g}\n")

    grouped = {}
    for name, value in added.items():
        grouped[group(name, corner)] = grouped.get(group(name, corner), 0.0) + value
    factor = equations.noise_factor(source_signal, source_total, grouped)
    return factor, equations.shares(source_signal, source_total, grouped)


def transfer_ratio(corner):
    """Injected transfer from a switch gate to the IF over the frozen phases' own."""
    frozen = equations.frozen_transfer(corner.frozen_transfer)
    if frozen <= 0:
        raise ModelError("the frozen phases give no transfer from the switch gate")
    return abs(corner.injected_transfer) / frozen


def group(name, corner):
    """The block of a noise entry, by its instance path."""
    sources = corner.if_sources
    roles = {f"m.xdut.xcore.{device.name.lower()}.": role for role, device in corner.devices.items()}
    for prefix, role in roles.items():
        if name.startswith(prefix):
            return role
    if name.startswith("r.xdut.xcore.rgate_"):
        return "gate_resistance_" + name.split("rgate_")[1].split("_")[0]
    if name in corner.switch_gate_resistors:
        return "gate_resistance_switches"
    if netlist.matches(name, sources["coils"]):
        return "coil_llo"
    for prefix, label in (("m.xdut.xlo.", "lo_buffer"), ("r.xdut.xlo.", "lo_buffer"), ("rif", "if_bench_load"),
                          ("m.xdut.xbias.", "bias"), ("r.xdut.xbias.", "bias"), ("rref", "bias"),
                          ("r.xdut.xlg.", "coil_lg"), ("r.xdut.xls.", "coil_ls"), ("r.xdut.xld.", "coil_ld"),
                          ("r.xdut.xlsm.", "coil_lsm")):
        if name.startswith(prefix):
            return label
    if netlist.matches(name, sources["behind"]):
        return "if_loads"
    if name.startswith(("m.xdut.xcore.", "r.xdut.xcore.")):
        return "core_other"
    return "bench_other"


# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------

def intercept(corner, tone_dbm=TONE_DBM):
    """IIP3 read at the 1 MHz line: M1's and M3's third-order products cascaded,
    with M3's IM2 beat passed to the IF by the switching function's mean c0."""
    amplitude = equations.emf_of_dbm(tone_dbm)
    stages, lines = [], {}
    for role in ("m1", "m3"):
        gate, body = corner.terminals[role]
        loop = corner.loop[role]
        lines[role] = equations.two_tone(gate, body, corner.g[role], loop["vgs"], loop["vbs"], amplitude)
        fundamental, intermodulation, _ = lines[role]
        stages.append(equations.intercept_amplitude(amplitude, fundamental, intermodulation))

    # the switching pair's own third-order term, on M3's stage
    fundamental, intermodulation, beat = lines["m3"]
    switches = corner.switch_terms
    wanted = fundamental * abs(corner.c[1]) / 2
    switch_im3 = 0.75 * fundamental ** 3 * abs(switches[3][1]) / 2
    stages.append(equations.intercept_amplitude(amplitude, wanted, switch_im3))
    cascade = equations.cascade_iip3(stages, [1.0, 1.0, 1.0])

    # M3's beat through the mean split, and the pair's own square term
    leak = (beat * abs(corner.c[0]) + fundamental ** 2 * abs(switches[2][0])) * abs(corner.z_beat)
    apparent, slope = equations.apparent_iip3(amplitude, cascade, leak / (wanted * abs(corner.z_if)))
    return {"iip3_dbm": equations.available_dbm(apparent),
            "iip3_im3_dbm": equations.available_dbm(cascade),
            "iip3_lna_dbm": equations.available_dbm(stages[0]),
            "iip3_gm_dbm": equations.available_dbm(stages[1]),
            "iip3_switches_dbm": equations.available_dbm(stages[2]),
            "im3_slope": slope}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    temp = float(environment("SIGNOFF_TEMP"))

    corner = Corner(folder / "blocks", header, cells, temp).all()
    gain = model_gain(corner)
    gain_db = equations.db20(gain)
    transistors_db = transistor_gain_db(folder / "transient", header, cells)
    factor, parts = noise(corner)
    linearity = intercept(corner)

    print(f"gain_db = {gain_db:.3f}")
    print(f"gain_error_db = {abs(gain_db - transistors_db):.3f}")
    print("# noise figure: an estimate from .noise, source at 290 K, single sideband")
    print(f"nf_ssb_db = {equations.db10(factor):.3f}")
    for name, value in linearity.items():
        print(f"{name} = {value:.3f}")
    print(f"switching_transfer_vv = {abs(corner.injected_transfer):.4f}")
    print(f"switching_transfer_frozen_vv = {equations.frozen_transfer(corner.frozen_transfer):.4f}")
    print(f"switching_transfer_ratio_db = {equations.db20(transfer_ratio(corner)):.3f}")
    print(f"transistor_gain_db = {transistors_db:.3f}")
    print(f"a_lna_db = {equations.db20(abs(corner.a_lna)):.3f}")
    print(f"gm3_ms = {abs(corner.gm3) * 1e3:.3f}")
    print(f"eta = {equations.switching_efficiency(corner.c[1]):.4f}")
    print(f"c0 = {abs(corner.c[0]):.5f}")
    print(f"z_if_ohm = {abs(corner.z_if):.1f}")
    print(f"lo_phase_error_v = {corner.phase_error:.4f}")
    print(f"lo_split_error = {corner.split_error:.4f}")
    print(f"lo_clipped_phases = {corner.clipped}")
    print(f"if_offset_mv = {corner.if_offset * 1e3:.3f}")
    print(f"nf_share_antenna_signal_band = {1 / factor:.4f}")
    for name, share in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"nf_share_{name} = {share / factor:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
