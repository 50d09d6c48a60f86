import importlib.util
import sys
from pathlib import Path

import pytest

from swdr import trim

CASES = Path(__file__).parent / "cases"


def runs(name):
    return trim.parse_runs((CASES / name).read_text())


# PARSING

def test_nominal_figures_are_read_per_corner_and_code():
    least = runs("trim_nominal.txt")
    assert least[("tt", 0)] == pytest.approx(30.5)
    assert least[("tt", 1)] == pytest.approx(160.2)
    assert least[("ss", 0)] == pytest.approx(-20.0)
    assert len(least) == 16


def test_mismatch_keeps_the_least_sample_in_either_order():
    least = runs("trim_mismatch.txt")
    assert least[("ff", 2)] == pytest.approx(95.5)
    assert least[("ff", 3)] == pytest.approx(-12.5)
    lines = (CASES / "trim_mismatch.txt").read_text().splitlines()
    swapped = trim.parse_runs("\n".join([lines[1], lines[0], lines[2]]))
    assert swapped[("ff", 2)] == pytest.approx(95.5)


def test_a_failed_run_is_an_error():
    with pytest.raises(ValueError):
        runs("trim_garbled.txt")


def test_empty_or_missing_input_fails():
    with pytest.raises(ValueError):
        trim.parse_runs("")
    with pytest.raises(FileNotFoundError):
        runs("no_such_file.txt")


def test_a_code_out_of_range_is_an_error():
    with pytest.raises(ValueError):
        trim.parse_runs("slice tt trim_code=8.0: dv_trim_mv=100")


def test_a_corner_without_all_codes_fails():
    least = runs("trim_nominal.txt")
    del least[("ss", 5)]
    with pytest.raises(ValueError):
        trim.by_code(least, "ss")
    with pytest.raises(ValueError):
        trim.by_code(least, "ff")


# PICK

def test_first_pass_uses_45_mv_inclusive():
    least = runs("trim_nominal.txt")
    assert trim.first_pass(trim.by_code(least, "tt")) == 1
    assert trim.first_pass(trim.by_code(least, "ss")) == 3


def test_pick_adds_one_guard_step():
    least = runs("trim_nominal.txt")
    assert trim.pick(trim.by_code(least, "tt")) == (2, False)
    assert trim.pick(trim.by_code(least, "ss")) == (4, False)
    assert trim.guard_margin(trim.by_code(least, "ss")) == pytest.approx(170.0)


def test_pick_does_not_depend_on_where_a_larger_code_sits():
    rising = [10, 20, 50, 60, 70, 80, 90, 100]
    dip = [10, 50, 20, 60, 70, 80, 90, 100]
    assert trim.pick(rising) == (3, False)
    assert trim.pick(dip) == (2, False)


def test_pick_saturates_and_flags():
    assert trim.pick([0, 0, 0, 0, 0, 0, 0, 50]) == (7, True)
    assert trim.pick([0, 0, 0, 0, 0, 0, 50, 60]) == (7, True)
    assert trim.pick([0, 0, 0, 0, 0, 0, 50, 40]) == (7, True)
    assert trim.pick([0, 0, 0, 0, 0, 50, 60, 70]) == (6, False)
    assert trim.pick([-5] * 8) == (7, True)
    assert trim.guard_margin([-5] * 8) is None


def test_pick_needs_eight_codes():
    with pytest.raises(ValueError):
        trim.pick([50, 60, 70])


# SWEEP CHECKS

def sweep(**rows):
    """least for every corner: rows given by name, the rest well clear of every rule."""
    clear = [200, 300, 400, 500, 600, 700, 800, 900]
    return {(corner, code): value for corner in trim.CORNERS
            for code, value in enumerate(rows.get(corner, clear))}


@pytest.mark.parametrize("low, high", [("tt", "ff"), ("ff", "tt")])
def test_code0_fails_below_45_mv_only(low, high):
    least = sweep(**{low: [44.9] + [500] * 7, high: [45.0] + [500] * 7})
    assert trim.code0_failing(least) == [low]


def test_code0_failing_on_the_corner_cases():
    assert trim.code0_failing(runs("trim_corners.txt")) == ["tt", "ss", "sf", "fs"]


@pytest.mark.parametrize("short, enough", [("ss", "fs"), ("fs", "ss")])
def test_guard_short_below_100_mv_only(short, enough):
    least = sweep(**{short: [0, 50, 99.9, 300, 400, 500, 600, 700],
                     enough: [0, 50, 100.0, 300, 400, 500, 600, 700]})
    assert trim.guard_short(least) == [short]


def test_guard_short_reads_the_guard_code_not_the_first_pass():
    assert trim.guard_short(sweep(sf=[0, 150, 90, 300, 400, 500, 600, 700])) == ["sf"]
    assert trim.guard_short(sweep(sf=[0, 50, 120, 30, 20, 10, 0, 0])) == []


def test_guard_short_counts_a_saturated_pick():
    assert trim.guard_short(sweep(ff=[0, 0, 0, 0, 0, 0, 0, 500])) == ["ff"]
    assert trim.guard_short(sweep(ff=[-5] * 8)) == ["ff"]
    assert trim.guard_short(runs("trim_corners.txt")) == ["sf", "fs"]


