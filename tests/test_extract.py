"""Tests of tournel.extract on analytic and synthetic inputs whose answers are known."""

from __future__ import annotations

import pathlib

import numpy as np
import pytest
from scipy import optimize, signal

from tournel.extract import (
    ExtractError,
    hd3,
    integrated_noise,
    passband_edge,
    passband_ripple,
    settling_time,
    wake_detail,
    wake_time,
)
from tournel.rawfile import read

CASES = pathlib.Path(__file__).resolve().parent / "cases"

F_EDGE_HZ = 1.000e6


def _uneven_grid(t_stop: float, step: float, seed: int, t_start: float = 0.0) -> np.ndarray:
    """A transient-like time grid: steps drawn between 0.3x and 1.7x `step`, fixed seed."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * (t_stop - t_start) / step) + 10)
    t = t_start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_stop]
    return np.append(t, t_stop)


# ----------------------------------------------------------------------------------------------------------
# Passband edge and ripple: the analytic 0.5 dB third-order Chebyshev, ripple edge at 1.000 MHz
def _chebyshev(freq, ripple_db=0.5, gain=2.0, phase=0.4):
    b, a = signal.cheby1(3, ripple_db, 2 * np.pi * F_EDGE_HZ, analog=True)
    _, h = signal.freqs(b, a, 2 * np.pi * freq)
    return h * gain * np.exp(1j * phase)  # a differential response: any gain and phase at DC


@pytest.mark.parametrize("points_per_decade", [100, 200])
@pytest.mark.parametrize("offset", [0.0, 0.37, 0.5, 0.81])
def test_chebyshev_edge_and_ripple(points_per_decade, offset):
    # offset moves the grid so that no point, or one point, falls on 1 MHz
    f = 10 ** (2 + (np.arange(6 * points_per_decade + 1) + offset) / points_per_decade)
    h = _chebyshev(f)
    edge = passband_edge(f, h)
    assert edge == pytest.approx(F_EDGE_HZ, rel=1e-3)
    assert passband_ripple(f, h, edge) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("points_per_decade", [10, 20, 50])
def test_coarse_sweep_at_the_edge_raises(points_per_decade):
    f = np.logspace(2, 8, 6 * points_per_decade + 1)
    with pytest.raises(ExtractError, match="too coarse"):
        passband_edge(f, _chebyshev(f))


def test_sweep_dense_only_around_the_edge():
    f = np.union1d(np.logspace(2, 8, 61), np.logspace(5.9, 6.1, 81))  # 10/decade plus 400/decade near 1 MHz
    assert passband_edge(f, _chebyshev(f)) == pytest.approx(F_EDGE_HZ, rel=1e-3)


def test_edge_is_the_last_crossing():
    # A 1 dB-ripple Chebyshev dips below -0.5 dB twice inside its passband: the edge is the last crossing,
    # above the 1 dB ripple edge (1 MHz), not the first one below it.
    f = np.logspace(2, 8, 6001)
    h = _chebyshev(f, ripple_db=1.0)
    g = 20 * np.log10(np.abs(h / h[0]))
    first_cross = f[np.argmax(g < -0.5)]
    edge = passband_edge(f, h)
    assert first_cross < 0.5e6
    assert 0.87e6 < edge < F_EDGE_HZ  # between the passband's last peak and the 1 dB ripple edge
    assert 20 * np.log10(np.abs(_chebyshev(np.array([edge]), ripple_db=1.0)[0] / h[0])) == pytest.approx(
        -0.5, abs=1e-3
    )


def test_ripple_level_argument():
    f = np.logspace(2, 8, 601)
    h = _chebyshev(f, ripple_db=1.0)
    assert passband_edge(f, h, ripple_db=1.0) == pytest.approx(F_EDGE_HZ, rel=1e-3)


def test_edge_errors():
    f = np.logspace(2, 8, 601)
    h = _chebyshev(f)
    below = f < 0.9e6
    with pytest.raises(ExtractError, match="not inside the sweep"):
        passband_edge(f[below], h[below])  # the sweep stops inside the passband
    with pytest.raises(ExtractError, match="not inside the sweep"):
        passband_edge(f, np.ones_like(f))  # never falls
    late = f >= 20e3
    with pytest.raises(ExtractError, match="100x below"):
        passband_edge(f[late], h[late])
    bad = h.copy()
    bad[10] = np.nan
    with pytest.raises(ExtractError, match="NaN"):
        passband_edge(f, bad)
    with pytest.raises(ExtractError):
        passband_edge(f[::-1], h[::-1])
    with pytest.raises(ExtractError):
        passband_edge(f, h[:-1])
    with pytest.raises(ExtractError):
        passband_ripple(f, h, 2e8)
    with pytest.raises(ExtractError):
        passband_ripple(f, h, 50.0)


# ----------------------------------------------------------------------------------------------------------
# Settling: an exponential with a ring, whose last exit from the band is found to machine precision
TAU_S, RING_HZ, TOL = 80e-9, 12e6, 0.01


def _ringing(t, t0=0.0, final=0.9, step=0.6):
    x = np.clip(t - t0, 0.0, None)
    return final - step * np.exp(-x / TAU_S) * np.cos(2 * np.pi * RING_HZ * x)


def _last_exit(fn, final, tol, t0=0.0, span=3e-6):
    """Last exit of fn from final +/- tol after t0, from a fine grid refined by a root finder."""
    fine = np.linspace(t0, t0 + span, 1_000_001)
    err = np.abs(fn(fine) - final) - tol
    i = np.nonzero(err > 0)[0][-1]
    root = optimize.brentq(lambda x: abs(fn(np.array([x]))[0] - final) - tol, fine[i], fine[i + 1], xtol=1e-18)
    return root - t0


@pytest.fixture(scope="module")
def exact_settling():
    return _last_exit(_ringing, 0.9, TOL)


def test_settling_time_on_uneven_grid(exact_settling):
    t = _uneven_grid(4e-6, 2e-9, seed=1)
    y = _ringing(t)
    ts = settling_time(t, y, tol=TOL)
    assert 0.2e-6 < exact_settling < 0.5e-6
    assert ts == pytest.approx(exact_settling, rel=0.01)
    assert settling_time(t, y, 0.9, tol=TOL) == pytest.approx(exact_settling, rel=0.01)


def test_settling_time_from_t0(exact_settling):
    t0 = 1.3e-6
    t = _uneven_grid(5.3e-6, 2e-9, seed=2)
    y = _ringing(t, t0=t0)
    assert settling_time(t, y, tol=TOL, t0=t0) == pytest.approx(exact_settling, rel=0.01)


def test_settling_errors():
    t = _uneven_grid(4e-6, 2e-9, seed=3)
    y = _ringing(t)
    short = t < 0.35e-6
    with pytest.raises(ExtractError):
        settling_time(t[short], y[short], 0.9, tol=TOL)  # still ringing: ends outside the band
    with pytest.raises(ExtractError, match="not settled"):
        settling_time(t, y + 0.007 * (t > 3.9e-6), 0.9, tol=TOL)  # inside tol but strays in the last 5%
    with pytest.raises(ExtractError, match="not settled"):
        settling_time(t, y + 0.05 * t / 1e-6, tol=TOL)  # drifting: undecided is an error
    cut = t < 0.6e-6
    with pytest.raises(ExtractError, match="lengthen the record"):
        settling_time(t[cut], y[cut], tol=TOL)  # settled, but for less than half the record
    flat = np.full_like(t, 0.9)
    with pytest.raises(ExtractError, match="never leaves"):
        settling_time(t, flat, tol=TOL)
    assert settling_time(t, flat, tol=TOL, allow_inside=True) == 0.0
    with pytest.raises(ExtractError):
        settling_time(t, y, tol=-TOL)
    with pytest.raises(ExtractError):
        settling_time(t, y, tol=TOL, t0=5e-6)
    bad = y.copy()
    bad[7] = np.inf
    with pytest.raises(ExtractError):
        settling_time(t, bad, tol=TOL)


# ----------------------------------------------------------------------------------------------------------
# Wake-up
T_EN_S = 0.2e-6  # EN crosses mid-rail here
VDD = 1.8


def _dm(t, amp=0.05):
    x = np.clip(t - T_EN_S, 0.0, None)
    return amp * np.exp(-x / 120e-9) * np.sin(2 * np.pi * 7e6 * x)


@pytest.fixture(scope="module")
def exact_wake():
    """Exact settling of the bench's CM (to 20 mV) and DM (to 5 mV), from EN rising."""
    t_cm = _last_exit(lambda t: _ringing(t, t0=T_EN_S), 0.9, 0.020, t0=T_EN_S)
    t_dm = _last_exit(_dm, 0.0, 0.005, t0=T_EN_S)
    return t_cm, t_dm


