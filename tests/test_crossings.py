import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))

import run  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_table_rows_reads_every_row():
    rows = run.table_rows(ROOT / "tests" / "fixtures" / "crossings_good")
    assert len(rows) == 4
    row, limit, worst, unit, where, least, greatest, status = rows[0]
    assert limit == "at most 3.5" and worst == "2.1048" and unit == "ns" and where == "tt"
    assert status == "met on the schematic"
    assert rows[3][2] == "196.8" and rows[3][1] == "at least 100"


def test_table_rows_refuses_a_short_row():
    with pytest.raises(ValueError, match="unexpected row"):
        run.table_rows(CASES / "crossings_garbled")


def test_table_rows_without_a_table_is_none():
    assert run.table_rows(CASES / "no_such_run") is None


def test_every_crossing_names_a_known_process_and_index():
    for name, corner in run.CORNERS.items():
        assert corner["process"] in ("ss", "ff", "sf", "fs")
        assert corner["index"] == ("tt", "ss", "ff", "sf", "fs").index(corner["process"]), name
        assert 1.62 <= corner["vdd"] <= 1.98 and corner["temp"] in (0, 85)


def test_a_missed_row_is_a_finding_and_a_run_without_a_table_fails():
    met = [["r", "at least 30", "41", "ps", "ff", "41", "45", "met on the schematic"]]
    missed = [["r", "at least 30", "28.8", "ps", "ff", "28.8", "34", "missed on the schematic"]]
    assert not run.run_failed(0, met)
    assert not run.run_failed(1, met + missed)
    assert not run.run_failed(1, missed + met)
    assert run.run_failed(1, met)  # non-zero with every row met: something else went wrong
    assert run.run_failed(0, None)
    assert run.run_failed(1, None)


def test_scale_capacitors_scales_only_capacitors():
    text = "* title\n.subckt x a b\nC1 a b 2e-15\nCw7 a vss 1.5e-16\nX0 a b vss vss nfet w=1 l=0.15\n.ends\n"
    scaled = run.scale_capacitors(text, 1.15).splitlines()
    assert scaled[2] == "C1 a b 2.3e-15"
    assert float(scaled[3].split()[3]) == pytest.approx(1.725e-16)
    assert scaled[4] == "X0 a b vss vss nfet w=1 l=0.15"
    low = run.scale_capacitors(text, 0.85).splitlines()
    assert float(low[2].split()[3]) == pytest.approx(1.7e-15)


def test_scale_capacitors_refuses_a_garbled_capacitor():
    with pytest.raises(ValueError, match="unreadable capacitor"):
        run.scale_capacitors("C1 a b 2f\n", 1.15)
    with pytest.raises(ValueError, match="unreadable capacitor"):
        run.scale_capacitors("C1 a\n", 0.85)


def test_the_fast_cold_crossing_runs_the_pattern_and_no_other_does():
    corner = run.CORNERS["ff_cold_rc_low"]
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"]) == ("ff", 1.98, 0, "low", "low")
    assert run.benches("ff_cold_rc_low") == run.BENCHES + [("pattern", 0)]
    for name in run.CORNERS:
        if name != "ff_cold_rc_low":
            assert run.benches(name) == run.BENCHES, name
    assert set(run.MACRO_BENCHES) <= set(run.CORNERS)


def test_the_configuration_holds_every_crossing(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "OUT", tmp_path)
    text = run.configuration().read_text()
    for name in run.CORNERS:
        assert f'name = "{name}"' in text
    assert 'name = "ff_cold_rc_low"\nprocess = "ff"\nvdd = 1.98\ntemp = 0\nres = "low"\ncap = "low"' in text


def test_record_counts_missed_rows_and_failed_runs():
    class Result:
        def __init__(self, returncode, stderr=""):
            self.returncode, self.stderr = returncode, stderr

    lines = []
    assert run.record(lines, "ss_cold | slice", Result(0), ROOT / "tests" / "fixtures" / "crossings_good") == (0, 0)
    assert len(lines) == 4 and lines[0].startswith("| ss_cold | slice | ")
    lines = []
    assert run.record(lines, "1.15 | ff | write", Result(1, "boom\nlast words"), CASES / "no_such_run") == (1, 0)
    assert lines == ["| 1.15 | ff | write | (run failed) | | | | last words |"]


def test_table_rows_keeps_an_escaped_bar_inside_a_cell():
    rows = run.table_rows(CASES / "crossings_escaped")
    assert len(rows) == 1
    assert rows[0][0] == "Gap to vdd - |Vtp| of the PMOS"
    assert rows[0][2] == "141.7" and rows[0][7] == "met on the schematic"


def test_keep_reads_an_earlier_run_and_runs_a_missing_one(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "OUT", tmp_path)
    (tmp_path / "slice_ss_cold" / "spec").mkdir(parents=True)
    (tmp_path / "slice_ss_cold" / "spec" / "table.md").write_text("| h |\n|---|\n")
    result, out = run.simulate(ROOT / "signoff" / "swdr16x16.toml", "slice", "ss_cold", 30, 1, keep=True)
    assert isinstance(result, run.Kept) and out == tmp_path / "slice_ss_cold"
    calls = []
    monkeypatch.setattr(run.subprocess, "run", lambda command, **kw: calls.append(command) or run.Kept())
    run.simulate(ROOT / "signoff" / "swdr16x16.toml", "write", "ss_cold", 0, 1, keep=True)
    run.simulate(ROOT / "signoff" / "swdr16x16.toml", "slice", "ss_cold", 30, 1, keep=False)
    assert len(calls) == 2 and calls[0][3] == "write"
