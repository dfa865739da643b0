import math
from pathlib import Path

import pytest

from hevel import benchrun

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests/cases/ideal_cells.spice"
WEIGHTED = ROOT / "benches/weighted_inverter.sp"
CALSW = ROOT / "benches/calsw.sp"
OVERDRIVE = ROOT / "benches/overdrive.sp"


def weighted(**params):
    return benchrun.run(WEIGHTED, IDEAL, {"vdd": 1.2, **params})


def calsw(**params):
    return benchrun.run(CALSW, IDEAL, {"vdd": 1.2, **params})


# WEIGHTED INVERTER BENCH
def test_steps_and_kept_fraction_match_the_capacitor_divider():
    figures = weighted()
    # 10 fF units over 60 fF plus 10 fF parasitic, and 70 fF plus 10 fF
    assert figures["pre_step_c1"] == pytest.approx(10 / 70, rel=1e-3)
    assert figures["pre_step_c2"] == pytest.approx(20 / 70, rel=1e-3)
    assert figures["pre_step_g5"] == pytest.approx(10 / 70, rel=1e-3)
    assert figures["pre_kept"] == pytest.approx(60 / 70, rel=1e-3)
    assert figures["main_step_g3"] == pytest.approx(30 / 80, rel=1e-3)
    assert figures["main_kept"] == pytest.approx(70 / 80, rel=1e-3)
    # V(FG_P) after PHASE2: 0.6 + 0.6 * 10/70
    assert figures["pre_fg_phase2_v"] == pytest.approx(0.6 + 0.6 / 7, abs=1e-4)


def test_kept_fraction_just_under_the_limit():
    # 60 / (60 + 16) = 0.789, just under 0.80
    figures = weighted(cpar="16f")
    assert figures["pre_kept"] == pytest.approx(60 / 76, rel=1e-3)
    assert figures["pre_kept"] < 0.80


@pytest.mark.parametrize("shift", [10.5e-3, -10.5e-3])
def test_trip_offset_is_unsigned_and_just_past_the_limit(shift):
    figures = weighted(shift=shift)
    assert figures["pre_trip_v"] == pytest.approx(0.6 + shift, abs=1e-5)
    assert figures["pre_trip_offset_mv"] == pytest.approx(10.5, abs=0.01)
    assert figures["main_trip_offset_mv"] == pytest.approx(10.5, abs=0.01)


# CALSW BENCH
def test_time_constant_matches_resistance_times_capacitance():
    figures = calsw()
    assert figures["ron_kohm"] == pytest.approx(100, rel=1e-3)
    assert figures["tau_ns"] == pytest.approx(9.0, rel=0.01)
    assert figures["tau_ratio"] == pytest.approx(1.0, abs=0.01)


def test_time_constant_just_past_the_limit():
    # 167 kOhm on 90 fF is 15.03 ns
    figures = calsw(ron="167k")
    assert figures["tau_ns"] == pytest.approx(15.03, rel=0.01)
    assert figures["tau_ns"] > 15


@pytest.mark.parametrize("coupling, sign", [("0.39f", -1), ("-0.39f", 1)])
def test_injection_is_unsigned_and_just_past_the_limit(coupling, sign):
    # 1.2 V through 0.39 fF onto 90 fF moves the floating gate by 5.18 mV
    figures = calsw(cinj=coupling)
    expected = 1.2 * 0.39 / (90 + sign * -0.39)
    assert figures["injection_mv"] == pytest.approx(expected * 1000, rel=0.02)
    assert figures["injection_mv"] > 5
    assert figures["injection_signed_mv"] * sign > 0


def test_leakage_is_half_the_supply_over_the_off_resistance():
    # 0.6 V over 1 TOhm is 0.6 pA, 6.67 mV/ms on 90 fF
    figures = calsw(roff="1e12")
    assert figures["leak_pa"] == pytest.approx(0.6, rel=1e-3)
    assert figures["drift_mv_per_us"] == pytest.approx(0.6e-12 / 90e-15 * 1e-6 * 1e3, rel=1e-3)


# OVERDRIVE BENCH
def test_delay_counts_from_the_ramp_midpoint_to_half_supply():
    # A step inverter (gain 1000) behind 100 kOhm into 5 fF: the gate crosses
    # its trip point 0.1/(0.1 + overdrive) into the 50 ps ramp, 25 ps is
    # taken off for the midpoint, and the RC adds 100k * 5f * ln 2 = 346.6 ps.
    # The 5 ps time step leaves up to 2 ps of interpolation.
    figures = benchrun.run(OVERDRIVE, IDEAL, {"vdd": 1.2, "gain": 1000, "rout": "100k"})
    rc = 100e3 * 5e-15 * math.log(2) / 1e-12
    fresh = 50 * 0.1 / 0.162 - 25 + rc
    margin = 50 * 0.1 / 0.130 - 25 + rc
    assert figures["trip_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["delay_fresh_ps"] == pytest.approx(fresh, abs=2.5)
    assert figures["delay_margin_ps"] == pytest.approx(margin, abs=2.5)
    assert figures["delay_ratio"] == pytest.approx(margin / fresh, rel=0.01)


# BAD INPUT
def test_a_missing_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    text = IDEAL.read_text()
    cells.write_text(text[:text.index(".subckt hevel_calsw")])
    with pytest.raises(benchrun.BenchError):
        benchrun.run(CALSW, cells, {"vdd": 1.2})


def test_a_deck_without_a_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n" + CALSW.read_text())
    with pytest.raises(benchrun.BenchError, match="title"):
        benchrun.deck_with(deck, IDEAL, {"vdd": 1.2})


@pytest.mark.parametrize("output, message", [
    ("tau_ns = \n", "no number"),
    (" meas tran tau_s when v(fg_t)=0.6 fall=1 failed!\ntau_ns = 1\n", "failed"),
    ("Error: RHS \"a / b\" invalid\n", "Error"),
    ("", "no figure"),
])
def test_garbled_output_fails(output, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.parse(output)
