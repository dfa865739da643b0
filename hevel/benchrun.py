import re
import tempfile
from pathlib import Path

from . import ngspice

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


class BenchError(RuntimeError):
    pass


def deck_with(deck: Path, cells: Path, params: dict) -> str:
    """A bench deck run outside sign-off: its title, the parameters, the cells, then its body."""
    text = Path(deck).read_text().splitlines()
    if not text or not text[0].strip():
        raise BenchError(f"{deck}: a deck must begin with its title line")
    header = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([text[0], f".include {Path(cells).resolve()}", *header, *text[1:], ""])


def parse(output: str) -> dict:
    """Figures a deck printed as "name = number"; a failed measure or an empty value is an error."""
    figures = {}
    problems = []
    for line in output.splitlines():
        if ngspice.FAILURE.search(line):
            problems.append(line.strip())
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            problems.append(f"{name} has no number: {value!r}")
    if problems:
        raise BenchError("; ".join(problems[:5]))
    if not figures:
        raise BenchError("the deck printed no figure")
    return figures


def run(deck: Path, cells: Path, params: dict) -> dict:
    """Run a bench deck in ngspice on given cells, in a run folder of its own."""
    with tempfile.TemporaryDirectory(prefix="hevel-bench-") as folder:
        try:
            output = ngspice.batch(Path(folder) / "run", deck_with(deck, cells, params), Path(deck).name)
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None
    return parse(output)
