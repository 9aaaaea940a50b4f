# ------------------------------------------------------------------------------
# netlist.py    probed copies of the cells' netlist for characterisation
# ------------------------------------------------------------------------------

import re

from model.errors import ModelError

# poly sheet resistance from the PDK's Magic technology file, ohm per square
POLY_SHEET_OHM = 48.2

# Gate contacts as drawn: M1's fingers are joined by poly bars at both ends,
# the other devices' generators contact each finger at one end.
GATE_ENDS = {"m1": 2, "m2": 1, "m3": 1, "switch_p": 1, "switch_n": 1}


class Device:
    """One MOSFET instance line of a flat subcircuit."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.nets = words[1:5]
        self.model = words[5]
        self.params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        self.line = line

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        return (self.nets[0], self.nets[2])

    def number(self, key):
        try:
            return float(self.params[key])
        except (KeyError, ValueError):
            raise ModelError(f"device {self.name} has no numeric {key}") from None

    def gate_resistance(self, ends):
        """Rg = Rsh W / (12 n^2 L) with both ends contacted, 3 in place of 12 with one."""
        width, length, fingers = self.number("w"), self.number("l"), self.number("nf")
        return POLY_SHEET_OHM * width / ((12 if ends == 2 else 3) * fingers ** 2 * length)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def joined_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Netlist:
    def __init__(self, text):
        self.lines = joined_lines(text)
        self.bodies = {}
        current = None
        for index, line in enumerate(self.lines):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1].lower()
                self.bodies[current] = [index, None]
            elif words and words[0].lower() == ".ends" and current:
                self.bodies[current][1] = index
                current = None
        self.added = {}
        self.replaced = {}

    def body(self, cell):
        if cell not in self.bodies or self.bodies[cell][1] is None:
            raise ModelError(f"the netlist holds no whole subcircuit {cell}")
        start, stop = self.bodies[cell]
        return [(index, self.lines[index]) for index in range(start + 1, stop)]

    def devices(self, cell):
        return [(index, Device(line)) for index, line in self.body(cell)
                if line[:1].lower() == "x" and re.search(r"\bsky130_fd_pr__[np]fet_01v8\b", line)]

    def elements(self, cell, pattern):
        return [(index, line) for index, line in self.body(cell) if re.search(pattern, line)]

    def add(self, cell, *lines):
        self.added.setdefault(cell, []).extend(lines)

    def replace(self, index, line):
        self.replaced[index] = line

    def text(self):
        ends = {stop: cell for cell, (start, stop) in self.bodies.items()}
        out = []
        for index, line in enumerate(self.lines):
            if index in ends:
                out.extend(self.added.get(ends[index], []))
            out.append(self.replaced.get(index, line))
        return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Core devices
# ------------------------------------------------------------------------------

def core_roles(netlist):
    """The RF and switching devices of the flat extracted core, found by their nets."""
    devices = netlist.devices("rx_core")
    if any(line.split()[0].lower().startswith("x") and "sky130_fd_pr" not in line
           for _, line in netlist.body("rx_core")):
        raise ModelError("rx_core is hierarchical: the model reads the flat extracted core")

    def single(description, test):
        found = [(index, device) for index, device in devices if test(device)]
        if len(found) != 1:
            raise ModelError(f"rx_core holds {len(found)} devices that are {description}, not one")
        return found[0]

    return {
        "m1":       single("M1 (gate g1, channel at s1)", lambda d: d.gate == "g1" and "s1" in d.channel),
        "m2":       single("M2 (gate vb_cas, channel at d2)", lambda d: d.gate == "vb_cas" and "d2" in d.channel),
        "m3":       single("M3 (channel from tail to s3)", lambda d: set(d.channel) == {"tail", "s3"}),
        "switch_p": single("the switch into if_p", lambda d: "if_p" in d.channel and "tail" in d.channel),
        "switch_n": single("the switch into if_n", lambda d: "if_n" in d.channel and "tail" in d.channel),
    }


def rewired(device, old, new):
    """The device's line with one terminal net renamed."""
    nets = list(device.nets)
    if old not in nets:
        raise ModelError(f"device {device.name} has no terminal on {old}")
    nets[nets.index(old)] = new
    return " ".join([device.name, *nets, device.model, *device.line.split()[6:]])


def gate_rewired(device, new):
    nets = list(device.nets)
    nets[1] = new
    return " ".join([device.name, *nets, device.model, *device.line.split()[6:]])


def drain_side(device, nets):
    for net in device.channel:
        if net in nets:
            return net
    raise ModelError(f"device {device.name} has no channel terminal on {' or '.join(nets)}")


# ------------------------------------------------------------------------------
# Probed copies
# ------------------------------------------------------------------------------

