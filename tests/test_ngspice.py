import pytest

from hevel import ngspice

DECK = """divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_a_batch_run_leaves_its_deck_and_log_in_its_own_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("from an earlier run")
    log = ngspice.batch(folder, DECK, "divider")
    assert "v(b) = 6.0000000000e-01" in log
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.sp", "ngspice.log"]
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


@pytest.mark.parametrize("text, message", [
    ("Warning : IC on non-existent node - xdut.fg_q, ignored\n", "IC on non-existent node"),
    ("Error: no such vector v(xdut.fg_m)\n", "no such vector"),
    ("doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    (" meas tran tau_s when v(fg_t)=0.6 fall=1 failed!\n", "failed!"),
])
def test_ngspice_complaints_fail(text, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.check_output("Circuit: x\n" + text, "test")


def test_the_session_marks_are_no_complaint():
    ngspice.check_output(f"echo {ngspice.MARK}3 error\n", "test")


def test_a_deck_with_an_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="divider"):
        ngspice.batch(tmp_path / "run", DECK.replace("r2 b 0 1k", "x2 b 0 nokit_resistor"), "divider")


def test_a_run_that_ngspice_ends_badly_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited with"):
        ngspice.batch(tmp_path / "run", DECK.replace(".control", ".control\nquit 3"), "divider")


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.batch(tmp_path / "run", DECK, "divider")