def test_sweep_checks_need_every_code():
    least = sweep()
    del least[("sf", 6)]
    for check in (trim.code0_failing, trim.guard_short, trim.near_rule):
        with pytest.raises(ValueError, match="sf lacks codes"):
            check(least)


# DISTANCE FROM THE PASS RULE

def test_rule_distance_below_and_above():
    assert trim.rule_distance([0, 10, 40, 100, 200, 300, 400, 500]) == (2, pytest.approx(-5.0))
    assert trim.rule_distance([0, 10, 52, 100, 200, 300, 400, 500]) == (2, pytest.approx(7.0))
    assert trim.rule_distance([-400, -300, -200, -100, -50, -20, 0, 30]) == (7, pytest.approx(-15.0))
    assert trim.rule_distance([130, 250, 380, 510, 640, 770, 900, 990]) == (0, pytest.approx(85.0))


def test_rule_distance_takes_the_nearer_code_in_either_order():
    assert trim.rule_distance([0, 48, 200, 300, 400, 41, 500, 600]) == (1, pytest.approx(3.0))
    assert trim.rule_distance([0, 41, 200, 300, 400, 48, 500, 600]) == (5, pytest.approx(3.0))
    assert trim.rule_distance([0, 41, 200, 300, 400, 50, 500, 600]) == (1, pytest.approx(-4.0))
    assert trim.rule_distance([0, 50, 200, 300, 400, 41, 500, 600]) == (5, pytest.approx(-4.0))


def test_rule_distance_tie_goes_to_the_lower_code():
    assert trim.rule_distance([10, 20, 30, 60, 90, 150, 200, 250]) == (2, pytest.approx(-15.0))
    assert trim.rule_distance([10, 20, 60, 30, 90, 150, 200, 250]) == (2, pytest.approx(15.0))


def test_rule_distance_needs_eight_codes():
    with pytest.raises(ValueError, match="8 codes"):
        trim.rule_distance([40, 50, 60])


@pytest.mark.parametrize("near, far", [("tt", "ss"), ("ss", "tt")])
def test_near_rule_is_20_mv_inclusive_on_both_sides(near, far):
    above = sweep(**{near: [0, 65.0, 300, 400, 500, 600, 700, 800], far: [0, 65.1, 300, 400, 500, 600, 700, 800]})
    below = sweep(**{near: [0, 25.0, 300, 400, 500, 600, 700, 800], far: [0, 24.9, 300, 400, 500, 600, 700, 800]})
    assert trim.near_rule(above) == [near]
    assert trim.near_rule(below) == [near]


def test_near_rule_on_the_corner_cases():
    assert trim.near_rule(runs("trim_corners.txt")) == ["tt", "ss", "sf", "fs"]


# SEARCH SCRIPT

def search_module():
    spec = importlib.util.spec_from_file_location("search", Path(__file__).parents[1] / "trim" / "search.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_search_prints_the_sweep_checks(tmp_path, monkeypatch, capsys):
    search = search_module()
    text = (CASES / "trim_corners.txt").read_text().splitlines()
    monkeypatch.setattr(search, "simulate", lambda config, corner, samples, cores:
                        "\n".join(line for line in text if line.split()[1] == corner))
    monkeypatch.setattr(search, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["search.py"])
    (tmp_path / "trim").mkdir()
    assert search.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| sf | 10 | 20 | 30 | 60 | 90 | 150 | 200 | 250 | 3 | 4 | 90 | code 2, -15 |" in lines
    assert "| fs | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 50 | 7 | 7 (flagged) | saturated | code 7, +5 |" in lines
    assert "| ff | 120 | 250 | 380 | 510 | 640 | 770 | 900 | 990 | 0 | 1 | 250 | code 0, +75 |" in lines
    assert lines[-3:] == ["Code 0 below 45 mV at: tt, ss, sf, fs",
                          "Guard code below 100 mV or saturated at: sf, fs",
                          "Codes within 20 mV of the pass rule at: tt, ss, sf, fs"]
    assert "corner_index 3 (sf): code 4" in (tmp_path / "build" / "trim" / "codes.spice").read_text()


# TABLE

def test_codes_spice_maps_every_corner_index():
    picks = {"tt": (2, False), "ss": (4, False), "ff": (1, False), "sf": (3, False), "fs": (7, True)}
    text = trim.codes_spice(picks, "trim/search.py")
    assert text.splitlines()[0].startswith("* Generated by trim/search.py")
    last = text.splitlines()[-1]
    assert last == (".param trim_code = {corner_index == 0 ? 2 : corner_index == 1 ? 4 : "
                    "corner_index == 2 ? 1 : corner_index == 3 ? 3 : 7}")
    assert "fs): code 7, saturated and flagged" in text


def test_codes_spice_needs_every_corner():
    with pytest.raises(ValueError):
        trim.codes_spice({"tt": (2, False)}, "trim/search.py")


def test_codes_spice_names_its_source():
    picks = {corner: (1, False) for corner in trim.CORNERS}
    text = trim.codes_spice(picks, "model/picks.py", "the sequencer on the model")
    assert text.splitlines()[0] == "* Generated by model/picks.py from the sequencer on the model; do not edit by hand."
