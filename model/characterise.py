# ------------------------------------------------------------------------------
# characterise.py    block simulations that set the model's parameters
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from model import decks, netlist, ngspice
from model.equations import complex_of, fourier, surface, tone_transfer
from model.errors import ModelError

PHASES = 32
HARMONICS = (1, 3, 5, 7)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds {len(lines) - 1} rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path} has no column {' '.join(missing)}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} holds a field that is not a number") from None
    if data.shape[1] != len(header) or not np.isfinite(data).all():
        raise ModelError(f"{path} is garbled")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def value(values, name):
    """One printed number of a simulation's block, which must be there."""
    if name not in values or not math.isfinite(values[name]):
        raise ModelError(f"the simulation printed no number for {name}")
    return values[name]


def stage_split(current_p, current_n):
    """The second stage's split, (i_p - i_n) / (i_p + i_n), of the currents under lo_p and lo_n."""
    current_p, current_n = np.asarray(current_p, dtype=float), np.asarray(current_n, dtype=float)
    total = current_p + current_n
    if np.any(total == 0):
        raise ModelError("the LO buffer's second stage carries no current")
    return (current_p - current_n) / total


def noise_entries(values):
    """Device totals of a noise1 listing, {device: density}, and each device's flicker part.

    ngspice names a MOSFET's entries onoise.DEVICE and onoise.DEVICE.PART, and
    a resistor's onoise_DEVICE and onoise_DEVICE_PART.
    """
    names = {}
    for key, value in values.items():
        if key.startswith(("onoise.", "onoise_")) and key not in ("onoise_spectrum", "onoise_total"):
            if not math.isfinite(value):
                raise ModelError(f"the noise listing's value of {key} is not a number")
            names[key[len("onoise."):]] = value
    totals = [name for name in names
              if not any(name != other and name.startswith((other + ".", other + "_")) for other in names)]
    if not totals:
        raise ModelError("a noise listing holds no device")
    entries = {name: names[name] for name in totals}
    flicker = {name: sum(value ** 2 for part, value in names.items()
                         if part.startswith((name + ".", name + "_")) and part.endswith("1overf"))
               for name in totals}
    return entries, flicker


def read_injection(path, start, stop):
    """Transfer from the injected source to the differential IF at the tone, over whole periods."""
    time, columns = read_table(path, ["if_diff", "inject"])
    return tone_transfer(time, columns["if_diff"], columns["inject"], decks.F_INJECT, start, stop, 1 / decks.F_LO)


