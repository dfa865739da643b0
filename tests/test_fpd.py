import pytest

from hevel import fpd

CODES = {config: name for name, (config, _) in fpd.FUNCTIONS.items()}


# CAPACITANCES

def test_totals():
    assert fpd.pre_total() == 6  # 1 + 2 + 1 + 1 + 1
    assert fpd.main_total() == 7  # 1 + 1 + 3 + 1 + 1


# HEADLINE FIGURES

def test_calibrated_pre_gate():
    # 0.6 + (1/6) * (1.2 - 0.6) = 0.6 + 0.1
    assert fpd.fg_pre_calibrated() == pytest.approx(0.700)


def test_smallest_distances():
    figures = fpd.headline()
    assert figures["min_distance_pre"] == pytest.approx(0.100)  # 1.2 / 12
    assert figures["min_margin_main"] == pytest.approx(0.0857, abs=5e-5)  # 1.2 / 14


def test_closest_count():
    figures = fpd.headline()
    assert figures["combinations"] == 32
    assert figures["closest_count"] == 18
    assert figures["closest_above"] == 9
    assert figures["closest_below"] == 9


# WORKED POINTS

def test_or_with_inputs_low():
    # V(FG_P) = 0.6 + 0.2 * (0 + 0 + 0 + 0 + 0.5 - 3) = 0.1, below V_INV, so G3 = 1
    # V(FG_M) = 0.6 + (1.2/7) * (3 * 0.5 + 0 + 0 + 0 + 0 - 2) = 0.6 - 0.0857 = 0.5143
    assert fpd.fg_pre(0, 0, 0, 0) == pytest.approx(0.1)
    assert fpd.out_pre(0, 0, 0, 0) == 1
    assert fpd.fg_main(0, 0, 0, 0, 0) == pytest.approx(0.6 - 1.2 / 14)
    assert fpd.output(0, 0, 0, 0, 0) == 0


def test_all0_with_inputs_low():
    # V(FG_P) = 0.6 + 0.2 * (1 + 2 + 0 + 0 + 0.5 - 3) = 0.7, above V_INV, so G3 = 0
    # V(FG_M) = 0.6 + (1.2/7) * (3 * -0.5 + 1 + 0 + 0 + 0 - 2) = 0.6 - 0.4286 = 0.1714
    assert fpd.out_pre(1, 1, 0, 0) == 0
    assert fpd.fg_main(1, 1, 0, 0, 0) == pytest.approx(0.6 - 2.5 * 1.2 / 7)


def test_xnor_with_inputs_high():
    # V(FG_P) = 0.6 + 0.2 * (0 + 2 + 1 + 1 + 0.5 - 3) = 0.9, so G3 = 0
    # V(FG_M) = 0.6 + (1.2/7) * (3 * -0.5 + 1 + 1 + 1 + 1 - 2) = 0.6 + 0.0857 = 0.6857
    assert fpd.fg_pre(0, 1, 1, 1) == pytest.approx(0.9)
    assert fpd.fg_main(0, 1, 1, 1, 1) == pytest.approx(0.6 + 1.2 / 14)
    assert fpd.output(0, 1, 1, 1, 1) == 1


# FUNCTION TABLE

@pytest.mark.parametrize("name", fpd.FUNCTIONS)
def test_function_reproduced(name):
    config, truth = fpd.FUNCTIONS[name]
    assert fpd.truth_table(config) == truth


def test_table_accepted():
    assert len(fpd.check_function_table(CODES)) == 8
    truths = {"".join(map(str, config)): truth
              for config, truth in fpd.FUNCTIONS.values()}
    assert len(fpd.check_function_table(truths)) == 8


def test_margins_positive():
    assert all(row.margin > 0 for row in fpd.margin_table())


# GARBLED TABLES

def _without(code):
    return {config: name for config, name in CODES.items() if config != code}


@pytest.mark.parametrize("table, message", [
    (_without((1, 0, 1)), "missing: 101"),
    (list(CODES.items()) + [("000", "OR")], "000 appears twice"),
    ({**_without((0, 1, 1)), (0, 1): "XNOR"}, "has 2 bits, expected 3"),
    ({**_without((0, 1, 1)), (0, 1, 2): "XNOR"}, "other than 0 or 1"),
    ({**CODES, (1, 1, 1): (0, 0, 1)}, "truth table .* has 3 bits"),
    ({**CODES, (0, 0, 0): (1, 1, 1, 1)}, "000: table gives 1111, equations give 0111"),
    ({**CODES, (0, 0, 0): "NOR", (0, 1, 0): "OR"}, "000 is given as NOR"),
])
def test_garbled_table(table, message):
    with pytest.raises(ValueError, match=message):
        fpd.check_function_table(table)


def test_unknown_name():
    with pytest.raises(ValueError, match="unknown function 'XAND'"):
        fpd.function_entry("XAND")
    with pytest.raises(ValueError, match="unknown function 'MUX'"):
        fpd.check_function_table({**CODES, (1, 0, 0): "MUX"})


# THRESHOLD SHIFT

def test_shift_past_threshold():
    # The nine closest rows above V_INV have 3 G3 + C2 + C3 + A + B = 4, so
    # V(FG_M) - V_INV = (2 VDD - 3 V_INV) / 7, which changes sign at V_INV = 0.8 V.
    inside = fpd.headline(v_inv=0.79)["min_margin_main"]
    assert inside == pytest.approx((2.4 - 3 * 0.79) / 7)
    fpd.check_function_table(CODES, v_inv=0.79)

    assert fpd.headline(v_inv=0.81)["min_margin_main"] < 0
    with pytest.raises(ValueError, match="equations give"):
        fpd.check_function_table(CODES, v_inv=0.81)
