#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swdr import trim  # noqa: E402

CONFIG = ROOT / "signoff" / "swdr16x16.toml"
OUT = ROOT / "build" / "crossings"

# CROSSINGS
# The process's own trim code is kept through corner_index, as a die of that process would latch it.
CORNERS = {
    "ss_cold": dict(process="ss", vdd=1.62, temp=0, res="high", cap="high", index=1),
    "ff_hot_low": dict(process="ff", vdd=1.62, temp=85, res="low", cap="low", index=2),
    "sf_cold": dict(process="sf", vdd=1.62, temp=0, index=3),
    "fs_hot": dict(process="fs", vdd=1.62, temp=85, index=4),
    "ff_rc_high": dict(process="ff", vdd=1.98, temp=85, res="high", cap="high", index=2),
    "ss_rc_low": dict(process="ss", vdd=1.62, temp=0, res="low", cap="low", index=1),
    "ff_cold_rc_low": dict(process="ff", vdd=1.98, temp=0, res="low", cap="low", index=2),
}

# (bench, mismatch samples)
BENCHES = [("slice", 30), ("write", 0), ("write_mc", 30), ("snm", 40), ("sa_offset", 30), ("decoder", 0)]

# The whole macro only where a row of its own is closest: the fast cold corner opens the read window soonest after
# the WZ fall (row wz_window).
MACRO_BENCHES = {"ff_cold_rc_low": [("pattern", 0)]}


def benches(corner):
    return BENCHES + MACRO_BENCHES.get(corner, [])


def configuration():
    blocks = []
    for name, corner in CORNERS.items():
        lines = ["[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"', f'vdd = {corner["vdd"]}',
                 f'temp = {corner["temp"]}']
        if "res" in corner:
            lines += [f'res = "{corner["res"]}"', f'cap = "{corner["cap"]}"']
        lines.append(f'params = {{ corner_index = {corner["index"]} }}')
        blocks.append("\n".join(lines))
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossings.toml"
    path.write_text(CONFIG.read_text() + "\n# CROSSINGS\n\n" + "\n\n".join(blocks) + "\n")
    return path


# WIRING CORNERS
# The kit's RC corners do not touch extracted wiring, so the metal corners are estimated on copies of the
# extraction with every wiring capacitance scaled. The replica's own wire estimates stay as they are.
WIRING = {"wiring_low": 0.85, "wiring_high": 1.15}
WIRING_CELLS = ["column", "column3"]
WIRING_RUNS = [("slice", 30, "ss"), ("slice", 30, "ff"), ("write", 0, "ss"), ("write", 0, "ff")]
CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+)(\s*)$")


def scale_capacitors(text, factor):
    """The extracted netlist with every capacitor's value multiplied by factor."""
    lines = []
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            match = CAPACITOR.match(line)
            if not match:
                raise ValueError(f"unreadable capacitor line {line!r}")
            line = f"{match.group(1)}{float(match.group(2)) * factor:.6g}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def wiring_configuration(name, factor):
    result = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), *WIRING_CELLS], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff extract failed: {result.stderr.strip()}")
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    text = CONFIG.read_text()
    for cell in WIRING_CELLS:
        scaled = folder / f"{cell}.spice"
        scaled.write_text(scale_capacitors((ROOT / "build" / "extracted" / f"{cell}.spice").read_text(), factor))
        key = f'name = "{cell}"\nlayout = "build/layout/{cell}.gds"\n'
        if key not in text:
            raise ValueError(f"{CONFIG.name} has no drawn cell {cell}")
        text = text.replace(key, key + f'extracted = "{scaled.relative_to(ROOT)}"\n')
    path = folder / "config.toml"
    path.write_text(text)
    return path


class Kept:
    """A run made earlier in this build folder, taken as it stands"""
    returncode = 0
    stdout = stderr = ""


