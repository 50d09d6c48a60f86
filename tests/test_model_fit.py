from pathlib import Path

import numpy as np
import pytest

from model.fit import FitError, acwp, committed_code, figures, fit, params_text, residual_steps
from swdr.readback import known_reads
from swdr.trim import RULE_MV, codes_spice
from swdr.waves import WaveError, Waves

# A corner whose runs lie exactly on the model's equations.
T0, T_STEP, T_CLK_WL = 0.10, 0.065, 1.40
DV = (110.0, 135.0, 1.5)
ENERGY = "e00_fj = 0.1\ne01_fj = 140\ne10_fj = 11\ne11_fj = 141\npattern_errors = 0\n"


def codes_text(t_wl_sae=None, dv=None, rise=0.55, fall=0.60, dv_second=None):
    code = np.arange(8)
    t_wl_sae = T0 + T_STEP * code if t_wl_sae is None else np.asarray(t_wl_sae)
    dv = DV[0] + DV[1] * code + DV[2] * code**2 if dv is None else np.asarray(dv)
    dv_second = 1.3 * dv if dv_second is None else np.asarray(dv_second)
    lines = [f"t_clk_wl_ns = {T_CLK_WL}", f"t_sae_q_fall_ns = {fall}"]
    for c in code:
        lines += [f"t_wl_sae_ns_{c} = {t_wl_sae[c]}", f"t_sae_q_rise_ns_{c} = {rise}", f"dv_mv_{c} = {dv[c]}",
                  f"t_wl_sae_ns_r2_{c} = {t_wl_sae[c]}", f"dv_mv_r2_{c} = {dv_second[c]}"]
    return "\n".join(lines) + "\n"


def test_exact_runs_give_the_equations():
    model = fit(codes_text(), ENERGY, 1.8)
    assert model.params["t_wl_sae1_ns"] == pytest.approx(T_STEP)
    assert model.params["t_wl_sae0_ns"] == pytest.approx(T0)
    assert model.params["t_wl_sae2_ns"] == pytest.approx(0, abs=1e-9)
    assert [model.params[k] for k in ("dv0_mv", "dv1_mv", "dv2_mv")] == pytest.approx(DV)
    assert model.residual_steps == pytest.approx(0, abs=1e-9)
    assert model.dv_rises
    # access at code 3: 1.40 + 0.10 + 3 * 0.065 + the slower sense-to-q edge (fall, 0.60)
    assert model.access(3) == pytest.approx(2.295)


def test_bending_delay_fits_its_curvature():
    t = T0 + T_STEP * np.arange(8) + 0.002 * np.arange(8) ** 2
    model = fit(codes_text(t_wl_sae=t), ENERGY, 1.8)
    assert model.params["t_wl_sae2_ns"] == pytest.approx(0.002)
    assert model.t_wl_sae(7) == pytest.approx(T0 + 7 * T_STEP + 0.098)


def test_slower_rise_sets_sense_to_q():
    model = fit(codes_text(rise=0.70, fall=0.60), ENERGY, 1.8)
    assert model.params["t_sae_q_ns"] == pytest.approx(0.70)


def test_swapped_codes_one_and_two_show_in_the_residual():
    t = T0 + T_STEP * np.array([0, 2, 1, 3, 4, 6, 5, 7])
    model = fit(codes_text(t_wl_sae=t), ENERGY, 1.8)
    assert model.t_residual_steps > 1.0
    assert model.residual_steps == model.t_residual_steps


def test_quarter_step_off_at_one_code():
    t = T0 + T_STEP * np.arange(8)
    t[4] += 0.3 * T_STEP
    steps = fit(codes_text(t_wl_sae=t), ENERGY, 1.8).t_residual_steps
    assert 0.2 < steps < 0.3


def test_falling_differential_is_flagged():
    dv = [300, 280, 260, 240, 220, 200, 180, 160]
    assert not fit(codes_text(dv=dv), ENERGY, 1.8).dv_rises


# SECOND READ
# Figures of the slice before the replica was restored in every cycle (ss, 85 C, codes 0 to 7): the first read rises
# with code, the second stops rising after code 4.
FIRST_READ = [154.5, 253.2, 375.8, 494.6, 633.3, 750.5, 869.3, 982.5]
SECOND_READ = [188.3, 327.1, 485.5, 586.3, 640.2, 602.2, 530.7, 447.8]


