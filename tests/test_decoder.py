import numpy as np
import pytest

from swdr import decoder
from swdr.waves import WaveError, Waves

VDD, PERIOD, FIRST, STEP, EDGE = 1.8, 5e-9, 1e-9, 1e-12, 50e-12
CLOCK_TO_OUTPUT = 0.4e-9


def ramp(time, edges, start):
    """A 0/VDD waveform from (time, level) edges with linear 50 ps transitions."""
    values = np.full_like(time, start * VDD)
    for when, level in edges:
        share = np.clip((time - when) / EDGE, 0, 1)
        values = np.where(time >= when, values + (level * VDD - values) * share, values)
    return values


def up(when, level=0.3):
    """Where a rising ramp that starts at when crosses level."""
    return when + EDGE * level / VDD


def down(when, level=0.3):
    return when + EDGE * (VDD - level) / VDD


def macro(cycles, step=STEP, change=None):
    """cycles: list of (write row or None, read row or None). Row k's lines pulse in the cycle that addresses it.

    change(signals, rises) may alter the lines before they are returned.
    """
    rises = [FIRST + k * PERIOD for k in range(len(cycles))]
    time = np.arange(0, rises[-1] + PERIOD + step / 2, step)
    signals = {"vdd": np.full_like(time, VDD), "clk": ramp(time, [e for t in rises for e in ((t, 1), (t + PERIOD / 2, 0))], 0)}
    for stem, pick in (("waddr", 0), ("raddr", 1)):
        for bit in range(4):
            levels = [(rise - 2.5e-9, (cycle[pick] or 0) >> bit & 1) for rise, cycle in zip(rises, cycles)]
            signals[f"{stem}{bit}"] = ramp(time, levels, 0)
            registered = [(rise + CLOCK_TO_OUTPUT, (cycle[pick] or 0) >> bit & 1) for rise, cycle in zip(rises, cycles)]
            signals[f"{stem[0]}a{bit}"] = ramp(time, registered, 0)
    written = [(rise, cycle[0]) for rise, cycle in zip(rises, cycles) if cycle[0] is not None]
    read = [(rise, cycle[1]) for rise, cycle in zip(rises, cycles) if cycle[1] is not None]
    signals["wp"] = ramp(time, [e for t, _ in written for e in ((t + 0.9e-9, 1), (t + 2.4e-9, 0))], 0)
    signals["rp"] = ramp(time, [e for t, _ in read for e in ((t + 1.0e-9, 1), (t + 1.9e-9, 0))], 0)
    signals["wwl_any"] = ramp(time, [e for t, _ in written for e in ((t + 1.15e-9, 1), (t + 2.5e-9, 0))], 0)
    for row in range(16):
        mine = [t for t, r in written if r == row]
        signals[f"ws{row}"] = ramp(time, [e for t in mine for e in ((t + 1.0e-9, 0), (t + 2.65e-9, 1))], 1)
        signals[f"wwl{row}"] = ramp(time, [e for t in mine for e in ((t + 1.1e-9, 1), (t + 2.45e-9, 0))], 0)
        mine = [t for t, r in read if r == row]
        signals[f"rwl{row}"] = ramp(time, [e for t in mine for e in ((t + 1.15e-9, 1), (t + 2.2e-9, 0))], 0)
    if change:
        change(signals, time, rises)
    return Waves(time, signals), rises


STEPS = [(None, None), (0, 15), (7, 8), (8, 7), (15, 0), (None, None)]
LEAD = up(1.1e-9) - down(1.0e-9)
TRAIL = up(2.65e-9) - down(2.45e-9)


def test_clean_steps_give_no_miss_and_the_built_margins():
    waves, _ = macro(STEPS)
    result = decoder.check(waves, VDD)
    assert result.wrong_pulses == 0 and result.any_wrong == 0
    assert decoder.Result.least(result.leads, "lead") == pytest.approx(LEAD, abs=1e-12)
    assert decoder.Result.least(result.trails, "trail") == pytest.approx(TRAIL, abs=1e-12)
    assert LEAD == pytest.approx(66.7e-12, abs=0.1e-12) and TRAIL == pytest.approx(166.7e-12, abs=0.1e-12)
    assert len(result.leads) == 4


