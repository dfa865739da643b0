import argparse
from collections.abc import Mapping
from typing import NamedTuple

VDD = 1.2

# COUPLING WEIGHTS (units of C)

PRE_WEIGHTS = {"C1": 1, "C2": 2, "A": 1, "B": 1, "G5": 1}
MAIN_WEIGHTS = {"C2": 1, "C3": 1, "G3": 3, "A": 1, "B": 1}

# FUNCTION TABLE

INPUT_PAIRS = ((0, 0), (0, 1), (1, 0), (1, 1))  # (A, B), order of every truth table

FUNCTIONS = {
    "OR": ((0, 0, 0), (0, 1, 1, 1)),
    "ALL-1": ((0, 0, 1), (1, 1, 1, 1)),
    "NOR": ((0, 1, 0), (1, 0, 0, 0)),
    "XNOR": ((0, 1, 1), (1, 0, 0, 1)),
    "XOR": ((1, 0, 0), (0, 1, 1, 0)),
    "NAND": ((1, 0, 1), (1, 1, 1, 0)),
    "ALL-0": ((1, 1, 0), (0, 0, 0, 0)),
    "AND": ((1, 1, 1), (0, 0, 0, 1)),
}

CALIBRATION_PATTERN = {"C1": 1, "C2": 1, "C3": 1, "A": 0, "B": 0}

TOLERANCE = 1e-9  # V, for grouping equal margins


class Row(NamedTuple):
    c1: int
    c2: int
    c3: int
    a: int
    b: int
    function: str
    fg_pre: float
    out_pre: int
    fg_main: float
    y: int
    margin: float  # V, positive on the side the function table asks for


# CAPACITANCES

def total_capacitance(weights):
    return sum(weights.values())


def pre_total():
    return total_capacitance(PRE_WEIGHTS)


def main_total():
    return total_capacitance(MAIN_WEIGHTS)


# FLOATING-GATE EQUATIONS
# After "Analysis by FPD for Neuron CMOS Variable Logic Circuit with FG
# Calibration", Section 3, equations (1) to (7) and Table 1.

def _threshold(vdd, v_inv):
    return vdd / 2 if v_inv is None else v_inv


def _coupled(weights, levels, vdd, v_inv):
    # G5 and G3 are tied to the shorted pre-inverter output in PHASE1, so
    # they start from V_INV and a shift of V_INV changes their later step.
    calibration = {"C1": vdd, "C2": vdd, "C3": vdd, "A": 0.0, "B": 0.0,
                   "G5": v_inv, "G3": v_inv}

    # Every gate enters as its rise from the PHASE1 level. Equations (5) and
    # (6) of the paper subtract V_C1 to V_C3 and match this only when each
    # V_Cn is read as its fall VDD - V_Cn.
    charge = sum(weight * (levels[name] - calibration[name])
                 for name, weight in weights.items())
    return v_inv + charge / total_capacitance(weights)


def fg_pre(c1, c2, a, b, *, vdd=VDD, v_inv=None):
    v_inv = _threshold(vdd, v_inv)
    levels = {"C1": c1 * vdd, "C2": c2 * vdd, "A": a * vdd, "B": b * vdd,
              "G5": vdd}
    return _coupled(PRE_WEIGHTS, levels, vdd, v_inv)


def fg_pre_calibrated(*, vdd=VDD, v_inv=None):
    pattern = CALIBRATION_PATTERN
    return fg_pre(pattern["C1"], pattern["C2"], pattern["A"], pattern["B"],
                  vdd=vdd, v_inv=v_inv)


def out_pre(c1, c2, a, b, *, vdd=VDD, v_inv=None):
    v_inv = _threshold(vdd, v_inv)
    return int(fg_pre(c1, c2, a, b, vdd=vdd, v_inv=v_inv) < v_inv)


def fg_main(c1, c2, c3, a, b, *, vdd=VDD, v_inv=None):
    v_inv = _threshold(vdd, v_inv)
    g3 = out_pre(c1, c2, a, b, vdd=vdd, v_inv=v_inv)
    levels = {"C2": c2 * vdd, "C3": c3 * vdd, "G3": g3 * vdd,
              "A": a * vdd, "B": b * vdd}
    return _coupled(MAIN_WEIGHTS, levels, vdd, v_inv)


def output(c1, c2, c3, a, b, *, vdd=VDD, v_inv=None):
    v_inv = _threshold(vdd, v_inv)
    return int(fg_main(c1, c2, c3, a, b, vdd=vdd, v_inv=v_inv) > v_inv)


def truth_table(config, *, vdd=VDD, v_inv=None):
    return tuple(output(*config, a, b, vdd=vdd, v_inv=v_inv)
                 for a, b in INPUT_PAIRS)


# FUNCTION LOOKUP

def function_entry(name):
    if name not in FUNCTIONS:
        raise ValueError(f"unknown function {name!r}, "
                         f"expected one of {', '.join(FUNCTIONS)}")
    return FUNCTIONS[name]


# TABLE CHECK

def _label(bits):
    return "".join(str(bit) for bit in bits)


