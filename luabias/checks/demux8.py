from fractions import Fraction

import klayout.db as db

from luabias.checks.common import (Wiring, flat_region, nearest_ring, read_layout, series, spot, tap_regions,
                                   top_cell, um)
from luabias.errors import LuabiasError

CHANNELS = range(8)
PORTS = ("VDD", "VSS", "BUS", *(f"S{k}" for k in CHANNELS), *(f"H{k}" for k in CHANNELS))
KINDS = ("NMOS", "PMOS")
OTHER = {"NMOS": "PMOS", "PMOS": "NMOS"}
RING_TAP = {"NMOS": "p-tap", "PMOS": "n-tap"}

# one grid step of the kit, which a halved width may lose to rounding
DUMMY_WIDTH_TOLERANCE_UM = Fraction("0.005")


def flat(layout, top, name):
    return flat_region(layout, top, name).merged()


class Device:
    """The gate fingers on one Activ polygon, with their kind, total width and the ports on their terminals."""

    def __init__(self, wiring, activ):
        self.activ = db.Region(activ)
        self.gates = wiring.gates & self.activ
        self.box = self.activ.bbox()
        well = wiring.layers["NWell"]
        if (self.gates - well).is_empty():
            self.kind = "PMOS"
        elif (self.gates & well).is_empty():
            self.kind = "NMOS"
        else:
            self.kind = None
        terminals = wiring.terminals & self.activ
        self.width = 0
        for finger in self.gates.each():
            box = finger.bbox()
            across = db.Region(box.enlarged(db.Vector(1, 0))) - db.Region(box)
            self.width += box.height() if not (across & terminals).is_empty() else box.width()
        self.terminals = [db.Region(piece) for piece in terminals.each()]
        self.ports = []
        self.gate_net = None

    def where(self, dbu):
        centre = self.box.center()
        return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


class Demux:
    def __init__(self, layout, top):
        self.layout = layout
        self.wiring = Wiring(layout, top)
        self.wiring.layers["NWell"] = flat(layout, top, "NWell")
        self.dbu = layout.dbu
        self.nets = {}
        self.seeds = {}

    def trace(self):
        problems = []
        for port in PORTS:
            labels = [(metal, point) for text, metal, point in self.wiring.labels if text == port]
            if not labels:
                problems.append(f"no label for port {port}")
            seeds = []
            for metal, point in labels:
                seed = self.wiring.layers[metal].interacting(spot(point))
                if seed.is_empty():
                    problems.append(f"the {port} label at {self.wiring.where(point)} lies on no {metal} shape")
                else:
                    seeds.append((metal, seed))
            if not seeds:
                continue
            reached = None
            for metal, seed in seeds:
                flood = self.wiring.flood(metal, seed)
                reached = flood if reached is None else {name: reached[name] + flood[name] for name in flood}
            self.nets[port] = reached
            self.seeds[port] = seeds
        if problems:
            return problems

        for first, port in enumerate(PORTS):
            for other in PORTS[first + 1:]:
                if any(not (self.nets[port][metal] & seed).is_empty() for metal, seed in self.seeds[other]):
                    problems.append(f"ports {port} and {other} are joined by wiring")
        return problems

    def devices(self):
        found = []
        for activ in self.wiring.layers["Activ"].interacting(self.wiring.gates).each():
            device = Device(self.wiring, activ)
            device.ports = [{port for port, net in self.nets.items() if not (piece & net["Cont"]).is_empty()}
                            for piece in device.terminals]
            found.append(device)
        return found

    def gate_net(self, device):
        if device.gate_net is None:
            poly = self.wiring.layers["GatPoly"].interacting(device.gates)
            device.gate_net = self.wiring.flood("GatPoly", poly)
        return device.gate_net

    def width(self, value):
        return um(Fraction(value) * Fraction(str(self.dbu)))


class Channel:
    def __init__(self, k):
        self.k = k
        self.hold = f"H{k}"
        self.switches = {kind: [] for kind in KINDS}
        self.dummies = {kind: [] for kind in KINDS}
        self.members = []


def sort_devices(demux, devices):
    """Switches (BUS to Hk) and dummies (Hk alone) of each channel, then every device of that channel."""
    channels = [Channel(k) for k in CHANNELS]
    problems = []
    for device in devices:
        if device.kind is None:
            problems.append(f"the device at {device.where(demux.dbu)} has gates partly in NWell")
            continue
        ports = set().union(*device.ports) if device.ports else set()
        for channel in channels:
            if channel.hold not in ports:
                continue
            if "BUS" in ports:
                channel.switches[device.kind].append(device)
            elif all(terminal == {channel.hold} for terminal in device.ports):
                channel.dummies[device.kind].append(device)

    # drivers join the channel whose S port or switch gate nets they touch
    for channel in channels:
        gate_nets = [demux.nets[f"S{channel.k}"]]
        gate_nets += [demux.gate_net(device) for kind in KINDS for device in channel.switches[kind]]
        for device in devices:
            touched = any(not (device.gates & net["GatPoly"]).is_empty()
                          or any(not (piece & net["Cont"]).is_empty() for piece in device.terminals)
                          for net in gate_nets)
            hold = any(channel.hold in terminal for terminal in device.ports)
            if touched or hold:
                channel.members.append(device)

    placed = {id(device) for channel in channels for device in channel.members}
    for device in devices:
        if device.kind is not None and id(device) not in placed:
            problems.append(f"the {device.kind} device at {device.where(demux.dbu)} belongs to no channel")
    return channels, problems


