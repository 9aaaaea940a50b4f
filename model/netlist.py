# ------------------------------------------------------------------------------
# netlist.py    probed copies of the cells' netlist for characterisation
# ------------------------------------------------------------------------------

import re

from model.errors import ModelError

# poly sheet resistance from the PDK's Magic technology file, ohm per square
POLY_SHEET_OHM = 48.2

# Gate contacts as drawn: M1's fingers are joined by poly bars at both ends,
# and the generators of M2 and M3 contact each finger at one end. The
# switches' gate resistance stands in rx_top, in series with the core's LO
# ports, so the model adds none for them.
GATE_ENDS = {"m1": 2, "m2": 1, "m3": 1}

# the switch whose gate takes the injected tone
INJECTED = "switch_p"

# switch gate shunts of the frozen phases: open, and grounding at the RF
SHUNT_OPEN = 1e-18
SHUNT_RF   = 100e-12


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

    def ports(self, cell):
        self.body(cell)
        return [word for word in self.lines[self.bodies[cell][0]].split()[2:] if "=" not in word]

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
# LO buffer and tank
# ------------------------------------------------------------------------------

def second_stage(netlist):
    """The LO buffer's device under each of lo_p and lo_n, below its cascode, and its net there.

    A device on the port with its gate at vdd is taken for a cascode and
    followed down to the device under it.
    """
    devices = netlist.devices("lo_buffer")
    found = {}
    for port in ("lo_p", "lo_n"):
        net, passed = port, set()
        while True:
            reaching = [(index, device) for index, device in devices
                        if net in device.channel and device.name not in passed]
            if len(reaching) != 1:
                raise ModelError(f"the LO buffer holds {len(reaching)} devices on {net} under {port}, not one")
            index, device = reaching[0]
            if device.gate != "vdd":
                break
            passed.add(device.name)
            net = device.channel[1] if device.channel[0] == net else device.channel[0]
        if not passed:
            raise ModelError(f"the LO buffer has no cascode on {port}")
        found[port] = (index, device, net)
    return found


def stage_currents(text):
    """Channel-current vectors of the second stage's devices under lo_p and lo_n.

    The kit wraps each MOSFET in a subcircuit whose device is named after it,
    and its id is the channel current alone, without the charging currents
    that a probe in a lead would also carry in a transient.
    """
    stage = second_stage(Netlist(text))
    return [f"@m.xdut.xlo.{device.name.lower()}.m{device.model.lower()}[id]"
            for _, device, _ in (stage["lo_p"], stage["lo_n"])]


def instance_nets(line):
    """Terminal nets and subcircuit name of an X line."""
    words = [word for word in line.split("$")[0].split() if "=" not in word]
    return words[1:-1], words[-1].lower()


def cell_nets(text, top, cell):
    """rx_top's net on each port of its one instance of cell."""
    cells, level = Netlist(text), Netlist(top)
    ports = cells.ports(cell)
    instances = [instance_nets(line)[0] for _, line in level.body("rx_top")
                 if line[:1].lower() == "x" and instance_nets(line)[1] == cell]
    if len(instances) != 1 or len(instances[0]) != len(ports):
        raise ModelError(f"rx_top does not hold one whole {cell}")
    return dict(zip(ports, instances[0]))


def tank_coils(text, top):
    """The coil instances of rx_top from vdd to the LO buffer's lo_p and lo_n,
    as {port: (coil, index of the port's terminal, top's net there)}."""
    level = Netlist(top)
    nets = cell_nets(text, top, "lo_buffer")

    found = {}
    for _, line in level.body("rx_top"):
        if line[:1].lower() != "x":
            continue
        terminals, cell = instance_nets(line)
        if not cell.startswith("coil") or nets["vdd"] not in terminals:
            continue
        for port in ("lo_p", "lo_n"):
            if nets[port] in terminals:
                if port in found:
                    raise ModelError(f"rx_top holds more than one coil from vdd to {port}")
                found[port] = (line.split()[0].lower(), terminals.index(nets[port]), nets[port])
    if sorted(found) != ["lo_n", "lo_p"]:
        raise ModelError("rx_top holds no tank coil from vdd to each of lo_p and lo_n")
    return found


def gate_nodes(text, top):
    """The switch gates' nodes under rx_top's instance, by the core's LO ports lo_p and lo_n."""
    nets = cell_nets(text, top, "rx_core")
    return {port: f"xdut.{nets[port]}" for port in ("lo_p", "lo_n")}


def switch_gate_resistors(text, top):
    """Noise-entry names of rx_top's resistors from the tank to the core's LO ports."""
    level = Netlist(top)
    nets = cell_nets(text, top, "rx_core")
    found = []
    for port in ("lo_p", "lo_n"):
        names = [line.split()[0].lower() for _, line in level.body("rx_top")
                 if line[:1].lower() == "r" and nets[port] in line.split()[1:3]]
        if len(names) != 1:
            raise ModelError(f"rx_top holds {len(names)} gate resistors on the core's {port}, not one")
        found.append(f"r.xdut.{names[0]}")
    return found


