from pathlib import Path

import pytest

from hevel import netcap

CASES = Path(__file__).resolve().parent / "cases/netcap"


# SUMS
def test_a_net_sums_its_capacitors_both_ways_round_and_in_any_case():
    caps = netcap.read(CASES / "three_nets.spice")
    total, couplings = netcap.wiring(caps, "OUT_P")
    assert total == pytest.approx(2.5e-15)
    assert couplings == [("sw1", pytest.approx(1.5e-15)), ("vdd", pytest.approx(1.0e-15))]
    assert netcap.wiring(caps, "sw1")[0] == pytest.approx(1.7e-15)


def test_couplings_come_largest_first_in_both_orders(tmp_path):
    for values in ((3e-15, 1e-15), (1e-15, 3e-15)):
        path = tmp_path / "order.spice"
        path.write_text(f"C0 n a {values[0]}\nC1 n b {values[1]}\n")
        _, couplings = netcap.wiring(netcap.read(path), "n")
        assert [value for _, value in couplings] == sorted(values, reverse=True)


def test_devices_are_not_wiring():
    caps = netcap.read(CASES / "three_nets.spice")
    assert "a" not in caps


# BAD INPUT
def test_a_missing_netlist_or_net_fails(tmp_path):
    with pytest.raises(netcap.NetcapError, match="no netlist"):
        netcap.read(tmp_path / "none.spice")
    with pytest.raises(netcap.NetcapError, match="no capacitor touches net G3"):
        netcap.wiring(netcap.read(CASES / "three_nets.spice"), "G3")


@pytest.mark.parametrize("line, message", [
    ("C0 a b 1.0f", "is no capacitance"),
    ("C0 a b", "3 fields"),
    ("C0 a b 1e-15 m=2", "5 fields"),
    ("C0 a b -1e-15", "negative"),
])
def test_a_garbled_capacitor_fails(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f"C9 x y 1e-15\n{line}\n")
    with pytest.raises(netcap.NetcapError, match=message):
        netcap.read(path)


def test_a_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("X0 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(netcap.NetcapError, match="no capacitor lines"):
        netcap.read(path)


def test_the_command_prints_the_total_and_fails_on_bad_input(capsys, tmp_path):
    assert netcap.main([str(CASES / "three_nets.spice"), "OUT_P"]) == 0
    assert "OUT_P: 2.50 fF (sw1 1.50, vdd 1.00)" in capsys.readouterr().out
    assert netcap.main([str(tmp_path / "none.spice"), "OUT_P"]) == 1
