import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from luabias.errors import LuabiasError
from luabias.files import read_table
from luabias.kit import number

GROUNDS = ("VSS", "0")

# nets driven by a gate or a phase input, matched without case after the cdac's instance prefix is taken off
SWITCHING = (
    "P1", "P2", "P1E", "P2E", "P1_*", "P2_*", "P1E_*", "P2E_*",
    "DRIVE_*", "CLEAR_*",
    "TC*", "TS*", "DR*", "DC*",
    "SEL*", "UPQ*", "RSW*",
    "D[0-3]",
)
CDAC_PREFIX = "XCDAC_"

# a rail-to-rail edge on a switching net moves OUT by C * SWING_V / Cf while SUM is held
SWING_V = 3.3
SUMMING = "SUM"


def is_switching(net):
    name = net.upper()
    if name.startswith(CDAC_PREFIX):
        name = name[len(CDAC_PREFIX):]
    return any(fnmatchcase(name, pattern) for pattern in SWITCHING)


def is_ground(net):
    return net.upper() in GROUNDS


def base_net(name):
    """The net that a piece NET__n of an rc extraction belongs to."""
    head, separator, _ = name.partition("__")
    return head if separator and head else name


@dataclass
class Netlist:
    path: Path
    text: str
    capacitors: dict
    names: dict

    def mentions(self, net):
        return re.search(rf"(?<!\S){re.escape(net)}(?!\S)", self.text, re.I) is not None