def simulate(config, bench, corner, samples, cores, extra=(), prefix="", keep=False):
    out = OUT / f"{prefix + '_' if prefix else ''}{bench}_{corner}{'_sweep' if extra else ''}"
    if keep and not extra and (out / "spec" / "table.md").exists():
        return Kept(), out
    command = ["signoff", "sim", os.path.relpath(config, ROOT), bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", os.path.relpath(out, ROOT), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, out


def table_rows(out):
    table = out / "spec" / "table.md"
    if not table.exists():
        return None
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise ValueError(f"{table}: unexpected row {line!r}")
        rows.append(cells)
    return rows


def run_failed(returncode, rows):
    """Whether a bench run gave no usable table. signoff sim also exits non-zero when a row is missed; such a run
    is a finding, kept with its table, not a failed run."""
    if rows is None:
        return True
    return returncode != 0 and not any(status.startswith("missed") for *_, status in rows)


def record(lines, label, result, out):
    """Appends a run's rows to the table under label; returns the failed runs (0 or 1) and the missed rows."""
    rows = table_rows(out)
    if run_failed(result.returncode, rows):
        reason = (result.stderr.strip().splitlines() or ["no table"])[-1]
        lines.append(f"| {label} | (run failed) | | | | {reason} |")
        return 1, 0
    missed = 0
    for row, limit, worst, unit, where, _, _, status in rows:
        lines.append(f"| {label} | {row} | {limit} {unit} | {worst} | {where} | {status} |")
        missed += status.startswith("missed")
    return 0, missed


def main():
    parser = argparse.ArgumentParser(description="Block benches at the crossings of process, supply, temperature and passives")
    parser.add_argument("-j", type=int, default=4, help="cores for signoff sim")
    parser.add_argument("--keep", action="store_true",
                        help="read the table of a bench run that this build folder already holds instead of running it again")
    arguments = parser.parse_args()
    config = configuration()

    lines = ["Generated by crossings/run.py (make crossings); edit the script, not this file.", "",
             "Each bench was run by `signoff sim` at each crossing, on signoff/swdr16x16.toml with the crossings added "
             "as corners. Benches that hold the column, the array or the three-column piece simulate their "
             "extraction, with nominal wiring at every crossing, and the rest of the macro as schematics.", "",
             "| Crossing | Bench | Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|---|---|"]
    failures = missed = 0
    for corner in CORNERS:
        for bench, samples in benches(corner):
            result, out = simulate(config, bench, corner, samples, arguments.j, keep=arguments.keep)
            failed, found = record(lines, f"{corner} | {bench}", result, out)
            failures += failed
            missed += found
            print(f"{bench} {corner}: done", flush=True)

    # WIRING
    lines += ["", "Metal corners, estimated on copies of the extracted column and three-column piece with every wiring "
              "capacitance scaled, at the locked corners.", "",
              "| Wiring | Corner | Bench | Row | Limit | Worst | Where | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, factor in WIRING.items():
        wiring_config = wiring_configuration(name, factor)
        for bench, samples, corner in WIRING_RUNS:
            result, out = simulate(wiring_config, bench, corner, samples, arguments.j, prefix=name, keep=arguments.keep)
            failed, found = record(lines, f"{factor} | {corner} | {bench}", result, out)
            failures += failed
            missed += found
            print(f"{bench} {corner} {name}: done", flush=True)

    # TRIM SWEEP
    lines += ["", "Nominal slice differential at sense enable (mV) against the trim code, from `signoff sim ... slice "
              "--samples 0 --at trim_code=0,...,7`.", "",
              "| Crossing | " + " | ".join(f"code {code}" for code in trim.CODES) + " | Nearest the pass rule |",
              "|---|" + "---|" * (len(trim.CODES) + 1)]
    for corner in CORNERS:
        result, _ = simulate(config, "slice", corner, 0, arguments.j, ("--at", "trim_code=" + ",".join(map(str, trim.CODES))))
        try:
            dv = trim.by_code(trim.parse_runs(result.stdout), corner)
        except ValueError as error:
            failures += 1
            lines.append(f"| {corner} | sweep failed: {error} |" + " |" * len(trim.CODES))
            continue
        code, distance = trim.rule_distance(dv)
        lines.append(f"| {corner} | " + " | ".join(f"{value:.0f}" for value in dv) + f" | code {code}, {distance:+.0f} mV |")
        print(f"sweep {corner}: done", flush=True)

    (ROOT / "doc" / "crossings.md").write_text("\n".join(["<!-- " + lines[0] + " -->", "", "# Crossings", ""] + lines[2:]) + "\n")
    print(f"{failures} runs failed, {missed} rows missed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
