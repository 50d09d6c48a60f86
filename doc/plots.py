"""Datasheet plots: trim curves from the committed model fits, read and write waveforms from the model bench at tt.

Run `signoff sim signoff/swdr16x16.toml model --corner tt` first; the waveforms are read from its run folder, or from
the folder given as the argument."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.fit import access, dv  # noqa: E402
from swdr.trim import RULE_MV  # noqa: E402
from swdr.waves import load  # noqa: E402

RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/swdr16x16.sim.model/spec/model/tt"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def params(corner):
    values = {}
    for line in (ROOT / "model/params" / f"{corner}.txt").read_text().splitlines():
        key, _, value = line.partition(" ")
        if not line.startswith("#") and key != "corner":
            values[key] = float(value)
    return values


def trim_plot():
    code = np.arange(8)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        p = params(corner)
        left.plot(code, dv(p, code), marker="o", markersize=3, label=corner)
        right.plot(code, access(p, code), marker="o", markersize=3, label=corner)
    left.axhline(RULE_MV, color="grey", linestyle="--", linewidth=0.8)
    left.text(7, RULE_MV + 15, f"pass rule {RULE_MV:.0f} mV", ha="right", fontsize=7, color="grey")
    right.axhline(3.5, color="grey", linestyle="--", linewidth=0.8)
    right.text(0, 3.55, "limit 3.5 ns", fontsize=7, color="grey")
    left.set(xlabel="trim code", ylabel="bitline differential at sae (mV)")
    right.set(xlabel="trim code", ylabel="read access (ns)")
    left.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(linewidth=0.3)
    figure.suptitle("Model fits at the five corners (model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/trim.png", dpi=110)


def waves_plot(path, signals, window, title, png):
    waves = load(path)
    figure, axis = plt.subplots(figsize=(8, 3.2))
    inside = (waves.time >= window[0]) & (waves.time <= window[1])
    for name, label in signals:
        axis.plot(waves.time[inside] * 1e9, waves[name][inside], label=label, linewidth=1)
    axis.set(xlabel="time (ns)", ylabel="V", title=title)
    axis.title.set_fontsize(9)
    axis.legend(fontsize=7, ncol=4)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / png, dpi=110)


def main():
    trim_plot()
    waves_plot(RUN / "model_read_code1.txt",
               [("v(clk)", "clk"), ("v(rwl1)", "RWL"), ("v(xcol.xcol1_rbl)", "RBL"), ("v(xcol.xcol1_rblb)", "RBLB"),
                ("v(sae)", "sae"), ("v(rdata)", "rdata")],
               (0.5e-9, 4.5e-9), "Read of a 1 at code 1, tt, column slice with the drawn three-column piece", "doc/read.png")
    waves_plot(RUN / "model_write.txt",
               [("v(clk)", "clk"), ("v(ws9)", "WS"), ("v(wwl9)", "WWL"), ("v(wz)", "WZ"),
                ("v(xcol.xcell9_a)", "A"), ("v(xcol.xcell9_b)", "B")],
               (16.5e-9, 22e-9), "1-to-0 write, tt, drawn column: WZ stays high", "doc/write.png")


if __name__ == "__main__":
    main()