def _bits(value, length, what):
    if isinstance(value, str):
        value = [int(char) if char in "01" else char for char in value]
    bits = tuple(value)
    if len(bits) != length:
        raise ValueError(f"{what} {value!r} has {len(bits)} bits, "
                         f"expected {length}")
    if any(bit not in (0, 1) or isinstance(bit, float) for bit in bits):
        raise ValueError(f"{what} {value!r} holds a value other than 0 or 1")
    return bits


def check_function_table(table, *, vdd=VDD, v_inv=None):
    # Pairs are accepted as well as a mapping so that a repeated code can be seen.
    pairs = table.items() if isinstance(table, Mapping) else table
    seen = {}
    for code, value in pairs:
        config = _bits(code, 3, "config code")
        if config in seen:
            raise ValueError(f"config code {_label(config)} appears twice")
        if isinstance(value, str):
            config_expected, truth = function_entry(value)
            if config_expected != config:
                raise ValueError(f"config code {_label(config)} is given as "
                                 f"{value}, which has code "
                                 f"{_label(config_expected)}")
        else:
            truth = _bits(value, len(INPUT_PAIRS), "truth table")
        seen[config] = truth

    missing = [_label(code) for code, _ in FUNCTIONS.values() if code not in seen]
    if missing:
        raise ValueError(f"config codes missing: {', '.join(missing)}")

    for config, truth in seen.items():
        computed = truth_table(config, vdd=vdd, v_inv=v_inv)
        if computed != truth:
            raise ValueError(f"config code {_label(config)}: table gives "
                             f"{_label(truth)}, equations give "
                             f"{_label(computed)} (A B = 00 01 10 11)")
    return seen


# MARGINS

def margin_table(*, vdd=VDD, v_inv=None):
    v_inv = _threshold(vdd, v_inv)
    rows = []
    for name, ((c1, c2, c3), truth) in FUNCTIONS.items():
        for (a, b), expected in zip(INPUT_PAIRS, truth):
            v_pre = fg_pre(c1, c2, a, b, vdd=vdd, v_inv=v_inv)
            v_main = fg_main(c1, c2, c3, a, b, vdd=vdd, v_inv=v_inv)
            side = 1 if expected else -1
            rows.append(Row(c1, c2, c3, a, b, name, v_pre,
                            out_pre(c1, c2, a, b, vdd=vdd, v_inv=v_inv),
                            v_main, int(v_main > v_inv),
                            side * (v_main - v_inv)))
    return sorted(rows, key=lambda row: row[:5])


def headline(*, vdd=VDD, v_inv=None):
    v_inv = _threshold(vdd, v_inv)
    rows = margin_table(vdd=vdd, v_inv=v_inv)
    smallest = min(row.margin for row in rows)
    closest = [row for row in rows if abs(row.margin - smallest) < TOLERANCE]
    return {
        "c_tp": pre_total(),
        "c_tm": main_total(),
        "fg_pre_calibrated": fg_pre_calibrated(vdd=vdd, v_inv=v_inv),
        "min_distance_pre": min(abs(row.fg_pre - v_inv) for row in rows),
        "min_margin_main": smallest,
        "closest_count": len(closest),
        "closest_above": sum(row.fg_main > v_inv for row in closest),
        "closest_below": sum(row.fg_main < v_inv for row in closest),
        "combinations": len(rows),
    }


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hevel.fpd",
        description="Floating-gate potentials of the variable logic cell.")
    parser.add_argument("--vdd", type=float, default=VDD, help="supply (V)")
    parser.add_argument("--v-inv", type=float, default=None,
                        help="inverter threshold (V), VDD/2 if omitted")
    args = parser.parse_args(argv)
    vdd = args.vdd
    v_inv = _threshold(vdd, args.v_inv)

    print(f"VDD = {vdd:.3f} V, V_INV = {v_inv:.3f} V")
    print()
    print("C1 C2 C3 A B  function  V(FG_P)/V  OUT_P  V(FG_M)/V  Y  margin/mV")
    for row in margin_table(vdd=vdd, v_inv=v_inv):
        print(f"{row.c1}  {row.c2}  {row.c3}  {row.a} {row.b}  "
              f"{row.function:<8}  {row.fg_pre:9.4f}  {row.out_pre:5d}  "
              f"{row.fg_main:9.4f}  {row.y}  {row.margin * 1e3:9.1f}")

    figures = headline(vdd=vdd, v_inv=v_inv)
    print()
    print(f"C_TP = {figures['c_tp']} C, C_TM = {figures['c_tm']} C")
    print(f"V(FG_P) after PHASE2, calibration pattern: "
          f"{figures['fg_pre_calibrated']:.3f} V")
    print(f"smallest distance at FG_P: "
          f"{figures['min_distance_pre'] * 1e3:.1f} mV")
    print(f"smallest margin at FG_M: {figures['min_margin_main'] * 1e3:.1f} mV")
    print(f"combinations at the smallest FG_M margin: "
          f"{figures['closest_count']} of {figures['combinations']} "
          f"({figures['closest_above']} above V_INV, "
          f"{figures['closest_below']} below)")


if __name__ == "__main__":
    main()