def dummy_problems(demux, channel):
    problems = []
    k = channel.k
    for kind in KINDS:
        switches = channel.switches[kind]
        if not switches:
            problems.append(f"channel {k} has no {kind} switch between BUS and {channel.hold}")
            continue
        complement = channel.switches[OTHER[kind]]
        dummies = channel.dummies[kind]
        if not dummies:
            problems.append(f"channel {k} has no {kind} dummy on {channel.hold}")
            continue

        width = 0
        for dummy in dummies:
            net = demux.gate_net(dummy)["GatPoly"]
            if any(not (switch.gates & net).is_empty() for switch in switches):
                problems.append(f"the {kind} dummy of channel {k} at {dummy.where(demux.dbu)} shares the "
                                f"{kind} switch's gate net, not its complement")
            elif not any(not (switch.gates & net).is_empty() for switch in complement):
                problems.append(f"the {kind} dummy of channel {k} at {dummy.where(demux.dbu)} is not on the "
                                f"{OTHER[kind]} switch's gate net")
            width += dummy.width

        main = sum(switch.width for switch in switches)
        step = DUMMY_WIDTH_TOLERANCE_UM / Fraction(str(demux.dbu))
        if abs(Fraction(width) - Fraction(main, 2)) > step:
            problems.append(f"the {kind} dummies of channel {k} are {demux.width(width)} wide, half the "
                            f"{demux.width(main)} switch is {demux.width(Fraction(main, 2))}")
    return problems


def check_dummies(demux, channels):
    problems = [problem for channel in channels for problem in dummy_problems(demux, channel)]
    if problems:
        return f"dummies: FAIL, {'; '.join(problems)}", "; ".join(problems)
    return (f"dummies: pass, {len(channels)} channels with NMOS and PMOS dummies on their hold node at half the "
            f"switch's width, gated by the other switch's gate net"), None


def check_rings(demux, channels, layout, top):
    taps = tap_regions(layout, top)
    cont = flat(layout, top, "Cont")
    metal1 = flat(layout, top, "Metal1")
    owner = {}
    for channel in channels:
        for device in channel.members:
            owner.setdefault(id(device), []).append(channel.k)
    problems = []
    for channel in channels:
        for kind in KINDS:
            group = [device for device in channel.members if device.kind == kind]
            name = f"channel {channel.k} {kind}"
            if not group:
                problems.append(f"{name} has no devices")
                continue
            box = db.Box()
            for device in group:
                box += device.box
            wanted = RING_TAP[kind]
            found = nearest_ring(taps[wanted], box)
            if found is None:
                problem = f"{name} is not enclosed by a closed {wanted} ring"
                other = RING_TAP[OTHER[kind]]
                if nearest_ring(taps[other], box) is not None:
                    problem += f", only by {'an' if other == 'n-tap' else 'a'} {other} ring"
                problems.append(problem)
                continue

            ring, hole = db.Region(found[0]), db.Region(found[1])
            inside = [device for other in channels for device in other.members
                      if not (device.activ & hole).is_empty() and device not in group]
            strangers = sorted({f"channel {k} {device.kind}" for device in inside for k in owner[id(device)]})
            if inside:
                problems.append(f"{name} is not enclosed by a closed {wanted} ring of its own, the nearest one "
                                f"around it also encloses {series(strangers)}")
                continue
            for layer, region in (("Cont", cont), ("Metal1", metal1)):
                if (ring & region).is_empty():
                    problems.append(f"the {wanted} ring around {name} has no {layer}")
    if problems:
        return f"guard rings: FAIL, {'; '.join(problems)}", "; ".join(problems)
    return (f"guard rings: pass, {2 * len(channels)} groups (NMOS in p-tap, PMOS in n-tap), "
            f"each in a closed ring of its own"), None


def demux8_results(layout, top):
    demux = Demux(layout, top)
    problems = demux.trace()
    if problems:
        return [(f"wiring: FAIL, {'; '.join(problems)}", "; ".join(problems))]
    devices = demux.devices()
    channels, problems = sort_devices(demux, devices)
    if problems:
        return [(f"wiring: FAIL, {'; '.join(problems)}", "; ".join(problems))]
    wiring = (f"wiring: pass, {len(PORTS)} ports labelled and apart, {len(devices)} devices", None)
    return [wiring, check_dummies(demux, channels), check_rings(demux, channels, layout, top)]


def check_demux8(gds_path):
    layout = read_layout(gds_path)
    top = top_cell(layout, "demux8", gds_path)
    failures = []
    for line, failure in demux8_results(layout, top):
        print(f"demux8 {line}")
        if failure:
            failures.append(failure)
    if failures:
        raise LuabiasError(f"{gds_path}: layout checks failed: {'; '.join(failures)}")
