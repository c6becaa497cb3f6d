import re
from collections import defaultdict

from .record import MeasureError

SCALE = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")
KIT_DEVICE = "sky130_fd_pr__"
# Magic leaves the substrate of a cell's own extraction floating, and ties it to vss in the
# flat extraction of the cell above.
FLOATING_SUBSTRATE = "untied_substrate"


def _lines(text):
    """Element lines of a netlist as lower-case tokens, with continuations joined and comments
    dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    return [line.lower().split() for line in joined]


def subcircuits(text):
    """Every .subckt of a netlist by name, as (ports, element lines)."""
    found = {}
    current = None
    for tokens in _lines(text):
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {tokens[1] if len(tokens) > 1 else ''} inside .subckt {current}")
            if len(tokens) < 2:
                raise MeasureError(".subckt without a name")
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(tokens)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return found


def farads(text):
    match = VALUE.match(text.lower())
    if not match:
        raise MeasureError(f"capacitance {text!r} is not a number")
    suffix = match.group(2)
    for prefix, scale in SCALE.items():
        if suffix.startswith(prefix):
            return float(match.group(1)) * scale
    return float(match.group(1))


def capacitors(lines):
    """Capacitance between each pair of nets, summed, from the C lines of a subcircuit. A
    capacitor from a net to itself is left out."""
    pairs = defaultdict(float)
    for tokens in lines:
        if not tokens[0].startswith("c"):
            continue
        if len(tokens) < 4:
            raise MeasureError(f"capacitor {' '.join(tokens)} needs two nets and a value")
        value = farads(tokens[3])
        if value < 0:
            raise MeasureError(f"capacitor {tokens[0]} is negative")
        if tokens[1] != tokens[2]:
            pairs[frozenset(tokens[1:3])] += value
    return pairs


def instances(lines):
    """Each X line of a subcircuit as (name, nets, cell)."""
    found = []
    for tokens in lines:
        if not tokens[0].startswith("x"):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if len(nodes) < 2:
            raise MeasureError(f"instance {tokens[0]} has no nets")
        found.append((tokens[0], nodes[:-1], nodes[-1]))
    return found


def top_wiring(netlist, schematic, cell):
    """Capacitance that the drawn top cell of cell adds between its nets, beyond its leaf cells.

    netlist holds cell extracted flat and each of its leaf cells extracted alone. schematic
    holds cell's own .subckt, whose instances say where each leaf sits. A leaf's inner net n
    under instance x is x_n, as Magic names it in the flat extraction. A pair where the leaves
    hold more than the flat cell is left at zero, and the sum of those is returned too.
    """
    extracted = subcircuits(netlist)
    if cell not in extracted:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    drawn = subcircuits(schematic)
    if cell not in drawn:
        raise MeasureError(f"no subcircuit {cell} in the schematic")
    flat = capacitors(extracted[cell][1])
    if not flat:
        raise MeasureError(f"the extracted {cell} holds no capacitor")

    leaves = defaultdict(float)
    for name, nets, leaf in instances(drawn[cell][1]):
        if leaf.startswith(KIT_DEVICE):
            continue
        if leaf not in extracted:
            raise MeasureError(f"no subcircuit {leaf} in the netlist for instance {name} of {cell}")
        ports, lines = extracted[leaf]
        if len(ports) != len(nets):
            raise MeasureError(f"instance {name} has {len(nets)} nets, {leaf} has {len(ports)} ports")
        outer = dict(zip(ports, nets))
        for pair, value in capacitors(lines).items():
            mapped = []
            for net in sorted(pair):
                if net in outer:
                    mapped.append(outer[net])
                elif net == FLOATING_SUBSTRATE:
                    mapped.append("vss")
                else:
                    mapped.append(f"{name}_{net}")
            if mapped[0] != mapped[1]:
                leaves[frozenset(mapped)] += value

    added = {}
    excess = 0.0
    for pair in set(flat) | set(leaves):
        difference = flat.get(pair, 0.0) - leaves.get(pair, 0.0)
        if difference > 0:
            added[pair] = difference
        else:
            excess -= difference
    return added, excess


def deck_nets(text):
    """Nets of the element lines of a deck's top level, outside .control and subcircuits."""
    nets = set()
    inside = None
    for tokens in _lines(text)[1:]:
        word = tokens[0]
        if word in (".control", ".subckt"):
            inside = word
            continue
        if word in (".endc", ".ends"):
            inside = None
            continue
        if inside or word.startswith("."):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if word[0] == "x":
            nets.update(nodes[:-1])
        elif word[0] in "rcvil":
            nets.update(nodes[:2])
        elif word[0] in "eg":
            nets.update(nodes[:4])
    return nets


def wiring_lines(added, nets, ground="0"):
    """Capacitor lines for the pairs of added, largest first. A net that is not in nets is
    taken to ground, and each such line says so."""
    lines = []
    ordered = sorted(added.items(), key=lambda item: (-item[1], sorted(item[0])))
    for index, (pair, value) in enumerate(ordered):
        ends = sorted(pair)
        placed = [net if net in nets else ground for net in ends]
        if placed[0] == placed[1]:
            lines.append(f"* {ends[0]} to {ends[1]}, {value:.4g} F, both absent here")
            continue
        missing = [net for net, put in zip(ends, placed) if put != net]
        if missing:
            lines.append(f"* {', '.join(missing)} absent here, taken to ground")
        lines.append(f"cwire{index} {placed[0]} {placed[1]} {value:.6g}")
    return lines


def insert_before_control(deck, lines):
    """deck with lines placed just above its .control block."""
    body = deck.splitlines()
    for index, line in enumerate(body):
        if line.strip().lower() == ".control":
            return "\n".join(body[:index] + list(lines) + body[index:]) + "\n"
    raise MeasureError("the deck has no .control line")


def net_total(added, net):
    """Capacitance of added on one net, to every other."""
    return sum(value for pair, value in added.items() if net in pair)
