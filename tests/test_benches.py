"""Consistency of the benches with the circuit they measure."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def resistor_lengths(text):
    return {float(length) for length in re.findall(r"(?m)^x\w+ .*sky130_fd_pr__res_high_po w=[\d.]+ l=([\d.]+)", text)}


def test_cmloop_uses_the_core_resistors():
    """The integrator fixture rebuilds each integrator's surroundings; its resistors must be the filter's own."""
    core = resistor_lengths((ROOT / "spice/tournel_core.spice").read_text())
    bench = resistor_lengths((ROOT / "benches/integrators.spice").read_text())
    assert core and bench == core


def test_integrator_capacitors_match():
    """The fixture's integrators take the core's capacitances."""
    pattern = r"tournel_integ\s+c=([\d.]+p)"
    core = set(re.findall(pattern, (ROOT / "spice/tournel_core.spice").read_text().replace("\n+", " ")))
    bench = set(re.findall(pattern, (ROOT / "benches/integrators.spice").read_text()))
    assert bench == core, (bench, core)


# loops of known figures for the amp bench's loop-gain figures; a factor per pole or zero keeps ngspice's
# expression parser to products
LOOPS = {
    "three_poles": (1e3, [], [1e4, 1e7, 5e7]),
    "conditionally_stable": (1e5, [3e5, 3e5], [1e4, 1e4, 1e4, 5e7, 5e7]),
    "five_poles_unstable": (1e4, [], [1e4] * 5),
    "never_above_0_db": (0.5, [], [1e4]),
    "two_right_half_plane_poles": (30, [3e5, 3e5], [-3e5, -3e5, 3e7, 3e7]),
}


def loop_expression(gain, zeros, poles):
    def factor(x):
        return f"(1{'+' if x > 0 else '-'}s/(2*pi*{abs(x):g}))"
    num = "*".join([f"{gain:g}"] + [factor(z) for z in zeros])
    return f"{num}/({'*'.join(factor(p) for p in poles)})"


def loop_exact(gain, zeros, poles):
    """The figures of a loop gain on a dense grid: the margin at its last 0 dB crossing, the loop gain at its
    180 deg crossings (the largest below that crossing, else the first above it), and the half turns of 1 + t."""
    f = np.logspace(3, 10, 1_400_001)
    s = 2j * np.pi * f
    t = gain * np.prod([1 + s / (2 * np.pi * z) for z in zeros], axis=0) / np.prod(
        [1 + s / (2 * np.pi * p) for p in poles], axis=0)
    tdb = 20 * np.log10(abs(t))
    turn = np.unwrap(np.angle(1 + t))
    figures = {"encirclements": (turn[-1] - turn[0]) / np.pi}
    falls = np.flatnonzero((tdb[:-1] >= 0) & (tdb[1:] < 0))
    if not len(falls):
        return figures
    k = falls[-1]
    crossings = np.flatnonzero((t.imag[:-1] * t.imag[1:] < 0) & (t.real[:-1] < 0))
    below = [tdb[i] for i in crossings if i < k]
    above = [tdb[i] for i in crossings if i >= k]
    figures.update(pm_deg=180 - abs(np.angle(t[k], deg=True)), loop_ugf_mhz=f[k] / 1e6)
    if below or above:
        figures["gain_at_180_db"] = max(below) if below else above[0]
    return figures


@pytest.mark.parametrize("name", LOOPS)
def test_amp_loop_figures(name, tmp_path):
    """The amp bench's own control lines, from t to its printed figures, read a known loop as a dense grid does;
    a loop that never reaches 0 dB prints its turns alone."""
    assert shutil.which("ngspice"), "ngspice is not installed; the README lists it as needed"
    deck = (ROOT / "benches/amp.sp").read_text()
    block = deck[deck.index("let tdb = db(t)"):deck.index("* the closed integrator")]
    (tmp_path / "loop.sp").write_text(
        f"loop\nv1 a 0 dc 0 ac 1\nr1 a 0 1k\n.control\nac dec 40 1e3 1e10\nlet s = j(2*pi*real(frequency))\n"
        f"let t = {loop_expression(*LOOPS[name])}\n{block}.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    got = {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = ([-+\deE.]+)$", run.stdout)}
    expected = loop_exact(*LOOPS[name])
    assert set(expected) <= set(got) and set(got) - set(expected) <= {"f180_mhz"}, (got, expected)
    assert got.get("pm_deg", 0) == pytest.approx(expected.get("pm_deg", 0), abs=0.1)
    assert got.get("loop_ugf_mhz", 0) == pytest.approx(expected.get("loop_ugf_mhz", 0), rel=2e-3)
    assert got.get("gain_at_180_db", 0) == pytest.approx(expected.get("gain_at_180_db", 0), abs=0.1)
    assert got["encirclements"] == pytest.approx(expected["encirclements"], abs=0.02)


def test_poly_resistors_at_a_width_the_kit_draws():
    """res_high_po has generators and models at five widths only; any other is the generic model extrapolated."""
    kit = {0.35, 0.69, 1.41, 2.85, 5.73}
    files = [f for folder in ("spice", "benches", "model") for f in sorted((ROOT / folder).glob("*.sp*"))]
    widths = {}
    for f in files:
        for w in re.findall(r"(?m)^x\w+ .*sky130_fd_pr__res_high_po\s+w=([\d.]+)", f.read_text()):
            widths.setdefault(float(w), []).append(f.name)
    assert widths and set(widths) <= kit, widths
