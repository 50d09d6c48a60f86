import re
from pathlib import Path

import numpy as np
import pytest

from swdr import readback
from swdr.waves import WaveError, Waves

VDD, STEP = 1.8, 1e-12
RISES = [1e-9, 6e-9]  # clk high for 2.25 ns from each
WINDOW = Path(__file__).parent / "cases" / "pin_window.txt"


def ramp(time, edges, start=0):
    """A 0/VDD waveform from (mid-point time, level) edges with 100 ps linear ramps."""
    values = np.full_like(time, start * VDD)
    for when, level in edges:
        share = np.clip((time - when + 50e-12) / 100e-12, 0, 1)
        values = np.where(time >= when - 50e-12, values + (level * VDD - values) * share, values)
    return values


def waves(pins):
    """pins: {name: [(time, level)]}, each pin starting low, with clk rising at RISES."""
    time = np.arange(0, 10e-9, STEP)
    clk = ramp(time, [edge for rise in RISES for edge in ((rise, 1), (rise + 2.25e-9, 0))])
    return Waves(time, {"clk": clk, **{name: ramp(time, edges) for name, edges in pins.items()}})


def window(setup, hold, rise=RISES[1]):
    """A pin that is 1 from setup before the rise to hold after it, and 0 outside."""
    return [(rise - setup, 1), (rise + hold, 0)]


def test_known_setup_and_hold():
    (setup, pin, cycle), (hold, hold_pin, hold_cycle) = readback.pin_timing(
        waves({"a": window(0.37e-9, 0.62e-9)}), VDD, ["a"])
    assert setup == pytest.approx(0.37e-9, abs=2e-12)
    assert hold == pytest.approx(0.62e-9, abs=2e-12)
    assert (pin, cycle, hold_pin, hold_cycle) == ("a", 1, "a", 1)


def test_least_of_each_in_either_order():
    found = waves({"a": window(0.3e-9, 0.8e-9), "b": window(0.6e-9, 0.4e-9)})
    for order in (["a", "b"], ["b", "a"]):
        (setup, setup_pin, _), (hold, hold_pin, _) = readback.pin_timing(found, VDD, order)
        assert setup == pytest.approx(0.3e-9, abs=2e-12) and setup_pin == "a"
        assert hold == pytest.approx(0.4e-9, abs=2e-12) and hold_pin == "b"


def test_clock_fall_is_no_reference():
    fall = RISES[0] + 2.25e-9
    (setup, _, cycle), (hold, _, _) = readback.pin_timing(waves({"a": [(fall + 0.1e-9, 1)]}), VDD, ["a"])
    assert setup == pytest.approx(RISES[1] - fall - 0.1e-9, abs=2e-12)  # 2.65 ns to the next rise
    assert cycle == 1
    assert hold == pytest.approx(2.35e-9, abs=2e-12)  # from the first rise


def test_missing_or_still_inputs_fail():
    found = waves({"a": window(0.5e-9, 0.5e-9), "still": []})
    with pytest.raises(WaveError, match="no signal absent"):
        readback.pin_timing(found, VDD, ["a", "absent"])
    with pytest.raises(WaveError, match="not measured"):
        readback.pin_timing(found, VDD, ["still"])
    flat = Waves(found.time, {"clk": np.zeros_like(found.time), "a": found["a"]})
    with pytest.raises(WaveError, match="no clock rise"):
        readback.pin_timing(flat, VDD, ["a"])


# MAIN ON A WAVEFORM FILE
# pin_window.txt is laid out as wrdata writes it. Four clk rises at 1, 6, 11 and 16 ns write 0x0005 to word 3 and
# read it back, and rdata0 and rdata2 rise 1.2 ns after the second rise. Every input pin holds its cycle's level
# from 0.5 ns before to 0.5 ns after each rise and the complement outside, except wdata7, which enters its window
# of the second rise 0.42 ns ahead, and raddr2, which leaves its window of the third rise 0.47 ns after it.

def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_main_on_the_window_case(capsys):
    assert readback.main([str(WINDOW)]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["errors"] == 0
    assert found["pin_setup_ns"] == pytest.approx(0.42, abs=1e-4)
    assert found["pin_hold_ns"] == pytest.approx(0.47, abs=1e-4)
    assert "least setup: wdata7 at cycle 1, least hold: raddr2 at cycle 2" in out


def test_main_fails_without_a_pin_or_on_garbled_values(tmp_path, capsys):
    lines = WINDOW.read_text().splitlines()
    names = lines[0].split()
    column = names.index("raddr2")
    rows = [line.split() for line in lines]
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    assert readback.main([str(missing)]) == 1
    assert "no signal raddr2" in capsys.readouterr().err
    rows[5][column] = "1.8e+00x"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert readback.main([str(garbled)]) == 1
    assert "not a number" in capsys.readouterr().err
