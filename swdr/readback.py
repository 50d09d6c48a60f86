import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from .waves import WaveError, crossings, load, value_at

WORDS, BITS, ADDRESS_BITS = 16, 16, 4
INPUTS = ["we", "re"] + [f"{bus}{bit}" for bus in ("waddr", "raddr") for bit in range(ADDRESS_BITS)] + [
    f"wdata{bit}" for bit in range(BITS)]


@dataclass
class Result:
    errors: int = 0
    bits_checked: int = 0
    reads: int = 0
    access: list = field(default_factory=list)  # (seconds from clk, bit, cycle)
    misses: list = field(default_factory=list)  # (cycle, bit, expected)

    @property
    def t_access(self):
        if not self.access:
            raise WaveError("no rdata bit toggled on a correct read, so there is no access time")
        return max(self.access)[0]


def _level(waves, name, when, vdd):
    return value_at(waves.time, waves[name], when) > vdd / 2


def _bus(waves, stem, width, when, vdd):
    return sum(_level(waves, f"{stem}{bit}", when, vdd) << bit for bit in range(width))


def _settle(waves, bit, expected, start, end, vdd):
    """How rdata{bit} reads between the clk rises start and end: (right, access).

    right is whether the bit holds its expected level at end. access is the time from start to the bit's last
    crossing of mid-supply towards that level, so that a glitch counts until the bit settles; it is None where the
    bit is wrong at end or already held the level at start."""
    if _level(waves, f"rdata{bit}", end, vdd) != expected:
        return False, None
    if _level(waves, f"rdata{bit}", start, vdd) == expected:
        return True, None
    edge = "rise" if expected else "fall"
    times = [t for t in crossings(waves.time, waves[f"rdata{bit}"], vdd / 2, edge) if start < t <= end]
    if not times:
        raise WaveError(f"rdata{bit} changed between {start:.4g} s and {end:.4g} s without crossing mid-supply")
    return True, times[-1] - start


def check(waves, vdd, same_word="refuse"):
    """Registers the pins at each clk rise and holds rdata, at the next rise, to what the memory must return.

    A read and a write of one word in one cycle lie outside the specification and are refused, unless same_word is
    "old" or "new": then such a read is held to the word before or after the write, to show what the macro does."""
    if same_word not in ("refuse", "old", "new"):
        raise ValueError(f"same_word is refuse, old or new, not {same_word!r}")
    rises = crossings(waves.time, waves["clk"], vdd / 2, "rise")
    if len(rises) < 2:
        raise WaveError("fewer than two clock rises at the pin")
    memory = [None] * WORDS
    result, held = Result(), None
    for cycle, (start, end) in enumerate(zip(rises, rises[1:])):
        read = _level(waves, "re", start, vdd)
        write = _level(waves, "we", start, vdd)
        read_word = _bus(waves, "raddr", ADDRESS_BITS, start, vdd)
        write_word = _bus(waves, "waddr", ADDRESS_BITS, start, vdd)
        if read and write and read_word == write_word and same_word == "refuse":
            raise WaveError(f"cycle {cycle} reads and writes word {read_word}, which lies outside the specification")
        if read:
            held = memory[read_word]
            result.reads += 1
        if write:
            memory[write_word] = _bus(waves, "wdata", BITS, start, vdd)
            if read and read_word == write_word and same_word == "new":
                held = memory[write_word]
        if held is None:
            continue
        for bit in range(BITS):
            expected = bool(held >> bit & 1)
            right, access = _settle(waves, bit, expected, start, end, vdd)
            if not right:
                result.errors += 1
                result.misses.append((cycle, bit, int(expected)))
                continue
            result.bits_checked += 1
            if read and access is not None:
                result.access.append((access, bit, cycle))
    result.bits_checked += result.errors
    return result


def pin_timing(waves, vdd, pins=INPUTS):
    """Least setup and least hold that the input pins had around every clk rise, 50 % crossings at the pins.

    Setup runs from a pin's last crossing before a rise to the rise, and hold from the rise to its first crossing
    after. Each figure comes back with the pin and the cycle (the rise's index) where it is least."""
    rises = crossings(waves.time, waves["clk"], vdd / 2, "rise")
    if not rises:
        raise WaveError("no clock rise at the pin, so pin setup and hold are not measured")
    setup, hold = (float("inf"), None, None), (float("inf"), None, None)
    for pin in pins:
        edges = np.array(crossings(waves.time, waves[pin], vdd / 2))
        for cycle, rise in enumerate(rises):
            before, after = edges[edges < rise], edges[edges > rise]
            if before.size and rise - before[-1] < setup[0]:
                setup = (rise - before[-1], pin, cycle)
            if after.size and after[0] - rise < hold[0]:
                hold = (after[0] - rise, pin, cycle)
    if setup[1] is None or hold[1] is None:
        raise WaveError("no input pin crosses mid-supply before and after a clock rise, so pin setup and hold "
                        "are not measured")
    return setup, hold


