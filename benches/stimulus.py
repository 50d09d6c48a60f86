from pathlib import Path

START = 1e-9  # first clk rise at the source
EDGE = 100e-12
DUTY = 0.45  # the least high time that the datasheet allows

# (write word, write data, read word); None leaves that port idle.
PATTERN = [
    (5, 0xAAAA, None),
    (10, 0x5555, 5),  # reads the word written the cycle before
    (0, 0x0F0F, 5),  # word 5 again, after the write of 10, whose address differs in every bit
    (15, 0xF0F0, 10),
    (5, 0xAAAA, 0),  # word 0 again, after 15; word 5 sees 0-0 and 1-1
    (5, 0x5555, 15),  # 0-1 and 1-0
    (5, 0x5555, 10),  # 1-1 and 0-0
    (5, 0xAAAA, 0),  # 1-0 and 0-1
    (None, None, 5),
    (10, 0x0000, None),  # re low: rdata holds
    (0, 0xFFFF, 10),
    (None, None, 0),
]

CHECKER = [(word, 0x5555 if word % 2 == 0 else 0xAAAA, word - 1 if word else None) for word in range(16)]
CHECKER += [(word, 0xAAAA if word % 2 == 0 else 0x5555, (word - 1) % 16) for word in range(2)]

# MARCH REPLAY
# The sequencer's own pins at the slow corner, from its bench on the model (make march-trace): the up w0 element,
# the whole up (r0,w1) element with each write beside the next word's read, and the first four reads of up (r1,w0).
# One idle cycle follows, so that the last read is held to its data at a clk rise.
MARCH_TRACE = Path(__file__).with_name("march_trace.txt")
MARCH_CYCLES = range(1, 37)


def march_program(path=MARCH_TRACE, cycles=MARCH_CYCLES):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < cycles.stop:
        raise ValueError(f"{path}: {len(lines)} cycles traced, the replay needs {cycles.stop}")
    program = []
    for fields in (lines[cycle] for cycle in cycles):
        if len(fields) != 6:
            raise ValueError(f"{path}: a trace line has {len(fields)} fields, not 6: {' '.join(fields)}")
        we, waddr, wdata, re, raddr, _ = fields
        program.append((int(waddr, 16) if we == "1" else None, int(wdata, 16) if we == "1" else None,
                        int(raddr, 16) if re == "1" else None))
    return program + [(None, None, None)]


# The schedule that the design review's R8 rules out, on the same words: up w0, then up (r0,w1) with each word read
# and written in one cycle, then the first four reads of up (r1,w0) and one idle cycle. Outside the specification;
# make march runs it only to show what the macro does with it.
MARCH_SAME_CYCLE = ([(None, None, None)] + [(word, 0x0000, None) for word in range(16)]
                    + [(word, 0xFFFF, word) for word in range(16)] + [(None, None, word) for word in range(4)]
                    + [(None, None, None)])


# (program, period, pins held only inside the datasheet's setup and hold window)
BENCHES = {
    "pattern": (PATTERN, 5e-9, True),
    "checkerboard": (CHECKER, 5e-9, False),
    "fast": (PATTERN, 10e-9 / 3, False),
    "march": (march_program(), 5e-9, False),
    "march_same_cycle": (MARCH_SAME_CYCLE, 5e-9, False),
}

# PIN WINDOW
# The clk pin (clkbuf_4 into the macro's clock buffer and sixteen rdata flops) lags a data pin (buf_2 into a register)
# by about 59 to 93 ps for a rising data edge and 32 to 50 ps for a falling one over the five corners. Source edges
# are moved later by the middle of each range, so the window at the pins stays within about 20 ps of its width.
SETUP = HOLD = 0.5e-9
LEAD = {1: 76e-12, 0: 41e-12}  # by the level that the edge goes to


def pwl(levels, period):
    """Levels change half a period before each rise, so that setup and hold are equal."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            when = START + (cycle - 0.5) * period
            points += [(when, levels[cycle - 1]), (when + EDGE, levels[cycle])]
    return " ".join(f"{t * 1e9:.4g}n " + ("{vdd}" if level else "0") for t, level in points)


def windowed(levels, period):
    """Each cycle's level from SETUP before to HOLD after its clk rise at the pins, and the complement outside.

    Between two windows of unlike levels the pin turns over at mid-cycle, so that both neighbours see a complement."""
    edges = []
    for cycle, level in enumerate(levels):
        rise = START + cycle * period
        edges += [(rise - SETUP + LEAD[level], level), (rise + HOLD + LEAD[1 - level], 1 - level)]
        if cycle + 1 < len(levels) and levels[cycle + 1] != level:
            edges.append((rise + period / 2, level))
    points = [(0.0, 1 - levels[0])]
    for middle, level in edges:
        assert middle - EDGE / 2 > points[-1][0], "pin edges overlap"
        points += [(middle - EDGE / 2, 1 - level), (middle + EDGE / 2, level)]
    return " ".join(f"{t * 1e9:.6g}n " + ("{vdd}" if level else "0") for t, level in points)


def text(name, program, period, window):
    signals = {"we": [int(w is not None) for w, _, _ in program], "re": [int(r is not None) for _, _, r in program]}
    for bit in range(4):
        signals[f"waddr{bit}"] = [(w or 0) >> bit & 1 for w, _, _ in program]
        signals[f"raddr{bit}"] = [(r or 0) >> bit & 1 for _, _, r in program]
    for bit in range(16):
        signals[f"wdata{bit}"] = [(d or 0) >> bit & 1 for _, d, _ in program]
    cycles = len(program)
    held = f", pins valid only {SETUP * 1e9:g} ns either side of clk" if window else ""
    lines = [f"* Generated by python3 benches/stimulus.py; {name}: {cycles} cycles at {1e-6 / period:.0f} MHz, "
             f"{DUTY:.0%} duty{held}.", "",
             "* CLOCK",
             f"vclk sclk 0 pulse(0 {{vdd}} {(START - EDGE / 2) * 1e9:.6g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
             f"{(DUTY * period - EDGE) * 1e9:.6g}n {period * 1e9:.6g}n)",
             "xclk sclk 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4", "", "* PINS"]
    for pin, levels in signals.items():
        source = windowed(levels, period) if window else pwl(levels, period)
        lines += [f"v{pin} s{pin} 0 pwl({source})", f"x{pin} s{pin} 0 0 vstim vstim {pin} sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines + [""])


if __name__ == "__main__":
    for name, (program, period, window) in BENCHES.items():
        Path(__file__).with_name(f"{name}_stimulus.spice").write_text(text(name, program, period, window))
