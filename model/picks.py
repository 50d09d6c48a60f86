"""Writes trim/codes.spice from the test-mode sequencer's pick on the committed model fit of each corner."""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.run import RunError, sequencer_pick  # noqa: E402
from swdr.trim import CORNERS, codes_spice  # noqa: E402


def main():
    picks = {}
    with tempfile.TemporaryDirectory() as workdir:
        for corner in CORNERS:
            try:
                picked = sequencer_pick(ROOT / "model" / "params" / f"{corner}.txt", Path(workdir) / corner)
            except RunError as error:
                print(f"{corner}: {error}", file=sys.stderr)
                return 1
            picks[corner] = (picked["code"], bool(picked["flag"]))
    source = "the test-mode sequencer on the model fit of each corner (model/params)"
    (ROOT / "trim" / "codes.spice").write_text(codes_spice(picks, "model/picks.py", source))
    for corner in CORNERS:
        print(f"{corner}: code {picks[corner][0]}{', flagged' if picks[corner][1] else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
