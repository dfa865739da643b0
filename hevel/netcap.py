import argparse
import sys
from collections import defaultdict
from pathlib import Path


class NetcapError(ValueError):
    pass


def read(path: Path) -> dict:
    """Wiring capacitance between each pair of nets of an extracted netlist (F), both ways round.

    Only capacitor elements count, so the devices' own junction and gate
    capacitances, which the models carry, are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise NetcapError(f"{path}: no netlist")
    caps = defaultdict(lambda: defaultdict(float))
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise NetcapError(f"{path}:{number}: a capacitor line with {len(fields)} fields, not name, two nets and a value")
        try:
            value = float(fields[3])
        except ValueError:
            raise NetcapError(f"{path}:{number}: {fields[3]!r} is no capacitance") from None
        if value < 0:
            raise NetcapError(f"{path}:{number}: negative capacitance {value}")
        first, second = fields[1].lower(), fields[2].lower()
        caps[first][second] += value
        caps[second][first] += value
    if not caps:
        raise NetcapError(f"{path}: no capacitor lines")
    return caps


def wiring(caps: dict, net: str) -> tuple:
    """Total wiring capacitance of a net (F) and its couplings, largest first."""
    found = caps.get(net.lower())
    if not found:
        raise NetcapError(f"no capacitor touches net {net}")
    couplings = sorted(found.items(), key=lambda item: (-item[1], item[0]))
    return sum(found.values()), couplings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.netcap",
                                     description="Wiring capacitance of nets in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--top", type=int, default=6, help="couplings printed a net")
    args = parser.parse_args(argv)
    try:
        caps = read(Path(args.netlist))
        for net in args.nets:
            total, couplings = wiring(caps, net)
            shown = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in couplings[:args.top])
            print(f"{net}: {total * 1e15:.2f} fF ({shown})")
    except NetcapError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