def test_a_second_selected_row_is_one_miss():
    def extra(signals, time, rises):
        signals["wwl9"] = ramp(time, [(rises[2] + 1.1e-9, 1), (rises[2] + 2.45e-9, 0)], 0)

    result = decoder.check(macro(STEPS, change=extra)[0], VDD)
    assert result.wrong_pulses == 1
    assert result.misses == [(3, "wwl", 9, False)]


def test_an_addressed_row_that_stays_quiet_is_one_miss():
    def quiet(signals, time, rises):
        signals["rwl8"] = np.zeros_like(time)

    result = decoder.check(macro(STEPS, change=quiet)[0], VDD)
    assert result.misses == [(3, "rwl", 8, True)]


def test_a_stuck_line_misses_in_every_cycle_that_does_not_address_it():
    def stuck(signals, time, rises):
        signals["ws3"] = np.zeros_like(time)

    result = decoder.check(macro(STEPS, change=stuck)[0], VDD)
    # Seven windows (before the first rise, six cycles), none of which writes row 3.
    assert result.wrong_pulses == 7
    assert {kind for _, kind, _, _ in result.misses} == {"ws"}


def test_a_pulse_that_runs_into_the_next_cycle_is_a_miss_there():
    def late(signals, time, rises):
        signals["ws7"] = ramp(time, [(rises[2] + 1.0e-9, 0), (rises[3] + 0.2e-9, 1)], 1)

    result = decoder.check(macro(STEPS, change=late)[0], VDD)
    assert result.misses == [(4, "ws", 7, False)]


def test_wwl_before_ws_gives_a_negative_lead():
    def early(signals, time, rises):
        signals["wwl7"] = ramp(time, [(rises[2] + 0.95e-9, 1), (rises[2] + 2.45e-9, 0)], 0)

    result = decoder.check(macro(STEPS, change=early)[0], VDD)
    assert decoder.Result.least(result.leads, "lead") == pytest.approx(up(0.95e-9) - down(1.0e-9), abs=1e-12)
    assert decoder.Result.least(result.leads, "lead") < 0


@pytest.mark.parametrize("cycle", [1, 4])
def test_the_least_lead_is_taken_from_an_early_or_a_late_cycle(cycle):
    def shift(signals, time, rises):
        row = STEPS[cycle][0]
        signals[f"wwl{row}"] = ramp(time, [(rises[cycle] + 1.05e-9, 1), (rises[cycle] + 2.45e-9, 0)], 0)

    result = decoder.check(macro(STEPS, change=shift)[0], VDD)
    assert decoder.Result.least(result.leads, "lead") == pytest.approx(up(1.05e-9) - down(1.0e-9), abs=1e-12)


def test_ws_that_never_falls_far_enough_gives_a_negative_lead():
    def shallow(signals, time, rises):
        signals["ws8"] = np.where((time > rises[3] + 1.0e-9) & (time < rises[3] + 2.6e-9), 0.6, VDD)

    result = decoder.check(macro(STEPS, change=shallow)[0], VDD)
    assert result.wrong_pulses == 0
    # WS is taken to fall when the cycle ends, at the next clk rise.
    next_rise = up(FIRST + 4 * PERIOD, VDD / 2)
    assert decoder.Result.least(result.leads, "lead") == pytest.approx(up(FIRST + 3 * PERIOD + 1.1e-9) - next_rise, abs=1e-12)


def test_ws_back_before_wwl_gives_a_negative_trail():
    def early(signals, time, rises):
        signals["ws15"] = ramp(time, [(rises[4] + 1.0e-9, 0), (rises[4] + 2.3e-9, 1)], 1)

    result = decoder.check(macro(STEPS, change=early)[0], VDD)
    assert decoder.Result.least(result.trails, "trail") == pytest.approx(up(2.3e-9) - down(2.45e-9), abs=1e-12)


def test_wwl_any_that_misses_a_write_is_counted():
    def dead(signals, time, rises):
        signals["wwl_any"] = np.where(time < rises[3], signals["wwl_any"], 0.0)

    assert decoder.check(macro(STEPS, change=dead)[0], VDD).any_wrong == 2