def test_second_read_that_stops_rising_is_flagged():
    assert not fit(codes_text(dv=FIRST_READ, dv_second=SECOND_READ), ENERGY, 1.8).dv_rises


def test_first_read_that_stops_rising_is_flagged():
    assert not fit(codes_text(dv=SECOND_READ, dv_second=FIRST_READ), ENERGY, 1.8).dv_rises


def test_one_flat_step_in_the_second_read_is_flagged():
    second = 1.3 * np.array(FIRST_READ)
    second[6] = second[5]
    assert not fit(codes_text(dv=FIRST_READ, dv_second=second), ENERGY, 1.8).dv_rises
    assert fit(codes_text(dv=FIRST_READ, dv_second=1.3 * np.array(FIRST_READ)), ENERGY, 1.8).dv_rises


def test_fit_takes_the_first_read():
    model = fit(codes_text(dv_second=SECOND_READ), ENERGY, 1.8)
    assert [model.params[k] for k in ("dv0_mv", "dv1_mv", "dv2_mv")] == pytest.approx(DV)
    assert model.dv_residual_steps == pytest.approx(0, abs=1e-9)


def test_missing_second_read_fails():
    text = "\n".join(line for line in codes_text().splitlines() if not line.startswith("dv_mv_r2_5"))
    with pytest.raises(FitError, match="dv_mv_r2_5"):
        fit(text, ENERGY, 1.8)


def test_residual_of_a_falling_fit_is_never_small():
    assert residual_steps(np.array([3.0, 2.0, 1.0]), np.array([3.0, 2.0, 1.0])) == float("inf")


def test_missing_code_fails():
    text = "\n".join(line for line in codes_text().splitlines() if not line.startswith("dv_mv_7"))
    with pytest.raises(FitError, match="dv_mv_7"):
        fit(text, ENERGY, 1.8)


def test_garbled_number_fails():
    with pytest.raises(FitError, match="not a number"):
        figures("dv_mv_0 = 12x4\n")


def test_missing_energy_fails():
    with pytest.raises(FitError, match="e10_fj"):
        fit(codes_text(), ENERGY.replace("e10_fj = 11\n", ""), 1.8)


def test_acwp_weights():
    # 0.75 * 0 + 0.1 * 100 + 0.1 * 10 + 0.05 * 200 = 21
    assert acwp({"e00_fj": 0, "e01_fj": 100, "e10_fj": 10, "e11_fj": 200}) == pytest.approx(21)
    # the 0-0 and 1-1 rates differ, so swapped patterns move the figure
    assert acwp({"e00_fj": 200, "e01_fj": 100, "e10_fj": 10, "e11_fj": 0}) == pytest.approx(161)


def test_params_text_round_trip():
    model = fit(codes_text(), ENERGY, 1.8)
    text = params_text(model.params, "tt", "test table")
    assert text.startswith("# test table\ncorner tt\n")
    values = figures("\n".join(line.replace(" ", " = ") for line in text.splitlines()[2:]))
    assert values["t_wl_sae1_ns"] == pytest.approx(T_STEP)
    assert len(values) == 14
    with pytest.raises(FitError, match="dv2_mv"):
        params_text({k: v for k, v in model.params.items() if k != "dv2_mv"}, "tt", "x")


# COMMITTED CODE
PICKS = {"tt": (2, False), "ss": (4, False), "ff": (1, False), "sf": (3, False), "fs": (7, True)}


def test_committed_code_of_each_corner_from_the_generated_table():
    table = codes_spice(PICKS, "test")
    assert [committed_code(table, index) for index in range(5)] == [2, 4, 1, 3, 7]


def test_committed_code_follows_the_param_not_the_comments():
    table = codes_spice(PICKS, "test").replace("corner_index 1 (ss): code 4", "corner_index 1 (ss): code 6")
    assert committed_code(table, 1) == 4
    table = codes_spice(PICKS, "test").replace("corner_index == 1 ? 4", "corner_index == 1 ? 5")
    assert committed_code(table, 1) == 5


