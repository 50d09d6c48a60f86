#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.fit import KEYS, access, dv  # noqa: E402
SEQUENCER = ROOT / "rtl" / "trim_sequencer.sv"
MODEL = ROOT / "model" / "swdr16x16.sv"
BENCH = ROOT / "tb" / "sequencer_tb.sv"
RESET_BENCH = ROOT / "tb" / "sequencer_reset_tb.sv"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CORNER_TABLES = tuple(ROOT / "model" / "params" / (corner + ".txt") for corner in CORNERS)
CASE_TABLES = tuple(ROOT / "tests" / "cases" / (name + ".txt") for name in (
    "model_code0_passes",
    "model_code0_at_rule",
    "model_code2_peak",
    "model_code3_first",
    "model_code6_first",
    "model_only6",
    "model_only7",
    "model_all_fail",
))

CODES = range(8)


class SimulationError(Exception):
    pass


# PARAMETER TABLES

def parse_params(text, source="parameter table"):
    """Parameters of one model table; the corner word is kept as text."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if len(words) != 2:
            raise ValueError("%s line %d: expected \"key value\": %s" % (source, number, line))
        if key in params:
            raise ValueError("%s line %d: %s given twice" % (source, number, key))
        if key == "corner":
            params[key] = words[1]
            continue
        if key not in KEYS:
            raise ValueError("%s line %d: unknown key %s" % (source, number, key))
        try:
            value = float(words[1])
        except ValueError:
            raise ValueError("%s line %d: %s is not a number: %s" % (source, number, key, words[1])) from None
        if not math.isfinite(value):
            raise ValueError("%s line %d: %s is not finite" % (source, number, key))
        params[key] = value
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError("%s has no value for %s" % (source, ", ".join(missing)))
    return params


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("parameter table %s does not exist" % path)
    return parse_params(path.read_text(), str(path))


def expected_pick(params):
    """First code whose dv meets the rule, plus one guard step, held at 7 where that passes 7 or none passes;
    flagged whenever the code is 7."""
    code = CODES[-1]
    for first in CODES:
        if dv(params, first) >= params["rule_mv"]:
            code = min(first + 1, CODES[-1])
            break
    return code, code == CODES[-1]


# RESULTS

def _figure(output, name):
    found = re.findall(r"^%s = (-?\d+)\s*$" % re.escape(name), output, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError("%s: %s" % (name, "no result line" if not found else "printed more than once"))
    return int(found[0])


def parse_result(output, name):
    """Figures of one run of the sequencer bench: failures, code, flag and the bench's own expected pick."""
    result = {"failures": _figure(output, "failures")}
    for figure in ("code", "flag", "expected_code", "expected_flag"):
        result[figure] = _figure(output, "%s_%s" % (figure, name))
    return result


def parse_reset(output):
    return _figure(output, "unknown_outputs")


def table_name(path):
    return re.sub(r"\W", "_", Path(path).stem)


# SIMULATION

def _run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("%s is not installed" % command[0]) from None
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise SimulationError("%s exited with %d (log %s):\n%s" % (command[0], result.returncode, log, tail))
    return result.stdout


def compile_bench(workdir, sources, output):
    for source in sources:
        if not source.is_file():
            raise SimulationError("source %s does not exist" % source)
    target = Path(workdir) / output
    _run(["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in sources],
         Path(workdir) / (output + ".compile.log"), ROOT)
    return target


def run_table(compiled, table, workdir, trace=None):
    """Run the sequencer bench on one table; (failures, code, flag). With trace, the bench also writes the pins
    that the macro captures at each rise to that file."""
    name = table_name(table)
    params = read_params(table)
    extra = ["+trace=%s" % Path(trace).resolve()] if trace else []
    output = _run(["vvp", "-n", str(compiled), "+params=%s" % Path(table).resolve(), "+name=%s" % name] + extra,
                  Path(workdir) / ("sequencer_%s.log" % name), workdir)
    result = parse_result(output, name)

    # The bench reads the table in Icarus and this driver reads it in Python. Where their expected picks
    # differ, one of the readers is wrong, and that is counted as one more failed check.
    expected = expected_pick(params)
    if (result["expected_code"], bool(result["expected_flag"])) != expected:
        print("%s: the bench expects code %d flag %d, the driver %d flag %d"
              % (name, result["expected_code"], result["expected_flag"], expected[0], expected[1]))
        result["failures"] += 1
    return result["failures"], result["code"], result["flag"]


def run_reset(workdir):
    compiled = compile_bench(workdir, [RESET_BENCH, SEQUENCER], "sequencer_reset.vvp")
    output = _run(["vvp", "-n", str(compiled)], Path(workdir) / "sequencer_reset.log", workdir)
    return parse_reset(output)


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix="sequencer_"))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Runs the trim sequencer's benches on the model and prints their figures.")
    parser.add_argument("tables", nargs="*", type=Path,
                        help="model parameter tables (default: the five corners and the cases in tests/cases)")
    parser.add_argument("--pick", type=Path, metavar="TABLE",
                        help="run the sequencer on one table and print its code and flag")
    parser.add_argument("--trace", type=Path, metavar="FILE",
                        help="with --pick, also write the macro's pins at each clk rise to FILE")
    args = parser.parse_args(argv)
    if args.pick and args.tables:
        parser.error("--pick takes one table and no others")
    if args.trace and not args.pick:
        parser.error("--trace needs --pick")

    try:
        workdir = work_folder()
        if args.pick:
            tables = [args.pick]
        else:
            tables = list(args.tables) or list(CORNER_TABLES + CASE_TABLES)
        names = [table_name(table) for table in tables]
        if len(set(names)) != len(names):
            raise SimulationError("two tables share a name: %s" % " ".join(names))
        for table in tables:
            read_params(table)

        compiled = compile_bench(workdir, [BENCH, SEQUENCER, MODEL], "sequencer.vvp")
        failures = 0
        picks = []
        for table in tables:
            table_failures, code, flag = run_table(compiled, table, workdir, args.trace)
            failures += table_failures
            picks.append((table_name(table), code, flag))

        if args.pick:
            print("code = %d" % picks[0][1])
            print("flag = %d" % picks[0][2])
            print("failures = %d" % failures)
            return 0

        unknown_outputs = run_reset(workdir)
        for name, code, flag in picks:
            print("code_%s = %d" % (name, code))
            print("flag_%s = %d" % (name, flag))
        print("failures = %d" % failures)
        print("unknown_outputs = %d" % unknown_outputs)
        return 0
    except (SimulationError, ValueError, OSError) as error:
        print("run_sequencer: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
