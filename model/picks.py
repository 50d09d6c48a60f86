"""Writes trim/codes.spice from the test-mode sequencer's pick on the committed model fit of each corner."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swdr.trim import CORNERS, codes_spice  # noqa: E402


def pick(params, workdir):
    result = subprocess.run([sys.executable, str(ROOT / "tb/run_sequencer.py"), "--pick", str(params)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=workdir))
    found = dict(re.findall(r"^(code|flag|failures) = (\d+)$", result.stdout, re.MULTILINE))
    if result.returncode or set(found) != {"code", "flag", "failures"}:
        raise SystemExit(f"the sequencer gave no pick for {params}:\n{result.stdout}{result.stderr}")
    return int(found["code"]), bool(int(found["flag"]))


def main():
    picks = {}
    with tempfile.TemporaryDirectory() as workdir:
        for corner in CORNERS:
            picks[corner] = pick(ROOT / "model" / "params" / f"{corner}.txt", workdir)
    source = "the test-mode sequencer on the model fit of each corner (model/params)"
    (ROOT / "trim" / "codes.spice").write_text(codes_spice(picks, "model/picks.py", source))
    for corner in CORNERS:
        print(f"{corner}: code {picks[corner][0]}{', flagged' if picks[corner][1] else ''}")


if __name__ == "__main__":
    main()
