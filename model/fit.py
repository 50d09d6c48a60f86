"""Fit of the macro's real-number model to block runs: read timing and differential against trim code, write energy."""

import re
from dataclasses import dataclass

import numpy as np

from swdr.trim import RULE_MV

CODES = 8
MIX = {"e00_fj": 0.75, "e01_fj": 0.10, "e10_fj": 0.10, "e11_fj": 0.05}  # write-pattern rates of the ACWP
PATTERNS = tuple(MIX)
KEYS = ("vdd_v", "rule_mv", "t_clk_wl_ns", "t_wl_sae0_ns", "t_wl_sae1_ns", "t_wl_sae2_ns", "t_sae_q_ns",
        "dv0_mv", "dv1_mv", "dv2_mv") + PATTERNS


class FitError(ValueError):
    """A block run's output is missing, garbled or incomplete."""


# MODEL EQUATIONS
def t_wl_sae(params, code):
    return params["t_wl_sae0_ns"] + params["t_wl_sae1_ns"] * code + params["t_wl_sae2_ns"] * code * code


def access(params, code):
    return params["t_clk_wl_ns"] + t_wl_sae(params, code) + params["t_sae_q_ns"]


def dv(params, code):
    return params["dv0_mv"] + params["dv1_mv"] * code + params["dv2_mv"] * code * code


@dataclass
class Fit:
    params: dict
    t_residual_steps: float
    dv_residual_steps: float
    dv_rises: bool
    energy_errors: float

    @property
    def residual_steps(self):
        return max(self.t_residual_steps, self.dv_residual_steps)

    def t_wl_sae(self, code):
        return t_wl_sae(self.params, code)

    def access(self, code):
        return access(self.params, code)

    def dv(self, code):
        return dv(self.params, code)


def figures(text, source="run"):
    """The 'name = number' lines that a deck echoes; any other line with '=' and a name is an error."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"{source}: {name} is not a number ('{word}')") from None
        if not np.isfinite(value):
            raise FitError(f"{source}: {name} is {word}")
        found[name] = value
    return found


def _need(found, name, source):
    if name not in found:
        raise FitError(f"{source}: no value for {name}")
    return found[name]


def by_code(found, stem, source="codes run"):
    return np.array([_need(found, f"{stem}_{code}", source) for code in range(CODES)])


def residual_steps(values, fitted):
    """Worst distance of the runs from the fit, in units of the fit's mean step from one code to the next."""
    step = (fitted[-1] - fitted[0]) / (len(fitted) - 1)
    if step <= 0:
        return float("inf")
    return float(np.max(np.abs(values - fitted)) / step)


def fit(codes_text, energy_text, vdd):
    """Fits the model to the codes run and the energy run of one corner."""
    codes = figures(codes_text, "codes run")
    energy = figures(energy_text, "energy run")
    code = np.arange(CODES)

    t_wl_sae = by_code(codes, "t_wl_sae_ns")
    dv = by_code(codes, "dv_mv")
    dv_second = by_code(codes, "dv_mv_r2")
    t_sae_q_rise = by_code(codes, "t_sae_q_rise_ns")

    # The fit takes the first read, a 1, which is the replica cells' slower read state and the smaller differential.
    # The second read (a 0) starts from the replica as the first left it, and only its order in code is judged.
    # t_wl_sae bends up with code at the fast corners. A straight line missed code 0 by 0.27 of a step at ff.
    t2, t1, t0 = np.polyfit(code, t_wl_sae, 2)
    dv2, dv1, dv0 = np.polyfit(code, dv, 2)

    params = {
        "vdd_v": vdd,
        "rule_mv": RULE_MV,
        "t_clk_wl_ns": _need(codes, "t_clk_wl_ns", "codes run"),
        "t_wl_sae0_ns": float(t0),
        "t_wl_sae1_ns": float(t1),
        "t_wl_sae2_ns": float(t2),
        "t_sae_q_ns": max(float(np.mean(t_sae_q_rise)), _need(codes, "t_sae_q_fall_ns", "codes run")),
        "dv0_mv": float(dv0),
        "dv1_mv": float(dv1),
        "dv2_mv": float(dv2),
    }
    for pattern in PATTERNS:
        params[pattern] = _need(energy, pattern, "energy run")
    return Fit(params,
               residual_steps(t_wl_sae, np.polyval([t2, t1, t0], code)),
               residual_steps(dv, np.polyval([dv2, dv1, dv0], code)),
               bool(np.all(np.diff(dv) > 0) and np.all(np.diff(dv_second) > 0)),
               _need(energy, "pattern_errors", "energy run"))


def acwp(params):
    """Average column write energy over the pattern mix."""
    return sum(rate * params[pattern] for pattern, rate in MIX.items())


def params_text(params, corner, header):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f"# {header}", f"corner {corner}"] + [f"{key} {params[key]:.6g}" for key in KEYS]
    return "\n".join(lines) + "\n"


def committed_code(text, corner_index):
    """The code that the benches take at a corner, from the .param trim_code line of trim/codes.spice."""
    lines = re.findall(r"^\.param\s+trim_code\s*=\s*(.*?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        raise FitError(f"the trim table has {len(lines)} .param trim_code lines, not one")

    # The generator writes a chain of tests on corner_index 0, 1, ... that ends in the last corner's code.
    chain = re.fullmatch(r"\{((?:\s*corner_index\s*==\s*\d+\s*\?\s*\d+\s*:)*)\s*(\d+)\s*\}", lines[0])
    if not chain:
        raise FitError(f"the trim table's trim_code is not a chain of corner_index tests: {lines[0]}")
    tests = [(int(index), int(code)) for index, code in re.findall(r"corner_index\s*==\s*(\d+)\s*\?\s*(\d+)", chain[1])]
    if [index for index, _ in tests] != list(range(len(tests))):
        raise FitError(f"the trim table's trim_code tests corner_index out of order: {lines[0]}")
    codes = [code for _, code in tests] + [int(chain[2])]
    if not 0 <= corner_index < len(codes):
        raise FitError(f"the trim table has no code for corner_index {corner_index}")
    if not 0 <= codes[corner_index] < CODES:
        raise FitError(f"the trim table gives corner_index {corner_index} code {codes[corner_index]}, out of range")
    return codes[corner_index]
