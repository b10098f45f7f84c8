import re
from collections import Counter
from pathlib import Path

import klayout.db as db

from luabias.checks.common import placements, read_layout, series, top_cell
from luabias.checks.ota import LAYERS as OTA_LAYERS
from luabias.checks.ota import METALS as OTA_METALS
from luabias.checks.ota import ota_results
from luabias.errors import LuabiasError
from luabias.layout.analog import cmim_cell_name, mos_device, read_subckt
from luabias.layout.rules import LABEL_DATATYPE, LAYERS, METALS

CELL = "integrator"
NET = "SUM"
AMPLIFIER = "ota"

# conductors bottom up, each joined to the next where they overlap; the MIM plate is reached from
# TopMetal1 through Vmim alone, because it lies over its Metal5 bottom plate without touching it
CHAIN = [
    "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
    "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM",
]

TOP = "MIM top plate"
BOTTOM = "Metal5 bottom plate"
DIFFUSION = "diffusion"
GATE = "gate"
KINDS = (TOP, BOTTOM, DIFFUSION, GATE)

FLIP_FAULT = "its Metal5 bottom plate on SUM and its top plate off it"
LISTED = 4


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def places(boxes, dbu):
    found = [f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um" for box in boxes]
    if len(found) > LISTED:
        found = found[:LISTED] + [f"{len(boxes) - LISTED} more"]
    return series(found)


# netlist

class Expected:
    """What SUM reaches in each drawn owner by the netlists: counts by kind, labels and switch gates."""

    def __init__(self, netlists):
        netlists = Path(netlists)
        _, instances = read_subckt(netlists / f"{CELL}.spice", CELL)
        self.counts = Counter()
        self.labels = {(CELL, NET)}
        self.switch_gates = {}
        self.names = {CELL: CELL}
        for instance in instances:
            if NET not in instance.nodes:
                continue
            if instance.model == "cap_cmim":
                owner = cmim_cell_name(instance.params["w"], instance.params["l"])
                self.names[owner] = "Cf"
                self.tally(owner, instance, NET)
            elif instance.model.startswith("sg13_hv_"):
                owner = f"dev_{instance.name}"
                self.names[owner] = instance.name
                self.tally(owner, instance, NET)
            else:
                self.follow(netlists, instance)

    def follow(self, netlists, instance):
        ports, elements = read_subckt(netlists / f"{instance.model}.spice", instance.model)
        if len(ports) != len(instance.nodes):
            raise LuabiasError(f"{instance.name}: {len(instance.nodes)} nodes on {instance.model}, "
                               f"which has {len(ports)} ports")
        self.names[instance.model] = instance.model
        for port, node in zip(ports, instance.nodes):
            if node != NET:
                continue
            self.labels.add((instance.model, port))
            for element in elements:
                if port in element.nodes:
                    self.tally(instance.model, element, port)

    def tally(self, owner, element, net):
        if element.model == "cap_cmim":
            top, bottom = element.nodes[:2]
            self.counts[owner, TOP] += top == net
            self.counts[owner, BOTTOM] += bottom == net
        elif element.model.startswith("sg13_hv_"):
            drain, gate, source = element.nodes[:3]
            fingers = mos_device(element)["ng"]
            if net in (drain, source):
                self.counts[owner, DIFFUSION] += fingers
                self.switch_gates.setdefault(owner, set()).add(gate)
            if gate == net:
                self.counts[owner, GATE] += fingers
        else:
            raise LuabiasError(f"{element.name}: the {NET} check cannot follow {NET} into {element.model}")

    def name(self, owner):
        return self.names.get(owner, owner)

    def summary(self):
        owners = list(dict.fromkeys(owner for owner, _ in self.counts))
        parts = [f"{self.counts[owner, TOP]} {self.name(owner)} top plates" for owner in owners
                 if self.counts[owner, TOP]]
        parts.append(f"{sum(self.counts[owner, BOTTOM] for owner in owners)} bottom plates")
        for owner in owners:
            number = self.counts[owner, DIFFUSION]
            if not number:
                continue
            if owner in self.names and self.names[owner] != owner:
                parts.append(f"{counted(number, f'{self.name(owner)} diffusion')}")
            else:
                kinds = sorted({re.sub(r"\d+$", "", gate) for gate in self.switch_gates[owner]})
                parts.append(f"{number} {'/'.join(kinds)} switch diffusions in {owner}")
        for owner in owners:
            if self.counts[owner, GATE]:
                ports = sorted(port for cell, port in self.labels if cell == owner)
                parts.append(f"{self.counts[owner, GATE]} {'/'.join(ports)} gates in {owner}")
        return ", ".join(parts)


# layout

class Assembly:
    """The flattened conductors of the assembled cell, their nets, and the labels of the top cell and of each
    placed cell."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.owners = []
        for cell, trans in placements(top):
            self.owners.append((cell.name, cell.bbox().transformed(trans), cell, trans))

        flat = db.Layout()
        flat.dbu = layout.dbu
        cell = flat.create_cell(CELL)
        for name in CHAIN + ["Activ"]:
            index = layout.find_layer(*LAYERS[name])
            if index is not None:
                cell.shapes(flat.layer(*LAYERS[name])).insert(db.Region(top.begin_shapes_rec(index)))
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        self.layers = {name: self.netlist.make_layer(flat.layer(*LAYERS[name]), name) for name in CHAIN}
        for name in CHAIN:
            self.netlist.connect(self.layers[name])
        for lower, upper in zip(CHAIN, CHAIN[1:]):
            self.netlist.connect(self.layers[lower], self.layers[upper])
        self.netlist.extract_netlist()

        activ = db.Region(cell.begin_shapes_rec(flat.layer(*LAYERS["Activ"]))).merged()
        poly = db.Region(cell.begin_shapes_rec(flat.layer(*LAYERS["GatPoly"]))).merged()
        self.gates = (poly & activ).merged()
        self.terminals = (activ - poly).merged()
        self.mim = db.Region(cell.begin_shapes_rec(flat.layer(*LAYERS["MIM"]))).merged()

        self.labels = []
        self.read_labels(layout, top, CELL, db.ICplxTrans())
        for name, _, placed, trans in self.owners:
            self.read_labels(layout, placed, name, trans)

    def read_labels(self, layout, cell, owner, trans):
        for metal in METALS:
            number, _ = LAYERS[metal]
            index = layout.find_layer(number, LABEL_DATATYPE)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                # text_pos is a vector, which a transformation would only rotate
                point = trans * db.Point(shape.text_pos.x, shape.text_pos.y)
                self.labels.append((owner, shape.text_string, metal, point, self.net_at(metal, point)))

    def net_at(self, layer, point):
        net = self.netlist.probe_net(self.layers[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def owner(self, box):
        """The placed cell whose bounding box holds box, the smallest one first; else the top cell."""
        holders = [(placed.area(), name) for name, placed, _, _ in self.owners if placed.contains(box.p1)
                   and placed.contains(box.p2)]
        return min(holders)[1] if holders else CELL

    def shapes(self, net, layer):
        return self.netlist.shapes_of_net(self.netlist.netlist().circuit_by_name(CELL).net_by_cluster_id(net),
                                          self.layers[layer], True)

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"


def trace_sum(assembly):
    """The cluster of the SUM net from the top cell's SUM labels, or a problem."""
    labels = [label for label in assembly.labels if label[0] == CELL and label[1] == NET]
    if not labels:
        return None, f"no {NET} label in {CELL}"
    for _, _, metal, point, net in labels:
        if net is None:
            return None, f"the {NET} label at {assembly.where(point)} lies on no {metal} shape"
    nets = {label[4] for label in labels}
    if len(nets) > 1:
        return None, f"the {len(labels)} {NET} labels lie on {len(nets)} separate nets"
    return nets.pop(), None


def measure(assembly, net):
    """Counts by (owner, kind) of what the net reaches, and the boxes of each."""
    counts = Counter()
    boxes = {}
    flipped = []
    reached = {name: assembly.shapes(net, name) for name in ("MIM", "Metal5", "GatPoly", "Cont")}

    def add(owner, kind, box):
        counts[owner, kind] += 1
        boxes.setdefault((owner, kind), []).append(box)

    for polygon in assembly.mim.each():
        plate = db.Region(polygon)
        owner = assembly.owner(polygon.bbox())
        on_top = not plate.interacting(reached["MIM"]).is_empty()
        on_bottom = not plate.overlapping(reached["Metal5"]).is_empty()
        if on_top:
            add(owner, TOP, polygon.bbox())
        else:
            boxes.setdefault((owner, "off"), []).append(polygon.bbox())
        if on_bottom:
            add(owner, BOTTOM, polygon.bbox())
            if not on_top:
                flipped.append((owner, polygon.bbox()))

    for gate in assembly.gates.overlapping(reached["GatPoly"]).each():
        add(assembly.owner(gate.bbox()), GATE, gate.bbox())

    touched = assembly.terminals.overlapping(reached["Cont"])
    beside = []
    for gate in assembly.gates.interacting(touched).each():
        owner = assembly.owner(gate.bbox())
        add(owner, DIFFUSION, gate.bbox())
        beside.append((owner, gate.bbox()))
    bare = [polygon.bbox() for polygon in touched.not_interacting(assembly.gates).each()]
    return counts, boxes, flipped, beside, bare


def gate_problems(assembly, expected, beside):
    """A switch beside SUM must have its gate on one of the gate nets that the netlist gives it."""
    problems = []
    for owner, box in beside:
        wanted = expected.switch_gates.get(owner)
        own = [label for label in assembly.labels if label[0] == owner]
        if not wanted or not own:
            continue
        gate = assembly.net_at("GatPoly", box.center())
        names = sorted({text for _, text, _, _, net in own if net == gate})
        if not set(names) & wanted:
            on = f"on {series(names)}" if names else "on no labelled net"
            problems.append(f"the switch at {assembly.where(box.center())} in {expected.name(owner)} beside {NET} "
                            f"has its gate {on}, not on {series(sorted(wanted))}")
    return problems


def label_problems(assembly, expected, net):
    problems = []
    found = {(owner, text): point for owner, text, _, point, on in assembly.labels if on == net}
    for (owner, text), point in found.items():
        if (owner, text) not in expected.labels:
            problems.append(f"{NET} reaches the {text} label of {expected.name(owner)} at {assembly.where(point)}")
    for owner, text in sorted(expected.labels - set(found)):
        if not any(label[0] == owner and label[1] == text for label in assembly.labels):
            problems.append(f"{expected.name(owner)} has no {text} label")
        else:
            problems.append(f"{NET} does not reach the {text} label of {expected.name(owner)}")
    return problems


def check_sum(assembly, expected):
    net, problem = trace_sum(assembly)
    if problem:
        return f"{NET} wiring: FAIL, {problem}", problem

    counts, boxes, flipped, beside, bare = measure(assembly, net)
    problems = []
    for owner, box in flipped:
        problems.append(f"the {expected.name(owner)} MIM at {assembly.where(box.center())} has {FLIP_FAULT}")
    owners = list(dict.fromkeys(owner for owner, _ in list(expected.counts) + list(counts)))
    for kind in KINDS:
        for owner in owners:
            found, wanted = counts[owner, kind], expected.counts[owner, kind]
            if found == wanted:
                continue
            problem = f"{NET} reaches {counted(found, kind)} of {expected.name(owner)}, expected {wanted}"
            if kind == TOP and found < wanted and boxes.get((owner, "off")):
                problem += f" (off {NET}: {places(boxes[owner, 'off'], assembly.dbu)})"
            elif found > wanted:
                problem += f" (at {places(boxes[owner, kind], assembly.dbu)})"
            problems.append(problem)
    if bare:
        problems.append(f"{NET} contacts {counted(len(bare), 'diffusion')} with no gate beside it "
                        f"(at {places(bare, assembly.dbu)})")
    problems += gate_problems(assembly, expected, beside)
    problems += label_problems(assembly, expected, net)

    if problems:
        return f"{NET} wiring: FAIL, {'; '.join(problems)}", "; ".join(problems)
    return f"{NET} wiring: pass, {expected.summary()}", None


# amplifier in place

def amplifier_in_place(layout, top):
    """The ota's own checks on everything drawn inside its placed bounding box, with its labels."""
    placed = [(cell, trans) for cell, trans in placements(top) if cell.name == AMPLIFIER]
    if len(placed) != 1:
        problem = f"{CELL} places {len(placed)} instances of {AMPLIFIER}, expected 1"
        return [(f"{AMPLIFIER} in place: FAIL, {problem}", problem)]
    cell, trans = placed[0]
    box = cell.bbox().transformed(trans)

    copy = db.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell(AMPLIFIER)
    for number, datatype in OTA_LAYERS.values():
        index = layout.find_layer(number, datatype)
        if index is not None:
            shapes = db.Region(top.begin_shapes_rec_touching(index, box)) & db.Region(box)
            target.shapes(copy.layer(number, datatype)).insert(shapes)
    for metal in OTA_METALS:
        number, _ = OTA_LAYERS[metal]
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            target.shapes(copy.layer(number, LABEL_DATATYPE)).insert(shape.text.transformed(trans))
    return [(f"{AMPLIFIER} {line}", failure) for line, failure in ota_results(copy, target)]


def check_integrator(gds_path, netlists="build/netlist"):
    layout = read_layout(gds_path)
    top = top_cell(layout, CELL, gds_path)
    expected = Expected(netlists)

    results = [check_sum(Assembly(layout, top), expected)] + amplifier_in_place(layout, top)
    failures = []
    for line, failure in results:
        print(f"{CELL} {line}")
        if failure:
            failures.append(failure)
    if failures:
        raise LuabiasError(f"{gds_path}: layout checks failed: {'; '.join(failures)}")