def statements(text):
    """Lines of a SPICE deck with their continuations joined, each with the number of its first line."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            start, before = joined[-1]
            joined[-1] = (start, f"{before} {stripped[1:].strip()}")
        else:
            joined.append((line_number, stripped))
    return joined


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LuabiasError(f"{path}: no such file (run signoff extract first)") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise LuabiasError(f"{path}: cannot be read ({problem})") from None

    capacitors, names = {}, {}
    for line_number, line in statements(text):
        if line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4 or any("=" not in extra for extra in fields[4:]):
            raise LuabiasError(f"{path}:{line_number}: a capacitor line must read NAME NET NET VALUE, not {line!r}")
        try:
            farads = number(fields[3])
        except LuabiasError:
            raise LuabiasError(f"{path}:{line_number}: capacitor value {fields[3]!r} is not a number") from None

        pair = []
        for piece in fields[1:3]:
            net = base_net(piece)
            names.setdefault(net.upper(), net)
            pair.append(net.upper())
        if pair[0] == pair[1]:
            continue
        key = tuple(sorted(pair))
        capacitors[key] = capacitors.get(key, 0.0) + farads

    if not names:
        raise LuabiasError(f"{path} holds no capacitor line")
    return Netlist(path, text, capacitors, names)


@dataclass
class Coupling:
    net: str
    ground: float
    switching: list
    quiet_count: int
    quiet_total: float

    @property
    def switching_total(self):
        return sum(farads for _, farads in self.switching)


def coupling(netlist, net):
    key = net.upper()
    if key not in netlist.names:
        if netlist.mentions(net):
            raise LuabiasError(f"{net} has no capacitor in {netlist.path}")
        raise LuabiasError(f"{net} is not in {netlist.path}")

    totals = {}
    for (first, second), farads in netlist.capacitors.items():
        if key in (first, second):
            other = second if key == first else first
            totals[other] = totals.get(other, 0.0) + farads
    if not totals:
        raise LuabiasError(f"{net} has no capacitor to another net in {netlist.path}")

    ground = sum(farads for other, farads in totals.items() if is_ground(other))
    switching = [(netlist.names[other], farads) for other, farads in totals.items()
                 if not is_ground(other) and is_switching(netlist.names[other])]
    switching.sort(key=lambda entry: (-entry[1], entry[0]))
    quiet = [farads for other, farads in totals.items()
             if not is_ground(other) and not is_switching(netlist.names[other])]
    return Coupling(netlist.names[key], ground, switching, len(quiet), sum(quiet))


# demux8 hold nodes: a gate line's edge after the switch opens lands on the 14 pF whole, so the gate lines
# get a tighter bound than BUS, which moves only by the charge that the bus capacitance absorbs
HOLD_CHANNELS = 8
HOLD_BUS_MAX_FF = 2.0
HOLD_GATE_MAX_FF = 0.5


def hold_lines(k):
    return [("BUS", "BUS", HOLD_BUS_MAX_FF), ("S", f"S{k}", HOLD_GATE_MAX_FF), ("G", f"G{k}", HOLD_GATE_MAX_FF),
            ("GN", f"G{k}N", HOLD_GATE_MAX_FF)]


def between(netlist, first, second):
    for net in (first, second):
        if net.upper() not in netlist.names:
            raise LuabiasError(f"{net} is not in {netlist.path}" if not netlist.mentions(net)
                               else f"{net} has no capacitor in {netlist.path}")
    return netlist.capacitors.get(tuple(sorted((first.upper(), second.upper()))), 0.0)


def hold_report(netlist, channels=HOLD_CHANNELS):
    """Coupling of each hold node to BUS and to its own gate lines, and the pairs over their bound."""
    heading = ["node"] + [f"{kind} fF" for kind, _, _ in hold_lines(0)]
    rows, excess, worst = [], [], {}
    for k in range(channels):
        hold = f"H{k}"
        row = [hold]
        for kind, net, bound in hold_lines(k):
            farads = between(netlist, hold, net)
            row.append(f"{farads * 1e15:.3f}")
            if kind not in worst or farads > worst[kind][1]:
                worst[kind] = (hold, farads, net)
            if farads * 1e15 > bound:
                excess.append(f"{hold} couples {farads * 1e15:.3f} fF to {net}, more than {bound:g} fF")
        rows.append(row)

    widths = [max(len(row[column]) for row in [heading] + rows) for column in range(len(heading))]
    lines = [f"hold coupling in {netlist.path}, at most {HOLD_BUS_MAX_FF:g} fF to BUS and "
             f"{HOLD_GATE_MAX_FF:g} fF to each of S, G and GN"]
    for row in [heading] + rows:
        lines.append("  ".join([row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]))
    lines.append("largest: " + ", ".join(f"{hold} to {net} {farads * 1e15:.3f} fF"
                                         for hold, farads, net in worst.values()))
    return "\n".join(lines) + "\n", excess


def feedback_pf(sizes_file):
    """Cf of the integrator at the typical corner, from sizes.json."""
    sizes = read_table(sizes_file, "JSON", " (run luabias size first)")
    try:
        corner = sizes["typical_corner"]
        value = sizes["cf"]["c_pf"][corner]
    except (KeyError, TypeError) as missing:
        raise LuabiasError(f"{sizes_file}: no Cf at the typical corner (missing {missing})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise LuabiasError(f"{sizes_file}: Cf must be a positive number of pF, not {value!r}")
    return float(value), corner


def step_uv(farads, cf_pf):
    return farads * SWING_V / (cf_pf * 1e-12) * 1e6


def table(result, top, cf_pf):
    """The report of one probed net; the step error column only where the net is SUM."""
    steps = cf_pf is not None and result.net.upper() == SUMMING
    ground = ", ".join(GROUNDS)
    lines = [
        result.net,
        f"  to ground ({ground}): {result.ground * 1e15:.3f} fF",
        f"  to {len(result.switching)} switching nets: {result.switching_total * 1e15:.3f} fF"
        + (f", {step_uv(result.switching_total, cf_pf):.1f} uV an edge" if steps else ""),
        f"  to {result.quiet_count} quiet nets: {result.quiet_total * 1e15:.3f} fF",
    ]
    if not result.switching:
        lines.append("  no switching net couples to it")
        return lines

    heading = ["net", "fF"] + (["uV an edge"] if steps else [])
    rows = []
    for name, farads in result.switching[:top]:
        rows.append([name, f"{farads * 1e15:.3f}"] + ([f"{step_uv(farads, cf_pf):.1f}"] if steps else []))
    widths = [max(len(row[column]) for row in [heading] + rows) for column in range(len(heading))]
    for row in [heading] + rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  " + "  ".join(cells).rstrip())
    return lines


def hold_check(cell, netlist=None, build="build"):
    """Print the hold coupling of demux8 and fail when a pair is over its bound."""
    if cell != "demux8":
        raise LuabiasError(f"--hold reads the hold nodes of demux8, not of {cell}")
    target = Path(build) / "coupling" / f"{cell}_hold.txt"
    target.unlink(missing_ok=True)
    path = Path(netlist) if netlist else Path(build) / "extracted" / f"{cell}.spice"
    text, excess = hold_report(read_netlist(path))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text + ("".join(f"over: {line}\n" for line in excess) or "pass\n"))
    print(text, end="")
    print(f"wrote {target}")
    if excess:
        raise LuabiasError("; ".join(excess))
    print(f"{cell} hold coupling: pass")


def report(cell, nets, top=5, netlist=None, build="build"):
    if isinstance(top, bool) or not isinstance(top, int) or top < 1:
        raise LuabiasError(f"--top must be a whole number of at least 1, not {top}")
    if not re.fullmatch(r"[A-Za-z0-9_]+", cell):
        raise LuabiasError(f"'{cell}' is not a cell name")
    probed = [net.strip() for net in nets.split(",") if net.strip()]
    if not probed:
        raise LuabiasError("no net to probe")

    # a failed run must not leave an older report behind
    target = Path(build) / "coupling" / f"{cell}.txt"
    target.unlink(missing_ok=True)

    path = Path(netlist) if netlist else Path(build) / "extracted" / f"{cell}.spice"
    extracted = read_netlist(path)
    results = [coupling(extracted, net) for net in probed]

    cf_pf = None
    header = f"coupling of {cell} in {path}"
    if any(result.net.upper() == SUMMING for result in results):
        cf_pf, corner = feedback_pf(Path(build) / "sizes.json")
        header += f", steps for a {SWING_V:g} V edge on Cf = {cf_pf:g} pF ({corner})"

    lines = [header]
    for result in results:
        lines += [""] + table(result, top, cf_pf)
    text = "\n".join(lines) + "\n"

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return text, target