def probed(text, gate_resistors=False, test_currents=False, lo_holds=False):
    """A copy of the cells with current probes on M3 and the switches.

    Each probe is a 0 V source in the device's lead with a 1 ohm transresistance
    copy of its current on a node of its own (m3_sense, switch_p_sense,
    switch_n_sense), so that .noise can take a current as its output. Gate
    resistors put each RF device's gate resistance in its gate lead. Test
    currents are AC sources across M1's and M3's channels. LO holds fix the
    DC across every series capacitor of the LO buffer through 1 H, which is open
    at the IF and at RF, so that a DC operating point can stand for one LO
    phase.
    """
    netlist = Netlist(text)
    roles = core_roles(netlist)

    leads = {"m3": ("tail", "m3_drain"),
             "switch_p": (drain_side(roles["switch_p"][1], ["if_p"]), "switch_p_drain"),
             "switch_n": (drain_side(roles["switch_n"][1], ["if_n"]), "switch_n_drain")}
    lines = {}
    for role, (net, lead) in leads.items():
        index, device = roles[role]
        lines[index] = rewired(device, net, lead)
        netlist.add("rx_core",
                    f"Vprobe_{role} {net} {lead} 0",
                    f"Hsense_{role} {role}_sense 0 Vprobe_{role} 1")

    if gate_resistors:
        for role, (index, device) in roles.items():
            line = lines.get(index, device.line)
            lines[index] = gate_rewired(Device(line), f"{role}_gate")
            netlist.add("rx_core", f"Rgate_{role} {device.gate} {role}_gate "
                                   f"{device.gate_resistance(GATE_ENDS[role]):.4g}")

    if test_currents:
        for role in ("m1", "m3"):
            source = "s1" if role == "m1" else "s3"
            drain = Device(lines.get(roles[role][0], roles[role][1].line)).channel
            drain = drain[1] if drain[0] == source else drain[0]
            netlist.add("rx_core", f"Itest_{role} {drain} {source} dc 0 ac 0")

    for index, line in lines.items():
        netlist.replace(index, line)

    held = {}
    if lo_holds:
        for _, line in netlist.elements("lo_buffer", r"cap_mim"):
            name, top, bottom = line.split()[:3]
            if not {top, bottom} & {"vdd", "vss", "0"}:
                held[name.lower()] = (top, bottom)
        ports = sorted(net for pair in held.values() for net in pair if net in ("lo_in", "lo_p", "lo_n"))
        if ports != ["lo_in", "lo_n", "lo_p"]:
            raise ModelError("the LO buffer does not hold one coupling capacitor on each of lo_in, lo_p and lo_n")
        for name, (top, bottom) in held.items():
            netlist.add("lo_buffer",
                        f"Lhold_{name} {top} hold_{name} 1",
                        f"Vhold_{name} hold_{name} {bottom} dc {{hold_{name}}}")

    return netlist.text(), {role: device for role, (_, device) in roles.items()}, held


# ------------------------------------------------------------------------------
# Noise sources behind the switching pair
# ------------------------------------------------------------------------------

def element_names(netlist, cell, nets):
    """Instance names of the cell's devices and resistors with a terminal on any of nets."""
    names = []
    for _, line in netlist.body(cell):
        words = line.split()
        if not words or words[0][:1].lower() not in "xr" or re.search(r"cap_mim|cap_var", line):
            continue
        terminals = [word for word in words[1:] if "=" not in word and not word.startswith("sky130_fd_pr")]
        if set(terminals) & set(nets):
            names.append(words[0].lower())
    return names


def if_sources(text):
    """Noise-entry prefixes of the sources read from the frozen-LO runs.

    All of them act behind M3: the switching pair with its gate resistances,
    the loads, the IF bench load and the whole LO buffer. The second set is
    the part of them whose thermal noise is white over the LO harmonics'
    bands, so that its quasi-static output averages in power; the rest reach
    the IF only as low-frequency noise at the switch gates.
    """
    netlist = Netlist(text)
    roles = core_roles(netlist)
    switches = [f"m.xdut.xcore.{roles[role][1].name.lower()}." for role in ("switch_p", "switch_n")]
    loads = [f"r.xdut.xcore.{name}." for name in element_names(netlist, "rx_core", ["if_p", "if_n"])
             if not name.startswith("xm")]
    gates = ["r.xdut.xcore.rgate_switch_p", "r.xdut.xcore.rgate_switch_n"]

    outputs = []
    for _, line in netlist.elements("lo_buffer", r"\bsky130_fd_pr__cap_mim_m3_1\b"):
        top, bottom = line.split()[1:3]
        for port, other in ((top, bottom), (bottom, top)):
            if port in ("lo_p", "lo_n"):
                outputs.append(other)
    if len(outputs) != 2:
        raise ModelError("the LO buffer does not hold one coupling capacitor on each of lo_p and lo_n")
    drivers = [name for name in element_names(netlist, "lo_buffer", outputs)]
    buffer = [f"{kind}.xdut.xlo.{name}." for name in drivers for kind in ("m", "r")]

    every = switches + loads + gates + ["rif", "m.xdut.xlo.", "r.xdut.xlo."]
    white = switches + loads + gates + ["rif"] + buffer
    return every, white


def matches(name, prefixes):
    return any(name == prefix.rstrip(".") or name.startswith(prefix) for prefix in prefixes)