def test_committed_code_needs_one_param_line():
    table = codes_spice(PICKS, "test")
    comments = "\n".join(line for line in table.splitlines() if line.startswith("*"))
    with pytest.raises(FitError, match="0 .param"):
        committed_code(comments, 0)
    with pytest.raises(FitError, match="2 .param"):
        committed_code(table + table.splitlines()[-1] + "\n", 0)
    with pytest.raises(FitError):
        committed_code("", 0)


@pytest.mark.parametrize("garbled", [
    ".param trim_code = {corner_index == 0 ? 1 : corner_index == 1 ? x : 1}",
    ".param trim_code = {corner_index == 0 ? 1 : corner_index == 1 ? 1}",
    ".param trim_code = corner_index == 0 ? 1 : 2",
    ".param trim_code = {corner_index == 1 ? 1 : corner_index == 0 ? 3 : 2}",
    ".param trim_code = {corner_index == 0 ? 9 : 1}",
])
def test_a_garbled_param_fails(garbled):
    with pytest.raises(FitError):
        committed_code(garbled + "\n", 0)


def test_committed_code_of_a_corner_past_the_table_fails():
    with pytest.raises(FitError, match="corner_index 5"):
        committed_code(codes_spice(PICKS, "test"), 5)


# TWO KNOWN READS
def ramp_waves(edges, vdd=1.8, end=11e-9):
    """clk rising at 1 ns and 6 ns; every rdata bit starts at start and moves to each level at the given times."""
    time = np.linspace(0, end, 2201)
    clk = np.where((time % 5e-9 > 1e-9) & (time % 5e-9 < 3e-9), vdd, 0.0)
    signals = {"clk": clk}
    for bit in range(16):
        start, moves = edges(bit)
        wave = np.full_like(time, vdd * start)
        for when, level in moves:
            wave[time >= when] = vdd * level
        signals[f"rdata{bit}"] = wave
    return Waves(time, signals)


def test_known_reads_takes_the_slowest_bit_and_edge():
    # falls at 3.0 ns (2.0 after clk), rises at 8.5 ns (2.5 after clk), bit 5 falls late at 3.6 ns
    waves = ramp_waves(lambda bit: (1, [(3.6e-9 if bit == 5 else 3.0e-9, 0), (8.5e-9, 1)]))
    slowest, wrong = known_reads(waves, 1.8, (0x0000, 0xFFFF))
    assert wrong == 0
    assert slowest == pytest.approx(2.6e-9, abs=0.02e-9)
    waves = ramp_waves(lambda bit: (1, [(3.0e-9, 0), (8.0e-9 if bit == 5 else 7.5e-9, 1)]))
    assert known_reads(waves, 1.8, (0x0000, 0xFFFF))[0] == pytest.approx(2.0e-9, abs=0.02e-9)


def test_known_reads_skips_a_cycle_without_a_read():
    # the first rise reads nothing, so only the rise at 8.5 ns (2.5 ns after the second clk) counts
    waves = ramp_waves(lambda bit: (1, [(3.0e-9, 0), (8.5e-9, 1)]))
    assert known_reads(waves, 1.8, (None, 0xFFFF))[0] == pytest.approx(2.5e-9, abs=0.02e-9)


def test_known_reads_counts_a_wrong_bit():
    waves = ramp_waves(lambda bit: (1, [(3.0e-9, 0)] + ([] if bit == 2 else [(8.0e-9, 1)])))
    assert known_reads(waves, 1.8, (0x0000, 0xFFFF))[1] == 1


def test_known_reads_needs_a_change():
    waves = ramp_waves(lambda bit: (0, []))
    with pytest.raises(WaveError, match="no rdata bit changed"):
        known_reads(waves, 1.8, (0x0000, 0x0000))


def test_known_reads_needs_both_rises():
    waves = ramp_waves(lambda bit: (1, [(3.0e-9, 0)]), end=5.5e-9)
    with pytest.raises(WaveError, match="clock rises"):
        known_reads(waves, 1.8, (0x0000, 0xFFFF, 0x0000))


def test_the_committed_table_gives_every_corner_a_code():
    table = (Path(__file__).parents[1] / "trim" / "codes.spice").read_text()
    assert all(0 <= committed_code(table, index) <= 7 for index in range(5))


# PASS RULE
def test_the_fit_carries_the_one_pass_rule():
    assert RULE_MV == pytest.approx(3 * 15.0)
    assert fit(codes_text(), ENERGY, 1.8).params["rule_mv"] == RULE_MV
