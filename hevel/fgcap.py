import math
import re
from dataclasses import dataclass, field
from pathlib import Path

FLOATING = ("fg_p", "fg_m")
FREQUENCY = 1e6  # Hz, for the small-signal capacitances
FIGURE = re.compile(r"^\s*(cap\d+)\s*=\s*(\S+)\s*$")
SELF_TOLERANCE = 0.02  # share of a device's total that its parts may miss by
SELF_FLOOR = 1e-18  # F

# Element letters that carry capacitance, with their node counts; X is
# counted from its model name.
NODES = {"c": 2, "m": 4, "d": 2}


class NetlistError(RuntimeError):
    pass


# READING
@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Element:
    name: str
    nets: list  # canonical flat net names, one for each node
    rest: list  # model, value and parameters, as written


def logical_lines(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|\s\$\s", line)[0]
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    subckts, current = {}, None
    for line in logical_lines(path.read_text()):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}: a .subckt line without a name")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word and word != "params:"])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} is not closed")
    return subckts


def canonical(net: str) -> str:
    """A net's name in lower case, without the piece suffix that RC extraction adds."""
    net = net.lower()
    return "0" if net in ("0", "gnd") else re.sub(r"__\w*$", "", net)


def split_instance(words: list, subckts: dict) -> tuple:
    """Nodes and model of an X line: the model is the last word before the first parameter."""
    end = len(words)
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            end = index
            break
    if end < 3:
        raise NetlistError(f"instance {words[0]} has no nodes")
    return words[1:end - 1], words[end - 1], words[end:]


def walk(subckts: dict, top: str, visit):
    """Every element line of the top cell and of the cells below it, outside the instances of those
    cells. visit(cell, words, name, prefix) gets the line's words, a function that names one of its
    nodes flat, as signoff's extraction does (x1/n is x1_n), and as ngspice's path below the top
    instance (x1.n), and the flat prefix of the line's cell."""
    top = top.lower()
    if top not in subckts:
        raise NetlistError(f"no .subckt {top} in the netlist")

    def descend(cell, prefix, path, mapping, depth):
        if depth > 20:
            raise NetlistError(f"{cell.name}: hierarchy deeper than 20")

        def name(node):
            node = node.lower()
            if node in mapping:
                return mapping[node]
            if node in ("0", "gnd"):
                return "0", "0"
            return (f"{prefix}_{node}" if prefix else node), (f"{path}.{node}" if path else node)

        for line in cell.lines:
            words = line.split()
            if words[0].startswith("."):
                continue
            if words[0][0].lower() == "x":
                nodes, model, params = split_instance(words, subckts)
                if model.lower() in subckts:
                    child = subckts[model.lower()]
                    if params:
                        raise NetlistError(f"{words[0]}: parameters on {model} are not read")
                    if len(nodes) != len(child.ports):
                        raise NetlistError(f"{words[0]}: {len(nodes)} nodes for the {len(child.ports)} ports "
                                           f"of {model}")
                    inner = dict(zip(child.ports, (name(node) for node in nodes)))
                    instance = words[0].lower()
                    descend(child, f"{prefix}_{instance}" if prefix else instance,
                            f"{path}.{instance}" if path else instance, inner, depth + 1)
                    continue
            visit(cell, words, name, prefix)

    ports = subckts[top].ports
    descend(subckts[top], "", "", {port: (canonical(port), port.lower()) for port in ports}, 0)


def flatten(subckts: dict, top: str) -> list:
    """Capacitive elements of the top cell, nets named as signoff's extraction names them (x1/n is x1_n)."""
    elements = []

    def visit(cell, words, name, prefix):
        element = f"{prefix}_{words[0].lower()}" if prefix else words[0].lower()
        letter = words[0][0].lower()
        if letter == "x":
            nodes, model, params = split_instance(words, subckts)
            elements.append(Element(element, [canonical(name(node)[0]) for node in nodes], [model] + params))
        elif letter in NODES:
            count = NODES[letter]
            if len(words) < count + 2:
                raise NetlistError(f"{words[0]}: too few fields")
            elements.append(Element(element, [canonical(name(node)[0]) for node in words[1:count + 1]],
                                    words[count + 1:]))

    walk(subckts, top, visit)
    return elements


