import re
from pathlib import Path

import numpy as np
import pytest

from swdr import readback
from swdr.waves import WaveError, Waves, crossings, load

VDD, PERIOD, STEP = 1.8, 5e-9, 1e-12
GOOD = Path(__file__).parent / "cases" / "readback_good.txt"


def ramp(time, edges, start=0.0):
    """A 0/VDD waveform from (time, level) edges with 50 ps transitions."""
    values = np.full_like(time, start * VDD)
    for when, level in edges:
        rising = np.clip((time - when) / 50e-12, 0, 1)
        values = np.where(time >= when, values + (level * VDD - values) * rising, values)
    return values


def macro(cycles, outputs):
    """cycles: list of dicts (we, waddr, wdata, re, raddr) set 1 ns before each rise at k*PERIOD + 1 ns.
    outputs: {bit: [(time, level)]} for rdata."""
    time = np.arange(0, (len(cycles) + 1) * PERIOD + 1e-9, STEP)
    rises = [k * PERIOD + 1e-9 for k in range(len(cycles) + 1)]
    signals = {"clk": ramp(time, [e for t in rises for e in ((t, 1), (t + PERIOD / 2, 0))]), "vdd": np.full_like(time, VDD)}

    def bus(name, width, pick):
        for bit in range(width):
            signals[f"{name}{bit}"] = ramp(time, [(rises[k] - 1e-9, pick(c) >> bit & 1) for k, c in enumerate(cycles)])

    bus("we", 1, lambda c: c.get("we", 0))
    bus("re", 1, lambda c: c.get("re", 0))
    bus("waddr", 4, lambda c: c.get("waddr", 0))
    bus("raddr", 4, lambda c: c.get("raddr", 0))
    bus("wdata", 16, lambda c: c.get("wdata", 0))
    signals = {name.rstrip("0") if name in ("we0", "re0") else name: wave for name, wave in signals.items()}
    for bit in range(16):
        signals[f"rdata{bit}"] = ramp(time, outputs.get(bit, []))
    return Waves(time, signals), rises


def test_correct_reads_give_the_slowest_toggle():
    cycles = [dict(we=1, waddr=3, wdata=0x0003), dict(we=1, waddr=12, wdata=0x0000), dict(re=1, raddr=3), dict(re=1, raddr=12), {}]
    rises = [k * PERIOD + 1e-9 for k in range(6)]
    outputs = {0: [(rises[2] + 1.5e-9, 1), (rises[3] + 2.5e-9, 0)], 1: [(rises[2] + 2.0e-9, 1), (rises[3] + 1.0e-9, 0)]}
    waves, _ = macro(cycles, outputs)
    result = readback.check(waves, VDD)
    assert result.errors == 0
    assert result.reads == 2
    assert result.bits_checked == 3 * 16  # two reads and the held cycle after them
    assert result.t_access == pytest.approx(2.5e-9, abs=5e-12)  # bit 0 falling; clk and rdata ramps alike


def test_worst_bit_wins_in_either_order():
    cycles = [dict(we=1, waddr=1, wdata=0x0003), dict(re=1, raddr=1), {}]
    rises = [k * PERIOD + 1e-9 for k in range(4)]
    for slow, fast in ((0, 1), (1, 0)):
        outputs = {slow: [(rises[1] + 3.0e-9, 1)], fast: [(rises[1] + 1.2e-9, 1)]}
        waves, _ = macro(cycles, outputs)
        result = readback.check(waves, VDD)
        assert result.errors == 0
        assert result.t_access == pytest.approx(3.0e-9, abs=5e-12)


def test_a_glitch_counts_until_the_bit_settles():
    # Bit 0 rises early, falls back and rises again: access runs to the last rise, and both checkers agree.
    cycles = [dict(we=1, waddr=2, wdata=0x0001), dict(re=1, raddr=2), {}]
    rises = [k * PERIOD + 1e-9 for k in range(4)]
    outputs = {0: [(rises[1] + 1.0e-9, 1), (rises[1] + 1.5e-9, 0), (rises[1] + 2.2e-9, 1)]}
    waves, _ = macro(cycles, outputs)
    assert readback.check(waves, VDD).t_access == pytest.approx(2.2e-9, abs=5e-12)
    slowest, wrong = readback.known_reads(waves, VDD, (None, 0x0001))
    assert wrong == 0
    assert slowest == pytest.approx(2.2e-9, abs=5e-12)