def _wake_bench(release_at=None, dm_amp=0.05, seed=4, t_stop=4e-6):
    # Like ngspice, put time points on the corners of the EN and release edges (its breakpoints).
    corners = [T_EN_S - 0.5e-9, T_EN_S + 0.5e-9]
    if release_at is not None:
        corners += [release_at - 0.5e-9, release_at + 0.5e-9]
    t = np.union1d(_uneven_grid(t_stop, 2e-9, seed=seed), corners)
    en = VDD * np.clip((t - (T_EN_S - 0.5e-9)) / 1e-9, 0.0, 1.0)  # 1 ns edge centred on T_EN_S
    cm = _ringing(t, t0=T_EN_S)  # from 0.3 V to 0.9 V with a ring
    x = np.clip(t - T_EN_S, 0.0, None)
    dm = _dm(t, dm_amp)
    vp, vn = cm + dm / 2, cm - dm / 2
    released = None
    if release_at is not None:
        released = VDD * np.clip((t - (release_at - 0.5e-9)) / 1e-9, 0.0, 1.0)
    return t, vp, vn, en, released


def test_wake_without_release_is_the_later_settling(exact_wake):
    t, vp, vn, en, _ = _wake_bench()
    d = wake_detail(t, vp, vn, en)
    assert d.t_en == pytest.approx(T_EN_S, abs=1e-12)
    assert d.t_cm == pytest.approx(exact_wake[0], rel=0.01)
    assert d.t_dm == pytest.approx(exact_wake[1], rel=0.01)
    assert d.t_release is None
    assert d.t_wake == max(d.t_cm, d.t_dm)
    assert d.t_wake == pytest.approx(max(exact_wake), rel=0.01)
    assert wake_time(t, vp, vn, en) == d.t_wake


