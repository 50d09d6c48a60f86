import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402

TRACE = Path(__file__).parent / "cases" / "march_trace.txt"


def test_trace_becomes_the_program_with_an_idle_tail():
    program = stimulus.march_program(TRACE, range(0, 5))
    assert program == [(None, None, None), (3, 0xABCD, None), (15, 0x0000, 0), (0, 0xFFFF, 3), (None, None, 15),
                       (None, None, None)]


def test_the_cycle_range_picks_lines_after_the_first():
    assert stimulus.march_program(TRACE, range(1, 3)) == [(3, 0xABCD, None), (15, 0x0000, 0), (None, None, None)]


def test_a_short_trace_fails():
    with pytest.raises(ValueError, match="5 cycles traced, the replay needs 6"):
        stimulus.march_program(TRACE, range(1, 6))


def test_a_garbled_line_fails(tmp_path):
    garbled = tmp_path / "trace.txt"
    garbled.write_text("1 3 abcd 0 1\n")
    with pytest.raises(ValueError, match="5 fields"):
        stimulus.march_program(garbled, range(0, 1))
    garbled.write_text("1 3 abxd 0 1 0\n")
    with pytest.raises(ValueError):
        stimulus.march_program(garbled, range(0, 1))


def test_the_committed_trace_holds_up_w0_then_reads_word_0_beside_the_last_write():
    program = stimulus.march_program()
    assert len(program) == 37
    assert program[0] == (None, None, None)
    assert [(write, data) for write, data, _ in program[1:17]] == [(word, 0x0000) for word in range(16)]
    assert program[16] == (15, 0x0000, 0)
    assert program[17] == (0, 0xFFFF, 1)
    assert program[-1] == (None, None, None)