def test_wrong_bit_and_lost_hold_are_errors():
    cycles = [dict(we=1, waddr=5, wdata=0x0001), dict(re=1, raddr=5), dict(), {}]
    rises = [k * PERIOD + 1e-9 for k in range(5)]
    outputs = {0: [(rises[1] + 1e-9, 1), (rises[2] + 1e-9, 0)], 7: [(rises[1] + 1e-9, 1)]}
    waves, _ = macro(cycles, outputs)
    result = readback.check(waves, VDD)
    # bit 7 wrong in the read and both held cycles; bit 0 lost in both cycles with re low
    assert result.errors == 3 + 2
    assert result.bits_checked == 3 * 16


@pytest.mark.parametrize("level, data", [(0.35, 0x0001), (0.65, 0x0000)])
def test_a_level_short_of_mid_supply_is_an_error(level, data):
    cycles = [dict(we=1, waddr=4, wdata=data), dict(re=1, raddr=4), {}]
    rises = [k * PERIOD + 1e-9 for k in range(4)]
    waves, _ = macro(cycles, {0: [(rises[1] + 1e-9, level)]})
    result = readback.check(waves, VDD)
    assert result.errors == 2  # the read and the held cycle after it
    assert result.misses == [(1, 0, data), (2, 0, data)]


def test_same_word_read_and_write_is_refused():
    waves, _ = macro([dict(we=1, waddr=2, re=1, raddr=2), {}], {})
    with pytest.raises(WaveError, match="outside the specification"):
        readback.check(waves, VDD)


def test_same_word_read_is_held_to_the_old_or_the_new_word_on_request():
    # Word 2 holds 0x0003; a cycle then reads it and writes 0x0005 to it. rdata returns the old word, so bits 1 and
    # 2 (the bits where old and new differ) are wrong against the new word, and nothing is wrong against the old.
    cycles = [dict(we=1, waddr=2, wdata=0x0003), dict(we=1, waddr=2, wdata=0x0005, re=1, raddr=2), {}]
    rises = [k * PERIOD + 1e-9 for k in range(4)]
    outputs = {0: [(rises[1] + 1.5e-9, 1)], 1: [(rises[1] + 2.0e-9, 1)]}
    waves, _ = macro(cycles, outputs)
    old = readback.check(waves, VDD, "old")
    assert (old.errors, old.reads) == (0, 1)
    assert old.t_access == pytest.approx(2.0e-9, abs=5e-12)
    new = readback.check(waves, VDD, "new")
    assert new.errors == 4
    assert sorted(bit for _, bit, _ in new.misses) == [1, 1, 2, 2]  # the read cycle and the held cycle after it


def test_same_word_choice_must_be_known():
    waves, _ = macro([dict(we=1, waddr=2, re=1, raddr=2), {}], {})
    with pytest.raises(ValueError, match="refuse, old or new"):
        readback.check(waves, VDD, "newest")


# WZ AGAINST THE READ WINDOW
# pch_b rises at 2 ns and falls at 4 ns in 100 ps ramps, so with |Vtp| 0.45 V (vdd - |Vtp| at 75 %) the bitlines
# float from 2.075 ns to 4.025 ns. Each WZ edge takes 400 ps from rail to rail, so it lies between 10 % and 90 %
# for 320 ps, starting 40 ps after its ramp starts.
VTP = 0.45


def line(time, edges, start, length):
    values = np.full_like(time, start * VDD)
    for when, level in edges:
        values = np.where(time >= when, values + (level * VDD - values) * np.clip((time - when) / length, 0, 1), values)
    return values


def window_waves(**wz):
    time = np.arange(0, 8e-9, STEP)
    signals = {"pch_b": line(time, [(2e-9, 1), (4e-9, 0)], 0, 100e-12), "vtp": np.full_like(time, VTP)}
    for name, (start, edges) in wz.items():
        signals[name] = line(time, edges, start, 400e-12)
    return Waves(time, signals)


def test_window_gap_known_answers_on_each_side():
    waves = window_waves(before=(1, [(1.2e-9, 0)]), after=(0, [(4.4e-9, 1)]))
    early = readback.window_gap(waves, VDD, ["before"], "pch_b", VTP)
    assert early.seconds == pytest.approx(2.075e-9 - 1.56e-9, abs=1e-12)  # from the fall's arrival below 10 %
    assert (early.wz, early.side) == ("before", "before")
    late = readback.window_gap(waves, VDD, ["after"], "pch_b", VTP)
    assert late.seconds == pytest.approx(4.44e-9 - 4.025e-9, abs=1e-12)  # from the rise's departure above 10 %
    assert late.side == "after" and late.at == pytest.approx(4.025e-9, abs=1e-12)


