import re
import shutil
import subprocess
import tempfile
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|\bfailed!|no such variable|not available or has zero length", re.I)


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
        if FAILURE.search(line):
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
    """Run a bench deck in ngspice on given cells, one thread, in its own folder."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="hevel-bench-") as folder:
        path = Path(folder) / "run.sp"
        path.write_text(deck_with(deck, cells, params))
        result = subprocess.run([ngspice, "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin"})
        output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}: {output[-500:]}")
    return parse(output)