def known_reads(waves, vdd, words):
    """Access times of reads whose words are known, one entry a clk rise (None where that cycle reads nothing).

    Every bit must reach its stored value before the next rise (or the end of the run). Returns the slowest
    access over every bit that changed, and the number of bits that ended wrong."""
    rises = crossings(waves.time, waves["clk"], vdd / 2, "rise")
    if len(rises) < len(words):
        raise WaveError(f"{len(rises)} clock rises at the pin for {len(words)} reads")
    ends = rises[1:] + [waves.time[-1]]
    slowest, wrong = None, 0
    for word, start, end in zip(words, rises, ends):
        if word is None:
            continue
        for bit in range(BITS):
            right, access = _settle(waves, bit, bool(word >> bit & 1), start, end, vdd)
            if not right:
                wrong += 1
            elif access is not None:
                slowest = max(slowest or 0.0, access)
    if slowest is None:
        raise WaveError("no rdata bit changed on a correct read, so there is no access time")
    return slowest, wrong


@dataclass
class Gap:
    seconds: float  # negative where a WZ line moves inside a read window
    wz: str
    side: str  # "before" the window opens or "after" it closes
    at: float  # when that window opens or closes


def wz_moves(time, values, vdd, rest=0.1):
    """Intervals in which a WZ line lies more than rest of the supply away from both rails.

    A fall runs from its departure below 90 % to its arrival below 10 %, and a rise the other way; an excursion that
    turns back before the other rail counts from its departure to its return."""
    low, high = rest * vdd, (1 - rest) * vdd
    bounds = sorted({float(time[0]), float(time[-1]), *crossings(time, values, low), *crossings(time, values, high)})
    moves = []
    for begin, end in zip(bounds, bounds[1:]):
        if not low < value_at(time, values, (begin + end) / 2) < high:
            continue
        if moves and moves[-1][1] == begin:
            moves[-1] = (moves[-1][0], end)
        else:
            moves.append((begin, end))
    return moves


def read_windows(time, values, level):
    """Intervals in which the precharge gate lies above level, so that the bitlines float."""
    opens = crossings(time, values, level, "rise")
    if values[0] > level:
        opens.insert(0, float(time[0]))
    shuts = crossings(time, values, level, "fall")
    return [(begin, min([t for t in shuts if t > begin], default=float(time[-1]))) for begin in opens]


def window_gap(waves, vdd, wz_names, window, vtp):
    """Least time between a WZ line's movement and a read window, where the bitlines float.

    The window opens when the precharge gate rises through vdd - |Vtp| and closes when it falls back through that
    level. An edge before a window counts from its arrival at the far rail, and an edge after one from its
    departure. Negative where a WZ line moves while the bitlines float."""
    if not 0 < vtp < vdd:
        raise WaveError(f"|Vtp| of {vtp:.4g} V lies outside 0 to {vdd:.4g} V, so the float point is unknown")
    windows = read_windows(waves.time, waves[window], vdd - vtp)
    moves = [(name, begin, end) for name in wz_names for begin, end in wz_moves(waves.time, waves[name], vdd)]
    if not windows or not moves:
        raise WaveError("no read window or no WZ edge in the run, so the gap is not measured")
    least = None
    for opens, shuts in windows:
        for name, begin, end in moves:
            gap = max(Gap(opens - end, name, "before", opens), Gap(begin - shuts, name, "after", shuts),
                      key=lambda candidate: candidate.seconds)
            if least is None or gap.seconds < least.seconds:
                least = gap
    return least


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-macro readback: replays the pins into a behavioural memory "
                                                 "and compares rdata, cycle by cycle")
    parser.add_argument("waves", help="wrdata file, relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--wz", nargs="*", default=[], help="WZ signals whose edges must stay out of the sensing window")
    parser.add_argument("--window", default="pch_b", help="the precharge gate at the columns, high while the bitlines float")
    parser.add_argument("--vtp", help="signal that holds the precharge PMOS's |Vtp| at the run's corner")
    parser.add_argument("--same-word", choices=("refuse", "old", "new"), default="refuse",
                        help="a read and a write of one word in one cycle: refuse the stimulus (the default), or hold "
                             "the read to the word before or after the write")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.waves)
    try:
        waves = load(path)
        vdd = float(value_at(waves.time, waves["vdd"], waves.time[-1]))
        result = check(waves, vdd, args.same_word)
        print(f"errors = {result.errors}")
        print(f"bits_checked = {result.bits_checked}")
        print(f"reads = {result.reads}")
        if result.access or args.same_word == "refuse":
            print(f"t_access_ns = {result.t_access * 1e9:.4f}")
        else:
            # Outside the specification only errors count; a run whose reads all come back wrong has no access.
            print("note: no rdata bit toggled on a correct read, so no access time is given")
        (setup, setup_pin, setup_cycle), (hold, hold_pin, hold_cycle) = pin_timing(waves, vdd)
        print(f"pin_setup_ns = {setup * 1e9:.4f}")
        print(f"pin_hold_ns = {hold * 1e9:.4f}")
        print(f"least setup: {setup_pin} at cycle {setup_cycle}, least hold: {hold_pin} at cycle {hold_cycle}")
        if args.wz:
            if not args.vtp:
                raise WaveError("--wz needs --vtp, the signal that holds the precharge PMOS's |Vtp|")
            vtp = float(np.median(waves[args.vtp]))
            gap = window_gap(waves, vdd, args.wz, args.window, vtp)
            print(f"wz_window_gap_ps = {gap.seconds * 1e12:.1f}")
            print(f"least gap: {gap.wz} {gap.side} {args.window} passes {vdd - vtp:.3f} V (|Vtp| {vtp:.3f} V) "
                  f"at {gap.at * 1e9:.4f} ns")
        for cycle, bit, expected in result.misses[:20]:
            print(f"miss: cycle {cycle} rdata{bit} expected {expected}")
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