class Corner:
    """Every parameter of the model at one corner, from the block simulations."""

    def __init__(self, folder, header, cells, temp):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.temp = temp
        text = Path(cells).read_text()
        if not decks.TOP_FILE.is_file():
            raise ModelError(f"{decks.TOP_FILE} is missing")
        top = decks.TOP_FILE.read_text()
        self.cells = cells

        plain, self.devices, _ = netlist.probed(text, test_currents=True)
        noisy, _, _ = netlist.probed(text, gate_resistors=True)
        frozen, _, self.holds = netlist.probed(text, gate_resistors=True, test_currents=True, lo_holds=True,
                                               injection=True)
        injected, _, _ = netlist.probed(text, gate_resistors=True, injection=True)
        held = netlist.held_top(text, top)
        self.if_sources = netlist.if_sources(text, top)
        self.currents = netlist.stage_currents(text)
        self.gate_nodes = netlist.gate_nodes(text, top)
        self.switch_gate_resistors = netlist.switch_gate_resistors(text, top)
        self.netlists = {}
        for name, body in (("plain", plain), ("noisy", noisy), ("frozen", frozen), ("injected", injected)):
            path = self.folder / f"cells_{name}.spice"
            path.write_text(body)
            self.netlists[name] = path
        self.top = self.folder / "rx_top_held.spice"
        self.top.write_text(held)

    def run(self, name, body, cells):
        return ngspice.run(self.folder, name, body, self.header, cells)

    # --------------------------------------------------------------------------
    # Static LO
    # --------------------------------------------------------------------------

    def static(self):
        log = self.run("static", decks.static_body(self.temp), self.netlists["plain"])
        blocks = ngspice.tagged(log, "at")
        n = decks.NODES
        op = ngspice.values(log.split("at rf")[0],
                            [f"v({n[key]})" for key in ("g1", "s1", "mid", "g3", "s3", "m3_drain")])
        self.op = {key: op[f"v({n[key]})"] for key in ("g1", "s1", "mid", "g3", "s3", "m3_drain")}

        rf = blocks.get("rf") or {}
        port, gate3, drain3 = (complex_of(rf, f"{name}_z") for name in ("port", "gate3", "drain3"))
        self.a_lna = gate3 / port
        self.gm3 = drain3 / gate3
        self.terminals = {"m1": (complex_of(rf, "vgs1_z"), complex_of(rf, "vbs1_z")),
                          "m3": (complex_of(rf, "vgs3_z"), complex_of(rf, "vbs3_z"))}
        self.lna_gate_gain = gate3
        self.source_transfer = {}
        for label, _ in decks.band_frequencies():
            self.source_transfer[label] = complex_of(self.need(blocks, label), "drain3_z")

        self.loop = {role: {terminal: {label: -complex_of(self.need(blocks, f"{role}_{label}"), f"{terminal}_z")
                                       for label in ("fund", "second", "beat")}
                            for terminal in ("vgs", "vbs")} for role in ("m1", "m3")}
        self.z_if = complex_of(self.need(blocks, "load_if"), "vif_z") / 2
        self.z_beat = complex_of(self.need(blocks, "load_beat"), "vif_z") / 2

    @staticmethod
    def need(blocks, label):
        if label not in blocks:
            raise ModelError(f"the run printed nothing at {label}")
        return blocks[label]

    def rf_noise(self):
        log = self.run("rf_noise", decks.rf_noise_body(self.temp), self.netlists["noisy"])
        blocks = ngspice.tagged(log, "at")
        self.rf_density, self.rf_flicker = {}, {}
        for label, _ in decks.band_frequencies():
            entries, flicker = noise_entries(self.need(blocks, label))
            self.rf_density[label] = {name: root ** 2 for name, root in entries.items()}
            self.rf_flicker[label] = flicker

    # --------------------------------------------------------------------------
    # LO alone, then frozen at its phases
    # --------------------------------------------------------------------------

    def lo_alone(self):
        self.run("lo_alone", decks.lo_body(self.holds, self.currents, self.gate_nodes), self.netlists["plain"])
        nets = sorted({decks.lo_buffer_node(net) for pair in self.holds.values() for net in pair})
        gates = [f"v({node})" for node in self.gate_nodes.values()]
        columns = [f"v({net})" for net in nets] + gates + self.currents + ["v(vdd)", "v(if_p)", "v(if_n)"]
        time, wave = read_table(self.folder / "lo_alone.txt", columns)

        period = 1 / decks.F_LO
        stop = time[-1]
        start = stop - decks.LO_PERIODS * period
        if start < time[0]:
            raise ModelError("the LO run is shorter than its window")
        grid = start + (np.arange(decks.LO_PERIODS * PHASES) + 0.5) * period / PHASES

        def folded_period(column):
            return np.interp(grid, time, wave[column]).reshape(decks.LO_PERIODS, PHASES).mean(axis=0)

        def mean(column):
            return float(np.mean(np.interp(grid, time, wave[column])))

        self.hold_values = {f"hold_{name}": mean(f"v({decks.lo_buffer_node(top)})") - mean(f"v({decks.lo_buffer_node(bottom)})")
                            for name, (top, bottom) in self.holds.items()}
        self.hold_values["hold_if_p"] = mean("v(if_p)")
        self.hold_values["hold_if_n"] = mean("v(if_n)")
        self.supply = mean("v(vdd)")
        self.gate = {port: folded_period(f"v({node})") for port, node in self.gate_nodes.items()}
        self.gate_diff = self.gate["lo_p"] - self.gate["lo_n"]
        self.split_target = stage_split(*(folded_period(current) for current in self.currents))
        self.if_offset = mean("v(if_p)") - mean("v(if_n)")

    def frozen(self):
        """Quasi-static phases: each tank coil's hold puts its switch gate where
        the LO transient had it, and lo_in sits at the DC level whose second-stage
        current split matches the transient's at that phase."""
        centred = {f"hold_{port}": float(np.mean(self.gate[port])) - self.supply for port in self.gate}
        hold_values = {**self.hold_values, **centred}

        low, high, step = -0.9, 0.9, 0.005
        self.run("transfer", decks.transfer_body(self.temp, hold_values, self.top, self.currents, low, high, step),
                 self.netlists["frozen"])
        level, columns = read_table(self.folder / "transfer.txt", self.currents)
        curve = stage_split(*(columns[current] for current in self.currents))

        # the monotonic stretch through zero; phases beyond it sit at its ends
        first, last = sorted((int(np.argmin(curve)), int(np.argmax(curve))))
        stretch = slice(first, last + 1)
        if not (np.diff(curve[stretch]) > 0).all() and not (np.diff(curve[stretch]) < 0).all():
            raise ModelError("the frozen LO buffer's split is not monotonic between its extremes")
        order = np.argsort(curve[stretch])
        reached = (self.split_target > curve.min()) & (self.split_target < curve.max())
        self.clipped = int(PHASES - np.sum(reached))
        levels = np.interp(self.split_target, curve[stretch][order], level[stretch][order])
        slopes = np.gradient(curve, level)

        holds = [{f"v.xdut.vhold_{port}": self.gate[port][index] - self.supply for port in self.gate}
                 for index in range(PHASES)]

        # Each coil's loss and the supply's own resistor drop the gate by the
        # buffer's current at that phase, and the split moves with the gates'
        # voltage on the cascodes, so the holds and the levels take one
        # corrective step from the operating points.
        log = self.run("holds", decks.phases_body(self.temp, hold_values, self.top, self.currents, self.gate_nodes,
                                                  levels, holds, operating_points_only=True), self.netlists["frozen"])
        blocks = ngspice.tagged(log, "phase")
        for index, values in enumerate(holds):
            point = self.need(blocks, str(index))
            for port in self.gate:
                values[f"v.xdut.vhold_{port}"] += self.gate[port][index] - value(point, f"v({self.gate_nodes[port]})")
            got = stage_split(value(point, "stage_p"), value(point, "stage_n"))
            slope = np.interp(levels[index], level, slopes)
            if reached[index] and abs(slope) > 0.1:
                levels[index] = np.clip(levels[index] + (self.split_target[index] - got) / slope, low, high)

        log = self.run("phases", decks.phases_body(self.temp, hold_values, self.top, self.currents, self.gate_nodes,
                                                   levels, holds), self.netlists["frozen"])
        blocks = ngspice.tagged(log, "phase")
        if sorted(map(int, blocks)) != list(range(PHASES)):
            raise ModelError(f"the frozen run printed {len(blocks)} of {PHASES} phases")

        gates = [f"v({self.gate_nodes[port]})" for port in ("lo_p", "lo_n")]
        self.split = {0: [], **{k: [] for k in range(1, 8)}}
        self.if_density, self.if_flicker, self.frozen_transfer = [], [], []
        frozen_diff, frozen_split = [], []
        for index in range(PHASES):
            values = blocks[str(index)]
            frozen_diff.append(value(values, gates[0]) - value(values, gates[1]))
            frozen_split.append(stage_split(value(values, "stage_p"), value(values, "stage_n")))
            self.split[0].append(complex_of(values, "split_0_z"))
            for k in range(1, 8):
                self.split[k].append(complex(value(values, f"split_{k}_re"), value(values, f"split_{k}_im")))
            self.frozen_transfer.append(complex_of(values, "inject_z"))
            entries, flicker = noise_entries(values)
            self.if_density.append({name: root ** 2 for name, root in entries.items()})
            self.if_flicker.append(flicker)
        self.phase_error = float(np.max(np.abs(np.array(frozen_diff) - self.gate_diff)))
        self.split_error = float(np.max(np.abs(np.array(frozen_split) - self.split_target)[reached], initial=0.0))

        # the pair's split against its tail current, i_p - i_n = b1 i + b2 i^2 + b3 i^3 at each phase
        curvature = []
        for index in range(PHASES):
            _, columns = read_table(self.folder / f"switch_{index}.txt", ["split", "total"])
            total = columns["total"] - columns["total"][len(columns["total"]) // 2]
            curvature.append(np.polynomial.polynomial.polyfit(total, columns["split"], 5)[1:4])
        curvature = np.array(curvature)
        self.switch_terms = {order: {k: fourier(curvature[:, order - 1], k) for k in (0, 1)} for order in (1, 2, 3)}
        self.c = {0: fourier(self.split[0], 0)}
        for k in HARMONICS:
            self.c[k] = fourier(self.split[k], k)

    # --------------------------------------------------------------------------
    # Injection
    # --------------------------------------------------------------------------

    def injection(self):
        self.run("injection", decks.injection_body(), self.netlists["injected"])
        self.injected_transfer = read_injection(self.folder / "injection.txt", *decks.injection_window())

    # --------------------------------------------------------------------------
    # M1 and M3 alone
    # --------------------------------------------------------------------------

    def polynomials(self):
        op = self.op
        bias = {"m1": (op["g1"] - op["s1"], op["mid"] - op["s1"], -op["s1"]),
                "m3": (op["g3"] - op["s3"], op["m3_drain"] - op["s3"], -op["s3"])}
        self.g = {}
        for role, (vgs, vds, vbs) in bias.items():
            folder = self.folder / f"replica_{role}"
            ngspice.run(folder, "replica", decks.replica_body(self.devices[role], vgs, vds, vbs), self.header)
            gate, columns = read_table(folder / "replica.txt", ["drain", "body"])
            self.g[role] = surface(gate, columns["body"], columns["drain"])
            if self.g[role][1, 0] <= 0:
                raise ModelError(f"{role}'s replica has no positive transconductance")

    def all(self):
        self.static()
        self.rf_noise()
        self.lo_alone()
        self.frozen()
        self.injection()
        self.polynomials()
        return self