def test_wake_release_later_than_settling_returns_the_release():
    t, vp, vn, en, rel = _wake_bench(release_at=1.2e-6)
    assert wake_time(t, vp, vn, en, rel) == pytest.approx(1.2e-6 - T_EN_S, rel=1e-6)


def test_wake_release_earlier_than_settling_returns_the_settling(exact_wake):
    t, vp, vn, en, rel = _wake_bench(release_at=0.25e-6)
    d = wake_detail(t, vp, vn, en, rel)
    assert d.t_release == pytest.approx(0.05e-6, rel=1e-6)
    assert d.t_wake == pytest.approx(max(exact_wake), rel=0.01)


def test_wake_release_never_rising_raises():
    t, vp, vn, en, _ = _wake_bench()
    with pytest.raises(ExtractError, match="reset never released"):
        wake_time(t, vp, vn, en, np.zeros_like(t))  # held in reset all along
    with pytest.raises(ExtractError, match="reset never released"):
        wake_time(t, vp, vn, en, np.full_like(t, VDD))  # high all along: no release after EN
    early = VDD * (t > 0.1e-6)
    with pytest.raises(ExtractError, match="reset never released"):
        wake_time(t, vp, vn, en, early)  # released before EN, never after
    pulse = VDD * ((t > 0.5e-6) & (t < 3e-6))
    with pytest.raises(ExtractError, match="held in reset"):
        wake_time(t, vp, vn, en, pulse)  # released, then held in reset again


def test_wake_other_errors():
    t, vp, vn, en, _ = _wake_bench()
    with pytest.raises(ExtractError, match="never toggles"):
        wake_time(t, vp, vn, np.zeros_like(t))
    with pytest.raises(ExtractError, match="never rises"):
        wake_time(t, vp, vn, VDD - en)  # EN falls, never rises
    with pytest.raises(ExtractError, match="common mode"):
        wake_time(t, vp, vn, en, t_end=0.5e-6)  # cut while the output still rings
    t2, vp2, vn2, en2, _ = _wake_bench(dm_amp=0.0)
    slow = 0.004 * np.exp(-(t2 - 3.5e-6).clip(0) / 1e-6) * (t2 > 3.5e-6)
    with pytest.raises(ExtractError, match="differential"):
        wake_time(t2, vp2 + slow, vn2 - slow, en2)


def test_wake_with_no_differential_excursion():
    t, vp, vn, en, _ = _wake_bench(dm_amp=0.0)
    d = wake_detail(t, vp, vn, en)
    assert d.t_dm == 0.0 and d.t_wake == d.t_cm


# ----------------------------------------------------------------------------------------------------------
# Harmonic distortion: a tone with known harmonics on an uneven time grid
F0_HZ = 200e3


def _tone(t, amp=0.4, hd2_dbc=-60.0, hd3_dbc=-40.0, offset=0.9):
    w = 2 * np.pi * F0_HZ
    a2, a3 = amp * 10 ** (hd2_dbc / 20), amp * 10 ** (hd3_dbc / 20)
    return offset + amp * np.sin(w * t + 0.3) + a2 * np.sin(2 * w * t + 1.1) + a3 * np.sin(3 * w * t - 0.7)


