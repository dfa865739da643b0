from pathlib import Path

from .. import kit, ngspice
from ..ngspice import SimulationError
from . import conditions
from .waves import Trace


# NETLIST
def subckt_ports(path: Path, name: str) -> list:
    """Ports of one subcircuit, continuation lines joined; a clear error if it is not there."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no netlist for {name}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: the netlist cannot be read ({error})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise SimulationError(f"{path}: .subckt {name} has no ports")
            return ports
    raise SimulationError(f"{path}: no .subckt {name} in the netlist")


def check_netlist(path: Path, cell):
    ports = subckt_ports(path, cell.name)
    if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
        raise SimulationError(f"{path}: {cell.name} has ports {' '.join(ports)}, "
                              f"the cell table gives {' '.join(cell.ports)}")


# DECK
def header(corner: conditions.Corner, title: str) -> list:
    models = kit.kit_root() / "libs.tech/ngspice/models"
    return [
        f"* {title} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerHBT.lib'} {conditions.HBT_SECTION}",
        f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def supply_sources(cell, corner, suffix="") -> list:
    return [f"v{port.lower()}{suffix} {port.lower()}{suffix} 0 {corner.vdd if level == 'vdd' else 0.0:g}"
            for port, level in cell.supplies.items()]


def deck(cell, corner, netlist: Path, title: str) -> str:
    """The cell, its supplies, a PWL source on every input and a capacitor on every output."""
    lines = header(corner, title)
    lines.append(f".include {Path(netlist).resolve()}")
    nodes = [port.lower() for port in cell.ports]
    lines.append(f"xdut {' '.join(nodes)} {cell.name}")
    lines += supply_sources(cell, corner)
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for pin in cell.outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {conditions.LOADS[0] * 1e-12:g}")
    lines += list(cell.fixture)
    lines.append(f".option {conditions.SPICE_OPTIONS}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def vectors(cell) -> list:
    names = [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs + cell.bias]
    names += [f"i(v{pin.lower()})" for pin in cell.inputs + cell.bias]
    names += [f"i(v{port.lower()})" for port in cell.supplies]
    return names


# OUTPUT
def read_table(path: Path, names: list) -> Trace:
    """A wrdata file written with wr_singlescale and wr_vecnames; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no data")
    rows = path.read_text().splitlines()
    if not rows:
        raise SimulationError(f"{path}: the data file is empty")
    heading = rows[0].split()
    expected = ["time"] + names
    if [word.lower() for word in heading] != [name.lower() for name in expected]:
        raise SimulationError(f"{path}: columns {' '.join(heading[:6])} ... are not the vectors asked for")
    time, columns = [], {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != len(expected):
            raise SimulationError(f"{path}: line {number} has {len(words)} fields, not {len(expected)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}: line {number} holds a field that is not a number") from None
        if time and values[0] * 1e9 < time[-1]:
            raise SimulationError(f"{path}: time runs backwards at line {number}")
        time.append(values[0] * 1e9)
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    if len(time) < 2:
        raise SimulationError(f"{path}: the run holds fewer than two points")
    return Trace(time, columns)


def read_raw(path: Path) -> tuple:
    """Node voltages of an ASCII rawfile: (times in ns, {node: values})."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no rawfile")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: the rawfile has no variable list or no values") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise SimulationError(f"{path}: variable line {line!r} cannot be read")
        names.append((words[1], words[2]))
    words = " ".join(lines[values_at:]).split()
    if not words or len(words) % (count + 1):
        raise SimulationError(f"{path}: the rawfile's values do not fill whole points")
    try:
        numbers = [float(word.split(",")[0]) for word in words]
    except ValueError:
        raise SimulationError(f"{path}: the rawfile holds a value that is not a number") from None
    points = [numbers[index + 1:index + 1 + count] for index in range(0, len(numbers), count + 1)]
    times = [point[0] * 1e9 for point in points]
    nodes = {}
    for column, (name, kind) in enumerate(names):
        if kind == "voltage":
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            nodes[node.lower()] = [point[column] for point in points]
    return times, nodes


# SESSION
class Session(ngspice.Session):
    def tran(self, waves: dict, loads: dict, vdd: float, stop: float, shortest_ramp: float, label: str,
             raw: bool = False) -> Trace:
        """One transient analysis with the given input waves (ns) and output loads (pF)."""
        commands = []
        for pin, wave in waves.items():
            commands.append(f"alter @v{pin.lower()}[pwl] = [ {wave.pwl(vdd, stop)} ]")
        for pin, load in loads.items():
            commands.append(f"alter cload_{pin.lower()} = {load * 1e-12:g}")
        step = max(shortest_ramp / conditions.STEP_PER_RAMP, 1e-3)
        commands.append(f"tran {step * 1e-9:.4e} {stop * 1e-9:.6e} 0 {conditions.MAX_STEP * 1e-9:.4e}")
        data = f"{label}.txt"
        commands.append(f"wrdata {data} {' '.join(self.names)}")
        if raw:
            commands.append(f"set filetype=ascii\nwrite {label}.raw")
        commands.append("destroy all")
        self.command("\n".join(commands), label)
        return read_table(self.folder / data, self.names)

