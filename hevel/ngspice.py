import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

# LOG CHECK
# Any line that matches is a failed run, whichever tool wrote the deck; the
# session's own echo marks are left out.
FAILURE = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|unknown subckt|could not find|"
                     r"no such vector|singular matrix|\bfailed!|no such variable|"
                     r"not available or has zero length|IC on non-existent node", re.I)
MARK = "@@hevel"
DECK = "deck.sp"
LOG = "ngspice.log"


class SimulationError(RuntimeError):
    pass


def spiceinit() -> str:
    osdi = kit.kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def executable() -> str:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    return ngspice


def prepare(folder: Path, deck_text: str) -> Path:
    """A fresh run folder holding the deck and a .spiceinit for one thread and the kit's OSDI models."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / DECK).write_text(deck_text)
    return folder


def environment() -> dict:
    return dict(os.environ, OMP_NUM_THREADS="1")


def check_output(text: str, context: str):
    for line in text.splitlines():
        if FAILURE.search(line) and MARK not in line:
            raise SimulationError(f"{context}: ngspice said: {line.strip()}")


def batch(folder: Path, deck_text: str, context: str) -> str:
    """One ngspice batch run in its own folder; its log, checked."""
    ngspice = executable()
    folder = prepare(folder, deck_text)
    result = subprocess.run([ngspice, "-b", DECK], cwd=folder, capture_output=True, text=True, env=environment())
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    if result.returncode != 0:
        tail = " | ".join(line.strip() for line in log.splitlines()[-4:])
        raise SimulationError(f"{context}: ngspice exited with {result.returncode} ({folder / LOG}): {tail}")
    check_output(log, context)
    return log


# SESSION
class Session:
    """One ngspice process in pipe mode, in its own folder, one thread."""

    def __init__(self, folder: Path, deck_text: str, names: list):
        self.names = names
        self.count = 0
        ngspice = executable()
        self.folder = prepare(folder, deck_text)
        self.log = open(self.folder / LOG, "w")
        self.process = subprocess.Popen([ngspice, "-p", DECK], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1, env=environment())
        self.command("set wr_singlescale\nset wr_vecnames\nset num_threads=1", "loading the deck")

    def command(self, text: str, context: str) -> str:
        self.count += 1
        mark = f"{MARK}{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{context}: ngspice has stopped ({self.folder})") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                tail = " | ".join(part.strip() for part in lines[-4:])
                raise SimulationError(f"{context}: ngspice ended before it finished ({self.folder}): {tail}")
            if line.strip() == mark:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        check_output(output, context)
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