@pytest.mark.parametrize("dt", [None, 2e-9])
def test_hd3_on_uneven_grid(dt):
    t = _uneven_grid(10 / F0_HZ + 0.37e-6, 1 / F0_HZ / 150, seed=5)
    res = hd3(t, _tone(t), F0_HZ, periods=5, dt=dt)
    assert res.hd3_dbc == pytest.approx(-40.0, abs=0.5)
    assert res.hd2_dbc == pytest.approx(-60.0, abs=0.5)
    assert res.fund_amp == pytest.approx(0.4, rel=1e-3)
    assert res[0] == res.hd3_dbc


def test_hd3_errors():
    t = _uneven_grid(10 / F0_HZ, 1 / F0_HZ / 150, seed=6)
    y = _tone(t)
    with pytest.raises(ExtractError, match="shorter"):
        hd3(t, y, F0_HZ, periods=11)
    with pytest.raises(ExtractError):
        hd3(t, y, F0_HZ, periods=2.5)
    with pytest.raises(ExtractError):
        hd3(t, y, F0_HZ, periods=5, dt=1 / F0_HZ / 100)  # fewer than 256 points a period
    with pytest.raises(ExtractError, match="no fundamental"):
        hd3(t, np.full_like(t, 0.9), F0_HZ, periods=5)


# ----------------------------------------------------------------------------------------------------------
# Integrated noise
def _ngspice_like_sweep(f_start, f_stop, per_decade):
    n = int(round(per_decade * np.log10(f_stop / f_start)))
    return f_start * 10 ** (np.arange(n + 1) / per_decade)


@pytest.mark.parametrize("per_decade", [10, 50])
def test_white_noise(per_decade):
    f = _ngspice_like_sweep(1e3, 1e8, per_decade)
    density = 50e-9  # V/sqrt(Hz)
    expect = density * np.sqrt(1e6 - 1e4) * 1e6
    asd = np.full_like(f, density)
    assert integrated_noise(f, asd, 1e4, 1e6) == pytest.approx(expect, rel=0.01)
    assert integrated_noise(f, asd**2, 1e4, 1e6, units="V^2/Hz") == pytest.approx(expect, rel=0.01)


def test_flicker_noise_is_exact():
    f = _ngspice_like_sweep(1e3, 1e8, 10)
    psd = 1e-12 / f  # V^2/Hz
    expect = np.sqrt(1e-12 * np.log(1e6 / 1e4)) * 1e6
    assert integrated_noise(f, psd, 1e4, 1e6, units="V^2/Hz") == pytest.approx(expect, rel=1e-9)


def test_noise_band_edges():
    f = _ngspice_like_sweep(1e4, 1e6, 20)
    f[0], f[-1] = 9.999999999999998e3, 9.999999999999998e5  # as ngspice writes the ends of this sweep
    asd = np.full_like(f, 10e-9)
    assert integrated_noise(f, asd, 1e4, 1e6) == pytest.approx(10e-9 * np.sqrt(990e3) * 1e6, rel=0.005)
    with pytest.raises(ExtractError, match="not inside the sweep"):
        integrated_noise(f, asd, 5e3, 1e6)
    with pytest.raises(ExtractError, match="not inside the sweep"):
        integrated_noise(f, asd, 1e4, 2e6)
    with pytest.raises(ExtractError):
        integrated_noise(f, asd, 1e6, 1e4)
    with pytest.raises(ExtractError, match="units"):
        integrated_noise(f, asd, 1e4, 1e6, units="dBV")
    with pytest.raises(ExtractError):
        integrated_noise(f, -asd, 1e4, 1e6)


@pytest.mark.parametrize("name", ["rc_binary.ngraw", "rc_ascii.ngraw"])
def test_noise_agrees_with_ngspice_integral(name):
    # ngspice's own integral of the fixture's output noise over its whole sweep (1 kHz to 10 MHz, 10 a decade)
    _, _, noise, total = read(CASES / name)
    f = noise["frequency"]
    ours = integrated_noise(f, noise["onoise_spectrum"], f[0], f[-1])
    assert ours == pytest.approx(total["onoise_total"][0] * 1e6, rel=0.005)


def test_complex_where_real_is_expected_raises():
    t = np.linspace(0, 1e-6, 101)
    y = np.ones(101) * (1 + 1j)
    with pytest.raises(ExtractError, match="complex"):
        settling_time(t, y, tol=0.01)
    f = np.logspace(3, 7, 41) + 1j
    with pytest.raises(ExtractError, match="imaginary"):
        integrated_noise(f, np.ones(41), 1e4, 1e6)