def hierarchical(subckts: dict, top: str) -> bool:
    """True when the top cell instantiates cells of the same netlist, as a schematic does."""
    for line in subckts[top.lower()].lines:
        words = line.split()
        if words[0][0].lower() == "x" and split_instance(words, subckts)[1].lower() in subckts:
            return True
    return False


def on_gate(elements: list, gate: str) -> list:
    return [element for element in elements if gate in element.nets and set(element.nets) != {gate}]


# MEASURING
def bias(net: str, levels: dict) -> float:
    return levels.get(net, 0.0)


def ac_deck(header: Path, netlist: Path, elements_by_gate: dict, levels: dict) -> tuple:
    """One small-signal deck; every element is placed once, each of its nets on its own source."""
    lines = ["* floating-gate capacitances", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]

    # elements, once each
    # An element on both gates (a capacitor from FG_P to FG_M) is placed once and read by both.
    placed = {}
    for elements in elements_by_gate.values():
        for element in elements:
            if element.name not in placed:
                placed[element.name] = (len(placed) + 1, element, list(dict.fromkeys(element.nets)))
            elif placed[element.name][1] != element:
                raise NetlistError(f"two different elements are named {element.name}")
    for number, element, nets in placed.values():
        nodes = {net: f"k{number}_{index}" for index, net in enumerate(nets)}
        for index, net in enumerate(nets):
            lines.append(f"vk{number}_{index} {nodes[net]} 0 dc {bias(net, levels):.6g} ac {int(index == 0)}")
        letter = element.name.split("_")[-1][0]
        lines.append(f"{letter}k{number} {' '.join(nodes[net] for net in element.nets)} {' '.join(element.rest)}")

    # probes
    probes = []
    for gate, elements in elements_by_gate.items():
        for element in elements:
            number, _, nets = placed[element.name]
            for excited in nets:
                probes.append((len(probes) + 1, gate, element.name, excited, f"vk{number}_{nets.index(gate)}"))

    # one AC run for each net position
    # Every instance of a kit subcircuit draws its own mismatch, so the total and the parts must
    # come from one instance. Only the AC magnitudes are altered between runs. Run r excites the
    # r-th net of every element together, which is safe because the elements share only ground.
    lines += [".control"]
    positions = max((len(nets) for _, _, nets in placed.values()), default=0)
    for position in range(positions):
        if position:
            for number, _, nets in placed.values():
                if position - 1 < len(nets):
                    lines.append(f"alter @vk{number}_{position - 1}[acmag]=0")
                if position < len(nets):
                    lines.append(f"alter @vk{number}_{position}[acmag]=1")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for count, _, name, excited, source in probes:
            if placed[name][2].index(excited) == position:
                lines.append(f"let c{count} = imag(i({source})) / {2 * math.pi * FREQUENCY:.9g}")
                lines.append(f"echo cap{count} = $&c{count}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def read_values(text: str, expected: int) -> dict:
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[int(match.group(1)[3:])] = float(match.group(2))
            except ValueError:
                raise NetlistError(f"capacitance line {line.strip()!r} holds no number") from None
    missing = [number for number in range(1, expected + 1) if number not in values]
    if missing:
        raise NetlistError(f"{len(missing)} of {expected} capacitances were not printed")
    return values


def couplings(probes: list, values: dict) -> dict:
    """For each floating gate, its capacitance to each other net (F), after the self check."""
    result = {gate: {} for gate in FLOATING}
    totals = {}
    for count, gate, element, excited, _ in probes:
        value = values[count]
        if excited == gate:
            # the gate's own source sinks the current, so its total reads negative
            totals[(gate, element)] = -value
        else:
            result[gate][excited] = result[gate].get(excited, 0.0) + value
            totals.setdefault((gate, element, "parts"), 0.0)
            totals[(gate, element, "parts")] += value
    for key, total in totals.items():
        if len(key) != 2:
            continue
        parts = totals.get((*key, "parts"), 0.0)
        if abs(total - parts) > SELF_TOLERANCE * abs(total) + SELF_FLOOR:
            raise NetlistError(f"{key[1]} on {key[0]}: {total * 1e15:.3f} fF in all, but its parts "
                               f"add to {parts * 1e15:.3f} fF")
    return result
