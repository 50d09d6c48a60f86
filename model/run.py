"""Model bench at one corner: block runs, fit, the sequencer on the fitted model, and a whole-macro read to compare.

Runs as a signoff command. It exits non-zero only when a simulation or a tool could not be run; every deviation of
the design is printed as a figure."""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.fit import FitError, acwp, committed_code, figures, fit, params_text  # noqa: E402
from swdr.readback import known_reads  # noqa: E402
from swdr.waves import WaveError, load  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
READ_WORDS = (None, 0x0000, 0xFFFF)  # cycle 1 writes; words 3 and 12 of benches/model_read.sp
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
OFFSET_SEEDS = tuple(range(1, 9))  # the first eight of the sa_offset row's seeds, about 2.5 s of CPU each


class RunError(RuntimeError):
    """A simulation or a tool could not be run."""


def subckts(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def node_names(text):
    return {word for line in text.splitlines() if line[:1].isalpha() for word in line.split()[1:] if "=" not in word}


def inline(path, provided, seen=()):
    """The deck's text with its includes in place, less any file whose subcircuits the netlist already holds."""
    path = path.resolve()
    if path in seen:
        raise RunError(f"{path} includes itself")
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        child = (path.parent / match.group(1)).resolve()
        text = child.read_text() if child.is_file() else ""
        names = subckts(text)
        if names and names <= provided:
            lines.append(f"* {match.group(1)}: from the netlist of this run")
            continue
        lines.append(inline(child, provided, seen + (path,)))
    return "\n".join(lines)


def probe_names(text, nodes):
    """Maps a probe of a node inside a drawn block to its extracted name, as signoff writes it for a deck: the
    extraction is flat, so xcol.xcol1.xcell3.a in the three-column piece becomes xcol.xcol1_xcell3_a, and xcell3.a
    in the column xcell3_a. The longest name that the netlist holds wins, since the outermost drawn block is flat."""
    def rename(match):
        parts = match.group(1).split(".")
        for first in range(1, len(parts) - 1):
            joined = "_".join(parts[first:])
            if joined in nodes:
                parts[first:] = [joined]
                break
        return f"v({'.'.join(parts)})"
    return re.sub(r"v\(([\w.]+)\)", rename, text)


def deck(name, header, netlist):
    netlist_text = Path(netlist).read_text()
    source = BENCHES / f"{name}.sp"
    body = inline(source, subckts(netlist_text)).split("\n", 1)
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", probe_names(body[1], node_names(netlist_text))])
    return text + "\n"


def simulate(name, workdir, header, netlist, run=None):
    run = run or name
    path = workdir / f"{run}.sp"
    path.write_text(deck(name, header, netlist))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{run}.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"\berror\b|non-existent node|simulation interrupted", line, re.IGNORECASE)]
    if result.returncode or problems:
        raise RunError(f"{run}: ngspice exit {result.returncode}; " + "; ".join(problems[:3]))
    return log


# SENSE AMPLIFIER OFFSET
def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switch on and one seed, as signoff writes it for a sample."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise RunError(f"the corner's header has {switched} mismatch switches and {seeded} seed options, not one of each")
    return text


def offset_sigma(logs):
    """Sample sigma of the offset_mv that the sa_offset runs printed (mV)."""
    offsets = []
    for number, log in enumerate(logs, 1):
        found = figures(log, f"sa_offset run {number}")
        if "offset_mv" not in found:
            raise FitError(f"sa_offset run {number}: no value for offset_mv")
        offsets.append(found["offset_mv"])
    if len(offsets) < 2:
        raise FitError("sa_offset: a sigma needs two runs or more")
    return statistics.stdev(offsets)


def offset_runs(workdir, header, netlist):
    text = Path(header).read_text()
    logs = []
    for seed in OFFSET_SEEDS:
        sample_header = workdir / f"header_seed{seed}.spice"
        sample_header.write_text(mismatch_header(text, seed))
        logs.append(simulate("sa_offset", workdir, sample_header, netlist, f"sa_offset_seed{seed}"))
    return logs


def sequencer_pick(params_path, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(workdir))
    result = subprocess.run([sys.executable, str(ROOT / "tb/run_sequencer.py"), "--pick", str(params_path)],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    (workdir / "pick.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RunError(f"the sequencer run failed (exit {result.returncode}), see {workdir / 'pick.log'}")
    found = dict(re.findall(r"^(code|flag|failures) = (\d+)$", result.stdout, re.MULTILINE))
    if set(found) != {"code", "flag", "failures"}:
        raise RunError("the sequencer run printed no code, flag or failures")
    return {key: int(value) for key, value in found.items()}


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        corner_index = int(os.environ["SIGNOFF_CORNER_INDEX"])
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 1
    (workdir / ".spiceinit").write_text(SPICEINIT)

    try:
        codes = simulate("model_codes", workdir, header, netlist)
        energy = simulate("model_energy", workdir, header, netlist)
        read = figures(simulate("model_read", workdir, header, netlist), "read run")
        if "idle_current_ua" not in read:
            raise FitError("read run: no idle current")
        sigma = offset_sigma(offset_runs(workdir, header, netlist))

        # FIT
        model = fit(codes, energy, vdd)
        params_path = workdir / "params.txt"
        params_path.write_text(params_text(model.params, corner, f"Generated by model/run.py (make model-params) from block runs at {corner}"))

        # SEQUENCER ON THE MODEL
        picked = sequencer_pick(params_path, workdir / "sequencer")
        committed = committed_code((ROOT / "trim/codes.spice").read_text(), corner_index)

        # TRANSISTORS
        waves = load(workdir / "model_read.txt")
        transistor, wrong = known_reads(waves, vdd, READ_WORDS)
    except (RunError, FitError, WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    access = model.access(committed)
    print(f"fit_residual_steps = {model.residual_steps:.4f}")
    print(f"fit_t_residual_steps = {model.t_residual_steps:.4f}")
    print(f"fit_dv_residual_steps = {model.dv_residual_steps:.4f}")
    print(f"dv_rises = {int(model.dv_rises)}")
    for code in range(8):
        print(f"dv_model_mv_{code} = {model.dv(code):.2f}")
    print(f"code_picked = {picked['code']}")
    print(f"code_flag = {picked['flag']}")
    print(f"sa_offset_sigma_mv = {sigma:.3f}")
    print(f"sa_offset_samples = {len(OFFSET_SEEDS)}")
    print(f"code_committed = {committed}")
    print(f"code_delta = {picked['code'] - committed}")
    print(f"access_model_ns = {access:.4f}")
    print(f"access_transistor_ns = {transistor * 1e9:.4f}")
    print(f"access_error_pct = {abs(access - transistor * 1e9) / (transistor * 1e9) * 100:.2f}")
    print(f"read_errors = {wrong}")
    print(f"energy_pattern_errors = {int(model.energy_errors)}")
    print(f"idle_current_ua = {read['idle_current_ua']:.4f}")
    for pattern in ("e00_fj", "e01_fj", "e10_fj", "e11_fj"):
        print(f"{pattern} = {model.params[pattern]:.3f}")
    print(f"acwp_fj = {acwp(model.params):.3f}")
    print(f"acwp_full_swing_fj = {model.params['e01_fj']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
