"""Row decoder check: which far-end row lines pulse in each clock cycle, and the WS/WWL interlock margins."""

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from .waves import WaveError, crossings, load, value_at

ROWS, ADDRESS_BITS = 16, 4
INTERLOCK_LEVEL = 0.3  # volts, at the far ends

# Line kinds: the waveform stem, whether the line is asserted low, and the pulse that selects it.
KINDS = {"ws": ("ws", True, "wp"), "wwl": ("wwl", False, "wp"), "rwl": ("rwl", False, "rp")}
ADDRESSES = {"wp": "waddr", "rp": "raddr"}


@dataclass
class Result:
    wrong_pulses: int = 0
    any_wrong: int = 0
    leads: list = field(default_factory=list)  # (seconds, cycle, row)
    trails: list = field(default_factory=list)  # (seconds, cycle, row)
    delays: dict = field(default_factory=dict)  # name: [(seconds, cycle)]
    misses: list = field(default_factory=list)  # (cycle, kind, row, expected)

    @staticmethod
    def least(pairs, name):
        if not pairs:
            raise WaveError(f"no written row gave a {name}, so there is no figure")
        return min(pairs)[0]

    def slowest(self, name):
        if not self.delays.get(name):
            raise WaveError(f"no cycle gave a {name} delay, so there is no figure")
        return max(self.delays[name])[0]


def windows(waves, vdd):
    """Cycles as (start, end) times: before the first clk rise, between rises, and after the last."""
    rises = crossings(waves.time, waves["clk"], vdd / 2, "rise")
    if len(rises) < 2:
        raise WaveError("fewer than two clock rises at the pin")
    edges = [float(waves.time[0]), *rises, float(waves.time[-1])]
    return list(zip(edges[:-1], edges[1:]))


def _inside(time, start, end):
    return (time >= start) & (time < end)


def _asserted(waves, name, low, start, end, vdd):
    values = waves[name][_inside(waves.time, start, end)]
    if values.size == 0:
        raise WaveError(f"no time point between {start:.4g} and {end:.4g} s")
    return bool(np.any(values < vdd / 2) if low else np.any(values > vdd / 2))


def addressed(waves, pulse, start, end, vdd):
    """The row that the port selects in a cycle: its address pins at the clk rise, if its pulse fired."""
    if not _asserted(waves, pulse, False, start, end, vdd):
        return None
    stem = ADDRESSES[pulse]
    return sum((value_at(waves.time, waves[f"{stem}{bit}"], start) > vdd / 2) << bit for bit in range(ADDRESS_BITS))


def _first(time, values, level, edge, start, end, after=None):
    found = [when for when in crossings(time, values, level, edge) if start <= when < end and (after is None or when > after)]
    return found[0] if found else None


def interlocks(waves, row, start, end):
    """(lead, trail) of one written row, each None where WWL never crossed INTERLOCK_LEVEL.

    lead is far-end WS below the level to far-end WWL above it. Where WWL rose but WS never fell that far
    in the cycle, WS is taken to fall at the cycle's end, so the lead comes out negative.
    trail is far-end WWL back below the level to far-end WS back above it.
    """
    time, ws, wwl = waves.time, waves[f"ws{row}"], waves[f"wwl{row}"]
    wwl_up = _first(time, wwl, INTERLOCK_LEVEL, "rise", start, end)
    if wwl_up is None:
        return None, None
    ws_down = _first(time, ws, INTERLOCK_LEVEL, "fall", start, end)
    lead = wwl_up - (end if ws_down is None else ws_down)
    wwl_down = _first(time, wwl, INTERLOCK_LEVEL, "fall", start, end, after=wwl_up)
    ws_up = None if ws_down is None else _first(time, ws, INTERLOCK_LEVEL, "rise", start, end, after=ws_down)
    trail = None if wwl_down is None or ws_up is None else ws_up - wwl_down
    return lead, trail


# Figure: pulse at the decoder input, its edge, the far-end line that follows, and that line's edge.
DELAYS = {
    "rwl_on": ("rp", "rise", "rwl", "rise"),
    "rwl_off": ("rp", "fall", "rwl", "fall"),
    "ws_on": ("wp", "rise", "ws", "fall"),
    "wwl_on": ("wp", "rise", "wwl", "rise"),
    "wwl_off": ("wp", "fall", "wwl", "fall"),
    "ws_off": ("wp", "fall", "ws", "rise"),
}


def delays(waves, selected, start, end, vdd):
    """Each DELAYS figure of one cycle, at half supply, where its pulse and line both moved inside the cycle."""
    found = {}
    for name, (pulse, edge, stem, line_edge) in DELAYS.items():
        if selected[pulse] is None:
            continue
        cause = _first(waves.time, waves[pulse], vdd / 2, edge, start, end)
        effect = None if cause is None else _first(waves.time, waves[f"{stem}{selected[pulse]}"], vdd / 2, line_edge, start, end, after=cause)
        if effect is not None:
            found[name] = effect - cause
    return found


def clock_to_output(waves, start, end, vdd):
    """The slowest address register output that changed in a cycle, from the clk rise at the pin."""
    rise = _first(waves.time, waves["clk"], vdd / 2, "rise", start - 1e-12, end)
    slowest = None
    for stem in ("wa", "ra"):
        for bit in range(ADDRESS_BITS):
            changed = _first(waves.time, waves[f"{stem}{bit}"], vdd / 2, "either", rise, end)
            if changed is not None and (slowest is None or changed - rise > slowest):
                slowest = changed - rise
    return slowest


def check(waves, vdd):
    result = Result()
    for cycle, (start, end) in enumerate(windows(waves, vdd)):
        selected = {pulse: addressed(waves, pulse, start, end, vdd) for pulse in ADDRESSES}
        for kind, (stem, low, pulse) in KINDS.items():
            for row in range(ROWS):
                expected = selected[pulse] == row
                if _asserted(waves, f"{stem}{row}", low, start, end, vdd) != expected:
                    result.wrong_pulses += 1
                    result.misses.append((cycle, kind, row, expected))
        if _asserted(waves, "wwl_any", False, start, end, vdd) != (selected["wp"] is not None):
            result.any_wrong += 1
        for name, seconds in delays(waves, selected, start, end, vdd).items():
            result.delays.setdefault(name, []).append((seconds, cycle))
        if cycle:
            output = clock_to_output(waves, start, end, vdd)
            if output is not None:
                result.delays.setdefault("clk_q", []).append((output, cycle))
        if selected["wp"] is not None:
            lead, trail = interlocks(waves, selected["wp"], start, end)
            if lead is not None:
                result.leads.append((lead, cycle, selected["wp"]))
            if trail is not None:
                result.trails.append((trail, cycle, selected["wp"]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", help="wrdata file (default: decoder.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "decoder.txt")
    try:
        waves = load(path)
        vdd = float(np.median(waves["vdd"]))
        result = check(waves, vdd)
        for cycle, kind, row, expected in result.misses:
            print(f"miss: cycle {cycle} {kind}{row} {'did not pulse' if expected else 'pulsed unaddressed'}")
        print(f"wrong_pulses = {result.wrong_pulses}")
        print(f"any_wrong = {result.any_wrong}")
        print(f"ws_lead_ps = {Result.least(result.leads, 'ws_lead') * 1e12:.1f}")
        print(f"ws_trail_ps = {Result.least(result.trails, 'ws_trail') * 1e12:.1f}")
        for name in ("clk_q", *DELAYS):
            print(f"{name}_ps = {result.slowest(name) * 1e12:.1f}")
    except WaveError as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