def write(path, waves, every=1):
    names = ["time", *waves.signals]
    rows = np.column_stack([waves.time, *waves.signals.values()])[::every]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_main_prints_the_figures(tmp_path, capsys):
    waves, _ = macro(STEPS[:3] + [(None, None)], step=5e-12)
    write(tmp_path / "decoder.txt", waves)
    assert decoder.main([str(tmp_path / "decoder.txt")]) == 0
    printed = capsys.readouterr().out
    assert "wrong_pulses = 0\n" in printed and "any_wrong = 0\n" in printed
    assert f"ws_lead_ps = {LEAD * 1e12:.1f}\n" in printed and f"ws_trail_ps = {TRAIL * 1e12:.1f}\n" in printed


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    waves, _ = macro(STEPS[:3] + [(None, None)], step=5e-12)
    write(tmp_path / "decoder.txt", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decoder.main([]) == 0
    assert "wrong_pulses = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert decoder.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    waves, _ = macro(STEPS[:3], step=5e-12)
    write(tmp_path / "decoder.txt", waves)
    text = (tmp_path / "decoder.txt").read_text().split("\n")
    text[40] = text[40].replace("e", "x", 3)
    (tmp_path / "decoder.txt").write_text("\n".join(text))
    assert decoder.main([str(tmp_path / "decoder.txt")]) == 1


def test_missing_line_fails(tmp_path):
    waves, _ = macro(STEPS[:3], step=5e-12)
    del waves.signals["rwl11"]
    write(tmp_path / "decoder.txt", waves)
    assert decoder.main([str(tmp_path / "decoder.txt")]) == 1


def test_no_written_row_gives_no_lead():
    waves, _ = macro([(None, None), (None, 4), (None, None)])
    result = decoder.check(waves, VDD)
    assert result.wrong_pulses == 0
    with pytest.raises(WaveError):
        decoder.Result.least(result.leads, "lead")


def test_one_clock_rise_is_too_few():
    waves, _ = macro([(None, None)])
    with pytest.raises(WaveError):
        decoder.check(waves, VDD)


def test_main_takes_half_supply_from_the_vdd_column(tmp_path, capsys):
    waves, rises = macro(STEPS[:3] + [(None, None)], step=5e-12)
    scaled = Waves(waves.time, {name: values * 0.9 for name, values in waves.signals.items()})
    glitch = (waves.time > rises[1] + 1.2e-9) & (waves.time < rises[1] + 1.4e-9)
    scaled.signals["rwl2"] = np.where(glitch, 0.85, scaled.signals["rwl2"])
    write(tmp_path / "decoder.txt", scaled)
    assert decoder.main([str(tmp_path / "decoder.txt")]) == 0
    assert "wrong_pulses = 1\n" in capsys.readouterr().out


# Every edge in macro() is a 50 ps ramp, so each delay at half supply is the gap between the ramps' starts.
BUILT = {"clk_q": 400e-12, "ws_on": 100e-12, "wwl_on": 200e-12, "wwl_off": 50e-12, "ws_off": 250e-12,
         "rwl_on": 150e-12, "rwl_off": 300e-12}


def test_delays_are_the_built_ones():
    result = decoder.check(macro(STEPS)[0], VDD)
    assert {name: result.slowest(name) for name in BUILT} == pytest.approx(BUILT, abs=1e-12)


@pytest.mark.parametrize("cycle", [1, 4])
def test_the_slowest_row_is_taken_from_an_early_or_a_late_cycle(cycle):
    def slow(signals, time, rises):
        row = STEPS[cycle][1]
        signals[f"rwl{row}"] = ramp(time, [(rises[cycle] + 1.3e-9, 1), (rises[cycle] + 2.2e-9, 0)], 0)

    result = decoder.check(macro(STEPS, change=slow)[0], VDD)
    assert result.slowest("rwl_on") == pytest.approx(300e-12, abs=1e-12)


def test_a_late_register_sets_clock_to_output():
    def late(signals, time, rises):
        signals["ra2"] = ramp(time, [(rises[2] + 0.55e-9, 0), (rises[4] + 0.4e-9, 1)], 1)

    result = decoder.check(macro(STEPS, change=late)[0], VDD)
    assert result.slowest("clk_q") == pytest.approx(550e-12, abs=1e-12)


def test_main_prints_the_delays(tmp_path, capsys):
    waves, _ = macro(STEPS[:3] + [(None, None)], step=5e-12)
    write(tmp_path / "decoder.txt", waves)
    assert decoder.main([str(tmp_path / "decoder.txt")]) == 0
    printed = capsys.readouterr().out
    for name, seconds in BUILT.items():
        assert f"{name}_ps = {seconds * 1e12:.1f}\n" in printed
