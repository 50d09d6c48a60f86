import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def driver_module():
    spec = importlib.util.spec_from_file_location("run_sequencer", ROOT / "tb" / "run_sequencer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


driver = driver_module()


def table(name):
    return driver.read_params(CASES / (name + ".txt"))


# PARAMETER TABLES

def test_a_table_is_read_with_its_corner_and_every_key():
    params = table("model_code3_first")
    assert params["corner"] == "tt"
    assert params["rule_mv"] == pytest.approx(45.0)
    assert params["dv1_mv"] == pytest.approx(12.0)
    assert params["t_wl_sae1_ns"] == pytest.approx(0.15)
    assert set(driver.KEYS) <= set(params)


def test_dv_and_access_follow_the_model_equations():
    params = table("model_code3_first")
    assert driver.dv(params, 0) == pytest.approx(5.0)
    assert driver.dv(params, 2) == pytest.approx(31.0)
    assert driver.dv(params, 3) == pytest.approx(45.5)
    assert driver.access(params, 0) == pytest.approx(2.1)
    assert driver.access(params, 7) == pytest.approx(3.15)


def test_a_garbled_value_fails_and_names_its_key():
    with pytest.raises(ValueError, match="dv1_mv"):
        table("params_garbled")


def test_a_missing_key_fails_and_names_it():
    with pytest.raises(ValueError, match="dv2_mv"):
        table("params_missing_key")


def test_a_missing_or_empty_table_fails():
    with pytest.raises(FileNotFoundError):
        table("no_such_table")
    with pytest.raises(ValueError):
        driver.parse_params("# nothing here\n")


def test_unknown_repeated_or_extra_fields_fail():
    text = (CASES / "model_code3_first.txt").read_text()
    with pytest.raises(ValueError, match="unknown key"):
        driver.parse_params(text + "dv3_mv 1.0\n")
    with pytest.raises(ValueError, match="twice"):
        driver.parse_params(text + "rule_mv 50\n")
    with pytest.raises(ValueError):
        driver.parse_params(text.replace("rule_mv 45", "rule_mv 45 mV"))
    with pytest.raises(ValueError):
        driver.parse_params(text.replace("rule_mv 45", "rule_mv nan"))


# EXPECTED PICK

@pytest.mark.parametrize("name, code, flag", [
    ("model_code0_passes", 1, False),
    ("model_code0_at_rule", 1, False),
    ("model_code2_peak", 3, False),
    ("model_code3_first", 4, False),
    ("model_code6_first", 7, True),
    ("model_only6", 7, True),
    ("model_only7", 7, True),
    ("model_all_fail", 7, True),
])
def test_expected_pick_of_each_case(name, code, flag):
    assert driver.expected_pick(table(name)) == (code, flag)


def test_the_rule_is_a_lower_bound():
    params = table("model_code3_first")
    params["rule_mv"] = 31.0
    assert driver.expected_pick(params) == (3, False)
    params["rule_mv"] = 31.5
    assert driver.expected_pick(params) == (4, False)


# RESULT LINES

GOOD = "code 0: dv 5.00 mV\ncode_case = 4\nflag_case = 0\nexpected_code_case = 4\nexpected_flag_case = 0\nfailures = 0\n"


def test_a_complete_result_is_read():
    result = driver.parse_result(GOOD, "case")
    assert result == {"failures": 0, "code": 4, "flag": 0, "expected_code": 4, "expected_flag": 0}


def test_a_missing_result_line_fails():
    with pytest.raises(driver.SimulationError, match="failures"):
        driver.parse_result(GOOD.replace("failures = 0\n", ""), "case")
    with pytest.raises(driver.SimulationError, match="code_case"):
        driver.parse_result(GOOD.replace("code_case = 4\n", ""), "case")
    with pytest.raises(driver.SimulationError):
        driver.parse_result(GOOD.replace("failures = 0", "failures = x"), "case")
    with pytest.raises(driver.SimulationError):
        driver.parse_reset("4809 samples\n")


def test_a_repeated_result_line_fails():
    with pytest.raises(driver.SimulationError, match="more than once"):
        driver.parse_result(GOOD + "failures = 0\n", "case")


# SIMULATION

def run_driver(arguments, cwd=ROOT, work=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if work:
        env["SIGNOFF_DIR"] = str(work)
    return subprocess.run(["python3", "tb/run_sequencer.py"] + arguments, cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


def test_pick_on_a_case_table(tmp_path):
    result = run_driver(["--pick", str(CASES / "model_code3_first.txt")], work=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-3:] == ["code = 4", "flag = 0", "failures = 0"]


def test_all_cases_pass_and_the_reset_test_is_clean(tmp_path):
    tables = sorted(str(path) for path in CASES.glob("model_*.txt"))
    result = run_driver(tables, work=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknown_outputs = 0" in result.stdout.splitlines()
    assert "code_model_only7 = 7" in result.stdout.splitlines()
    assert "flag_model_only7 = 1" in result.stdout.splitlines()


def test_a_table_that_cannot_be_read_stops_the_run(tmp_path):
    result = run_driver(["--pick", str(CASES / "params_garbled.txt")], work=tmp_path)
    assert result.returncode != 0
    assert "dv1_mv" in result.stderr
    result = run_driver([str(tmp_path / "missing.txt")], work=tmp_path)
    assert result.returncode != 0


def test_the_guard_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "swdr", "tb", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / "tests" / "faults" / "sequencer_no_guard.patch") as patch:
        subprocess.run(["patch", "-p1"], stdin=patch, cwd=copy, check=True, capture_output=True)
    result = run_driver(["--pick", str(CASES / "model_code3_first.txt")], cwd=copy, work=tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert "code = 3" in result.stdout.splitlines()
    assert "failures = 0" not in result.stdout.splitlines()