def held_top(text, top):
    """rx_top with a DC source {hold_PORT} in series with the tank coil at each
    of lo_p and lo_n, so that a DC operating point can put each switch gate
    where one LO phase has it.

    The sources sit at the coils' port ends, where a centre-tapped coil can be
    held on each side as well.
    """
    level = Netlist(top)
    coils = tank_coils(text, top)
    for port, (name, terminal, net) in coils.items():
        for index, line in level.body("rx_top"):
            words = level.replaced.get(index, line).split()
            if words and words[0].lower() == name:
                words[1 + terminal] = f"hold_{port}"
                level.replace(index, " ".join(words))
        level.add("rx_top", f"Vhold_{port} {net} hold_{port} dc {{hold_{port}}}")
    return level.text()


# ------------------------------------------------------------------------------
# Probed copies
# ------------------------------------------------------------------------------

def probed(text, gate_resistors=False, test_currents=False, lo_holds=False, injection=False):
    """A copy of the cells with current probes on M3 and the switches.

    Each probe is a 0 V source in the device's lead with a 1 ohm transresistance
    copy of its current on a node of its own (m3_sense, switch_p_sense,
    switch_n_sense), so that .noise can take a current as its output. Gate
    resistors put each RF device's gate resistance in its gate lead. Test
    currents are AC sources across M1's and M3's channels. LO holds fix the DC
    across every series capacitor of the LO buffer but the tank's through 1 H,
    which is open at the IF and at RF, so that a DC operating point can stand
    for one LO phase.
    Injection puts a source in series with one switch's gate, of {inject_emf}
    at {inject_freq}, with a copy of its voltage on inject_sense.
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

    if injection:
        index, device = roles[INJECTED]
        lines[index] = gate_rewired(Device(lines.get(index, device.line)), f"inject_{INJECTED}")
        netlist.add("rx_core", f"Vinject_{INJECTED} inject_{INJECTED} {device.gate} dc 0 ac 0 "
                               f"sin(0 {{inject_emf}} {{inject_freq}})",
                    f"Esense_inject inject_sense 0 inject_{INJECTED} {device.gate} 1")

    if gate_resistors:
        for role, (index, device) in roles.items():
            if role not in GATE_ENDS:
                continue
            line = lines.get(index, device.line)
            lines[index] = gate_rewired(Device(line), f"{role}_gate")
            netlist.add("rx_core", f"Rgate_{role} {Device(line).gate} {role}_gate "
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
        # The tank floats the switch gates at the RF, but the current that a
        # gate takes from the tail through its time-varying capacitance lands
        # at the LO's mixing products, where the coil and the tank MIM hold
        # the gate low. A frozen phase would see the tank instead, so the
        # phases' RF analyses ground the gates through these, which stay open
        # for every other analysis.
        for role in ("switch_p", "switch_n"):
            netlist.add("rx_core", f"Cshunt_{role} {roles[role][1].gate} 0 {SHUNT_OPEN}")
        for _, line in netlist.elements("lo_buffer", r"cap_mim"):
            name, top, bottom = line.split()[:3]
            if not {top, bottom} & {"vdd", "vss", "0"} and not {top, bottom} <= {"lo_p", "lo_n"}:
                held[name.lower()] = (top, bottom)
        if not any("lo_in" in pair for pair in held.values()):
            raise ModelError("the LO buffer holds no coupling capacitor on lo_in")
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


def if_sources(text, top):
    """Noise-entry prefixes of the sources read from the frozen-LO runs, by their path.

    behind holds all of them, which act behind M3: the switching pair with its
    gate resistances, the loads, the IF bench load, the whole LO buffer and the
    tank coils. white is the part whose thermal noise is white over the LO
    harmonics' bands, so that its quasi-static output averages in power; the
    rest reach the IF only as low-frequency noise at the switch gates. gates
    holds the sources that act as a voltage at a switch gate, whose
    low-frequency part takes the injected transfer.
    """
    netlist = Netlist(text)
    roles = core_roles(netlist)
    switches = [f"m.xdut.xcore.{roles[role][1].name.lower()}." for role in ("switch_p", "switch_n")]
    loads = [f"r.xdut.xcore.{name}." for name in element_names(netlist, "rx_core", ["if_p", "if_n"])
             if not name.startswith("xm")]
    gates = switch_gate_resistors(text, top)
    coils = sorted({f"r.xdut.{name}." for name, _, _ in tank_coils(text, top).values()})

    # the second stage and its cascodes drive the tank at every harmonic
    stage = [net for _, _, net in second_stage(netlist).values()]
    drivers = element_names(netlist, "lo_buffer", ["lo_p", "lo_n", *stage])
    buffer = [f"{kind}.xdut.xlo.{name}." for name in drivers for kind in ("m", "r")]

    return {"behind": switches + loads + gates + coils + ["rif", "m.xdut.xlo.", "r.xdut.xlo."],
            "white": switches + loads + gates + ["rif"] + buffer,
            "gates": switches + gates + coils + ["m.xdut.xlo.", "r.xdut.xlo."],
            "coils": coils}


def matches(name, prefixes):
    return any(name == prefix.rstrip(".") or name.startswith(prefix) for prefix in prefixes)
