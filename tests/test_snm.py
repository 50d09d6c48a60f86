import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "snm.sp"
VDD = 1.8

# STAND-IN CELL
# Two tanh inverters with trip points trip_a (Inv-A, input b) and trip_b (Inv-B, input a), Inv-B's low
# level raised to low_b as a read disturb would. For steep inverters the lobes are
# min(trip_a - low_b, vdd - trip_b) and min(vdd - trip_a, trip_b).
CELL = """
.subckt swdr_cell rbl rblb wz rwl wwl ws vdd vss
bdrive_a drive_a 0 V = {vdd}/2*(1 - tanh(400*(v(b) - %(trip_a)g)))
rdrive_a drive_a %(node_a)s 1k
bdrive_b drive_b 0 V = %(low_b)g + ({vdd} - %(low_b)g)/2*(1 - tanh(400*(v(%(node_a)s) - %(trip_b)g)))
rdrive_b drive_b b 1k
.ends swdr_cell
.subckt rbl_precharge rbl rblb pch_b vdd
rpre rbl vdd 1k
rpreb rblb vdd 1k
.ends rbl_precharge
"""


def run_snm(tmp_path, trip_a, trip_b, low_b=0.0, node_a="a"):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the SNM measurement"
    body = BENCH.read_text().split("\n", 1)[1]
    deck = "* snm known answer\n.param vdd=%g\n" % VDD + CELL % dict(trip_a=trip_a, trip_b=trip_b, low_b=low_b, node_a=node_a) + body
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^snm_mv = (\S+)\s*$", result.stdout, re.M)
    return float(found[0]) if found else None


@pytest.mark.parametrize("trip_a, trip_b", [(0.6, 0.9), (0.9, 0.6)])
def test_smaller_lobe_in_either_order(tmp_path, trip_a, trip_b):
    assert run_snm(tmp_path, trip_a, trip_b) == pytest.approx(600, abs=40)


def test_symmetric_cell(tmp_path):
    assert run_snm(tmp_path, 0.9, 0.9) == pytest.approx(900, abs=40)


def test_read_disturb_narrows_a_lobe(tmp_path):
    assert run_snm(tmp_path, 0.9, 0.9, low_b=0.3) == pytest.approx(600, abs=40)


def test_closed_lobe_gives_no_margin(tmp_path):
    # The lobe with A high is 50 mV wide. The sweep's ends, where a forced node leaves the rails, hold
    # a gap of about 250 mV that must not stand in for it.
    assert run_snm(tmp_path, 0.3, 0.9, low_b=0.25) == pytest.approx(50, abs=25)


def test_missing_storage_node_gives_no_figure(tmp_path):
    assert run_snm(tmp_path, 0.6, 0.9, node_a="bit") is None
