import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VDD = 1.8
EDGE = 180e-12  # every ramp moves 10 mV/ps
NS, PS = 1e-9, 1e-12


def rising(start, level):
    return start + EDGE * level / VDD


def falling(start, level):
    return start + EDGE * (VDD - level) / VDD


def pwl(start, edges):
    """A waveform that starts at start and ramps to each (time, level) over EDGE."""
    points, level = [(0.0, start)], start
    for when, new in sorted(edges):
        points += [(when, level), (when + EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def run(tmp_path, bench, sources, extra=""):
    """The bench's own measurement lines, from .tran on, over stand-in waveforms."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the measurements"
    text = (BENCHES / bench).read_text()
    lines = [f"v{index} {node} 0 {wave}" for index, (node, wave) in enumerate(sources.items())]
    deck = "* known answer\n.param vdd=%g\n" % VDD + "\n".join(lines) + "\n" + extra + text[text.index("\n.tran"):]
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", result.stdout, re.M)}


# WRITE BENCH
RISES = [2 * NS + k * 5 * NS for k in range(5)]


def write_port(leads=(200, 120, 300, 150, 250), gaps=(400, 250, 600), a_low=1.9, b_high=1.95, flips=True):
    """Word 6 gets 1, then word 9 gets 0, 1, 1, 0. leads (ps) per write, gaps (ps) for the written 1s,
    a_low and b_high (ns after the last rise) where the last write's storage nodes enter their bands."""
    lines = {"ws6": [], "wwl6": [], "ws9": [], "wwl9": [], "wz": []}
    expected = {}
    for cycle, (rise, lead) in enumerate(zip(RISES, leads)):
        row = "6" if cycle == 0 else "9"
        ws_start = rise + 1.0 * NS
        wwl_start = falling(ws_start, 0.3) + lead * PS - EDGE * 0.3 / VDD
        wwl_end = rise + 2.5 * NS
        lines["ws" + row] += [(ws_start, 0), (rise + 3.0 * NS, VDD)]
        lines["wwl" + row] += [(wwl_start, VDD), (wwl_end, 0)]
        if cycle == 4:
            expected["wwl_half"] = rising(wwl_start, VDD / 2)
        if cycle in (0, 2, 3):
            gap = gaps[(0, 2, 3).index(cycle)]
            wz_start = falling(wwl_end, 0.1 * VDD) + gap * PS - EDGE * 0.1
            lines["wz"] += [(ws_start, 0), (wz_start, VDD)]
    sources = {node: pwl(VDD if node.startswith(("ws", "xcol")) else 0, edges) for node, edges in lines.items()}
    a_start = RISES[4] + a_low * NS - EDGE * 0.9
    b_start = RISES[4] + b_high * NS - EDGE * 0.9
    a_edges = [(RISES[2] + 1.6 * NS, VDD)] + ([(a_start, 0)] if flips else [])
    b_edges = [(RISES[2] + 1.6 * NS, 0)] + ([(b_start, VDD)] if flips else [])
    sources["xcol.xcell9.a"] = pwl(0, a_edges)
    sources["xcol.xcell9.b"] = pwl(VDD, b_edges)
    sources["xcol.xcell6.a"] = pwl(0, [(RISES[0] + 1.6 * NS, VDD)])
    expected["settle"] = (RISES[4] + max(a_low, b_high) * NS - expected["wwl_half"]) / NS
    return sources, expected


def test_write_figures(tmp_path):
    sources, expected = write_port()
    figures = run(tmp_path, "write.sp", sources)
    assert figures["ws_lead_ps"] == pytest.approx(120, abs=0.5)
    assert figures["wz_gap_ps"] == pytest.approx(250, abs=0.5)
    assert figures["t_settle_ns"] == pytest.approx(expected["settle"], abs=1e-3)
    assert figures["pattern_errors"] == 0
    assert figures["hold_errors"] == 0


@pytest.mark.parametrize("leads, least", [((90, 300, 300, 300, 300), 90), ((300, 300, 300, 300, 90), 90)])
def test_least_lead_in_either_place(tmp_path, leads, least):
    sources, _ = write_port(leads=leads)
    assert run(tmp_path, "write.sp", sources)["ws_lead_ps"] == pytest.approx(least, abs=0.5)


def test_wwl_before_ws_is_negative(tmp_path):
    sources, _ = write_port(leads=(200, 200, -80, 200, 200))
    assert run(tmp_path, "write.sp", sources)["ws_lead_ps"] == pytest.approx(-80, abs=0.5)


@pytest.mark.parametrize("gaps, least", [((90, 400, 400), 90), ((400, 400, -60), -60)])
def test_least_wz_gap_and_its_sign(tmp_path, gaps, least):
    sources, _ = write_port(gaps=gaps)
    assert run(tmp_path, "write.sp", sources)["wz_gap_ps"] == pytest.approx(least, abs=0.5)


@pytest.mark.parametrize("a_low, b_high", [(1.9, 2.3), (2.3, 1.9)])
def test_settle_waits_for_the_later_node(tmp_path, a_low, b_high):
    sources, expected = write_port(a_low=a_low, b_high=b_high)
    assert run(tmp_path, "write.sp", sources)["t_settle_ns"] == pytest.approx(expected["settle"], abs=1e-3)
    assert expected["settle"] > 0.8


def test_no_flip_gives_no_settle(tmp_path):
    sources, _ = write_port(flips=False)
    figures = run(tmp_path, "write.sp", sources)
    assert "t_settle_ns" not in figures
    assert figures["pattern_errors"] == 1


def test_missing_wordline_gives_no_figures(tmp_path):
    sources, _ = write_port()
    del sources["wwl9"]
    figures = run(tmp_path, "write.sp", sources)
    assert "t_settle_ns" not in figures and "ws_lead_ps" not in figures


# MISMATCH BENCH
def write_mc(a_low, b_high, flips=True):
    """Word 9 gets 1, then 0; a_low and b_high are ns after the second rise."""
    second = 7 * NS
    wwl_start = second + 1.3 * NS
    sources = {"wwl9": pwl(0, [(2 * NS + 1.3 * NS, VDD), (2 * NS + 2.5 * NS, 0), (wwl_start, VDD), (second + 2.5 * NS, 0)])}
    a_edges = [(3.6 * NS, VDD)] + ([(second + a_low * NS - EDGE * 0.9, 0)] if flips else [])
    b_edges = [(3.6 * NS, 0)] + ([(second + b_high * NS - EDGE * 0.9, VDD)] if flips else [])
    sources["xcol.xcell9.a"] = pwl(0, a_edges)
    sources["xcol.xcell9.b"] = pwl(VDD, b_edges)
    settle = (second + max(a_low, b_high) * NS - rising(wwl_start, VDD / 2)) / NS
    return sources, settle


@pytest.mark.parametrize("a_low, b_high", [(2.0, 2.6), (2.6, 2.0)])
def test_mismatch_settle(tmp_path, a_low, b_high):
    sources, settle = write_mc(a_low, b_high)
    assert run(tmp_path, "write_mc.sp", sources)["t_settle_ns"] == pytest.approx(settle, abs=1e-3)


def test_mismatch_no_flip_gives_no_settle(tmp_path):
    sources, _ = write_mc(2.0, 2.6, flips=False)
    assert "t_settle_ns" not in run(tmp_path, "write_mc.sp", sources)


# WZ ENERGY BENCH
def test_wz_energy(tmp_path):
    # Current pulses drawn from vddwz in each cycle: 0-0, 0-1, 1-0.
    pulses = [(3 * NS, 1e-6, 0.5 * NS), (8 * NS, 50e-6, 1.0 * NS), (13 * NS, 6e-6, 1.0 * NS)]
    points = ["0 0"]
    for start, current, width in pulses:
        points += [f"{start:.9g} 0", f"{start + 10 * PS:.9g} {current:g}", f"{start + 10 * PS + width:.9g} {current:g}",
                   f"{start + 20 * PS + width:.9g} 0"]
    charge = [current * (width + 10 * PS) for _, current, width in pulses]
    extra = f"vddwz supply 0 {VDD}\nisink supply 0 pwl({' '.join(points)})\n"
    sources = {"xcol.xcell9.a": pwl(0, [(8.6 * NS, VDD), (13.6 * NS, 0)])}
    figures = run(tmp_path, "wz_energy.sp", sources, extra)
    assert figures["e_0to1_fj"] == pytest.approx(1e15 * VDD * charge[1], rel=1e-3)
    assert figures["e_1to0_fj"] == pytest.approx(1e15 * VDD * charge[2], rel=1e-3)
    assert figures["ratio"] == pytest.approx(charge[2] / charge[1], rel=1e-3)
    assert figures["q_n4_fc"] == pytest.approx(1e15 * (charge[2] - charge[0]), rel=1e-3)
    assert figures["pattern_errors"] == 0


def test_wz_energy_without_supply_gives_no_figures(tmp_path):
    sources = {"xcol.xcell9.a": pwl(0, [(8.6 * NS, VDD), (13.6 * NS, 0)])}
    figures = run(tmp_path, "wz_energy.sp", sources)
    assert "ratio" not in figures and "e_1to0_fj" not in figures