def test_window_gap_takes_the_least_in_either_order():
    waves = window_waves(before=(1, [(1.2e-9, 0)]), after=(0, [(4.4e-9, 1)]))
    for names in (["before", "after"], ["after", "before"]):
        gap = readback.window_gap(waves, VDD, names, "pch_b", VTP)
        assert gap.seconds == pytest.approx(0.415e-9, abs=1e-12) and gap.wz == "after"


def test_window_gap_level_follows_vtp():
    # A larger |Vtp| floats the bitlines earlier on the rising pch_b: 0.9 V is half supply, 2.05 ns.
    waves = window_waves(before=(1, [(1.2e-9, 0)]))
    assert readback.window_gap(waves, VDD, ["before"], "pch_b", 0.9).seconds == pytest.approx(0.49e-9, abs=1e-12)


def test_window_gap_is_negative_inside_the_window():
    waves = window_waves(before=(1, [(1.2e-9, 0)]), inside=(1, [(3e-9, 0)]), late=(1, [(3.9e-9, 0)]))
    # An edge inside counts as far in as its nearer end lies from the nearer side.
    inside = readback.window_gap(waves, VDD, ["before", "inside"], "pch_b", VTP)
    assert inside.seconds == pytest.approx(3.04e-9 - 4.025e-9, abs=1e-12) and inside.wz == "inside"
    # An edge that starts in the window and ends after it counts from its departure.
    late = readback.window_gap(waves, VDD, ["late"], "pch_b", VTP)
    assert late.seconds == pytest.approx(3.94e-9 - 4.025e-9, abs=1e-12)


def test_an_excursion_that_turns_back_counts_as_movement():
    # WZ dips to half supply at 1.8 ns and is back at 1.9 ns: it lies below 90 % from 1.72 ns to 1.88 ns.
    waves = window_waves()
    waves.signals["dip"] = np.interp(waves.time, [0, 1.7e-9, 1.8e-9, 1.9e-9], [VDD, VDD, VDD / 2, VDD])
    assert readback.window_gap(waves, VDD, ["dip"], "pch_b", VTP).seconds == pytest.approx(0.195e-9, abs=1e-12)


def test_window_gap_refuses_missing_input():
    waves = window_waves(before=(1, [(1.2e-9, 0)]), quiet=(1, []), idle=(0, []))
    with pytest.raises(WaveError, match="no signal"):
        readback.window_gap(waves, VDD, ["absent"], "pch_b", VTP)
    with pytest.raises(WaveError, match="no signal"):
        readback.window_gap(waves, VDD, ["before"], "absent", VTP)
    with pytest.raises(WaveError, match="no read window or no WZ edge"):
        readback.window_gap(waves, VDD, ["quiet"], "pch_b", VTP)
    with pytest.raises(WaveError, match="no read window or no WZ edge"):
        readback.window_gap(waves, VDD, ["before"], "idle", VTP)  # a precharge gate that never rises
    for bad in (0.0, -0.4, VDD, float("nan")):
        with pytest.raises(WaveError, match="outside"):
            readback.window_gap(waves, VDD, ["before"], "pch_b", bad)


def test_crossings_keep_direction():
    time = np.linspace(0, 1, 101)
    wave = np.where(time < 0.3, 0.0, np.where(time < 0.7, 1.0, 0.0))
    assert crossings(time, wave, 0.5, "rise") == pytest.approx([0.295], abs=1e-9)
    assert crossings(time, wave, 0.5, "fall") == pytest.approx([0.695], abs=1e-9)


def test_bad_files_fail(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        load(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 x\n")
    with pytest.raises(WaveError, match="not a number"):
        load(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0\n1e-9 1\n")
    with pytest.raises(WaveError, match="first line"):
        load(headless)
    short = tmp_path / "short.txt"
    short.write_text("time clk\n0 0 0\n")
    with pytest.raises(WaveError, match="columns"):
        load(short)


def test_main_fails_on_missing_signal(tmp_path, capsys):
    path = tmp_path / "w.txt"
    path.write_text("time vdd clk\n0 1.8 0\n1e-9 1.8 1.8\n2e-9 1.8 0\n")
    assert readback.main([str(path)]) == 1
    assert "error:" in capsys.readouterr().err


# MAIN ON A WAVEFORM FILE
# readback_good.txt is laid out as wrdata writes it with wr_singlescale and wr_vecnames. Word 3 gets 0x0005
# and word 9 gets 0x0002, both are read, and the last cycle holds. Each rdata ramp lasts 400 ps, so that a
# threshold away from mid-supply moves the access time by about 100 ps. Delays from clk to rdata at 50 %:
# first read 1.2 ns (bit 0) and 1.9 ns (bit 2) rising, second read 1.1 ns (bit 1) rising, 1.5 ns (bit 0)
# and 2.3 ns (bit 2) falling.

def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_main_on_a_good_file(capsys):
    assert readback.main([str(GOOD)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["errors"] == 0
    assert found["bits_checked"] == 48
    assert found["reads"] == 2
    assert found["t_access_ns"] == pytest.approx(2.3, abs=1e-3)


def test_main_counts_a_bit_resting_at_035_vdd(tmp_path, capsys):
    lines = GOOD.read_text().splitlines()
    column = lines[0].split().index("rdata2")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "%.8e" % (0.35 * float(row[column]))
    weak = tmp_path / "weak.txt"
    weak.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert readback.main([str(weak)]) == 0
    out = capsys.readouterr().out
    assert figures(out)["errors"] == 1
    assert "miss: cycle 2 rdata2 expected 1" in out
    assert figures(out)["t_access_ns"] == pytest.approx(1.5, abs=1e-3)


def test_main_fails_on_a_truncated_file(tmp_path, capsys):
    text = GOOD.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) // 2 - 100])  # ends inside a row
    assert readback.main([str(cut)]) == 1
    assert "columns where the header has" in capsys.readouterr().err
    rows = text.splitlines()
    early = tmp_path / "early.txt"
    early.write_text(  # ends between rows, before the first read returns
        "\n".join(row for row in rows if row.split()[0] == "time" or float(row.split()[0]) < 12e-9))
    assert readback.main([str(early)]) == 1
    assert "no access time" in capsys.readouterr().err


def test_main_outside_the_specification_gives_errors_without_an_access_time(tmp_path, capsys):
    # The same early file: with --same-word, a run with no correct toggling read prints its errors and a note.
    rows = GOOD.read_text().splitlines()
    early = tmp_path / "early.txt"
    early.write_text("\n".join(row for row in rows if row.split()[0] == "time" or float(row.split()[0]) < 12e-9))
    assert readback.main([str(early), "--same-word", "old"]) == 0
    out = capsys.readouterr().out
    assert "t_access_ns" not in out
    assert "no access time is given" in out
    assert figures(out)["errors"] == 0
    assert readback.main([str(GOOD), "--same-word", "new"]) == 0
    assert figures(capsys.readouterr().out)["t_access_ns"] == pytest.approx(2.3, abs=1e-3)


def with_window(path, vtp_column=True):
    # Adds pch_b, one WZ line and |Vtp| to the good file, on its piecewise-linear time axis.
    lines = GOOD.read_text().splitlines()
    names = lines[0].split()
    table = np.array([[float(word) for word in row.split()] for row in lines[1:]])
    time = np.union1d(table[:, 0], [12.0e-9, 12.1e-9, 12.5e-9, 12.6e-9, 13.5e-9, 13.6e-9])
    columns = [time] + [np.interp(time, table[:, 0], table[:, k]) for k in range(1, len(names))]
    columns.append(np.interp(time, [0, 12.5e-9, 12.6e-9, 13.5e-9, 13.6e-9], [0, 0, VDD, VDD, 0]))
    columns.append(np.interp(time, [0, 12.0e-9, 12.1e-9], [VDD, VDD, 0]))
    names += ["xdut.pch_b", "xdut.wz0"]
    if vtp_column:
        columns.append(np.full_like(time, VTP))
        names.append("vtp")
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join("%.8e" % value for value in row)
                                                        for row in np.array(columns).T) + "\n")
    return path


def test_main_prints_the_wz_gap(tmp_path, capsys):
    path = with_window(tmp_path / "w.txt")
    assert readback.main([str(path), "--wz", "xdut.wz0", "--window", "xdut.pch_b", "--vtp", "vtp"]) == 0
    out = capsys.readouterr().out
    assert figures(out)["wz_window_gap_ps"] == pytest.approx(485.0, abs=0.1)
    assert "xdut.wz0 before xdut.pch_b passes 1.350 V" in out


def test_main_fails_without_vtp(tmp_path, capsys):
    path = with_window(tmp_path / "w.txt", vtp_column=False)
    assert readback.main([str(path), "--wz", "xdut.wz0", "--window", "xdut.pch_b"]) == 1
    assert "--wz needs --vtp" in capsys.readouterr().err
    assert readback.main([str(path), "--wz", "xdut.wz0", "--window", "xdut.pch_b", "--vtp", "vtp"]) == 1
    assert "no signal vtp" in capsys.readouterr().err
