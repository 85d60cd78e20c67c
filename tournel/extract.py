"""Figure extractors of the Tournel signoff rows: pure numpy/scipy functions on simulated waveforms.

Each function either returns the figure it measured or raises `ExtractError` (a `ValueError`). None of them
returns a default, a clipped value or a number it did not find: an undecided measurement is an error, never a
pass.

Units are SI throughout (Hz, s, V) except where a name says otherwise (`_dbc`, `_uvrms`).
"""

from __future__ import annotations

from typing import NamedTuple, Optional

import numpy as np
from scipy.interpolate import CubicSpline

__all__ = [
    "ExtractError",
    "passband_edge",
    "passband_ripple",
    "settling_time",
    "WakeDetail",
    "wake_detail",
    "wake_time",
    "Harmonics",
    "hd3",
    "integrated_noise",
]


# numpy 2 renamed trapz to trapezoid; take whichever this numpy has.
_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class ExtractError(ValueError):
    """A figure could not be measured from the data given."""


# Relative slack allowed when a band edge meets the end of a sweep: ngspice writes 1e4 as
# 9.999999999999998e+03, and such a sweep must still count as covering 10 kHz.
_EDGE_RTOL = 1e-9


# ----------------------------------------------------------------------------------------------------------
# Input checks
def _vector(x, name: str, dtype=float) -> np.ndarray:
    if dtype is float and np.iscomplexobj(x):
        raise ExtractError(f"{name} is complex where a real vector is expected")
    try:
        arr = np.asarray(x, dtype=dtype)
    except (TypeError, ValueError) as exc:
        raise ExtractError(f"{name} is not a numeric vector: {exc}") from None
    if arr.ndim != 1:
        raise ExtractError(f"{name} must be one-dimensional, has shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise ExtractError(f"{name} holds NaN or inf")
    return arr


def _same_length(n: int, **vectors: np.ndarray) -> None:
    for name, v in vectors.items():
        if len(v) != n:
            raise ExtractError(f"{name} has {len(v)} points, expected {n}")


def _frequency(freq, name: str = "freq", min_points: int = 2) -> np.ndarray:
    if np.iscomplexobj(freq):
        if np.any(np.imag(freq)):
            raise ExtractError(f"{name} has an imaginary part")
        freq = np.real(freq)
    f = _vector(freq, name)
    if len(f) < min_points:
        raise ExtractError(f"{name} has {len(f)} points, at least {min_points} are needed")
    if np.any(f <= 0):
        raise ExtractError(f"{name} must be positive (a log sweep), its lowest point is {f.min():g}")
    if np.any(np.diff(f) <= 0):
        raise ExtractError(f"{name} must increase strictly")
    return f


def _time(t, name: str = "t", min_points: int = 3) -> np.ndarray:
    t = _vector(t, name)
    if len(t) < min_points:
        raise ExtractError(f"{name} has {len(t)} points, at least {min_points} are needed")
    if np.any(np.diff(t) < 0):
        raise ExtractError(f"{name} must not decrease")
    if t[-1] <= t[0]:
        raise ExtractError(f"{name} spans no time")
    return t


def _gain_db(freq, h) -> tuple:
    f = _frequency(freq, min_points=3)
    h = _vector(h, "h", dtype=complex)
    _same_length(len(f), h=h)
    mag = np.abs(h)
    if mag[0] <= 0:
        raise ExtractError("|H| at the first (DC reference) point is zero")
    if np.any(mag <= 0):
        raise ExtractError("|H| is zero at some frequency; its gain in dB is undefined")
    return f, 20.0 * np.log10(mag / mag[0])


# ----------------------------------------------------------------------------------------------------------
# Frequency response
def passband_edge(freq, h, ripple_db: float = 0.5, *, max_step_decades: float = 0.01) -> float:
    """Passband edge in Hz: the LAST frequency where the gain against DC crosses -ripple_db going down.

    `h` is the complex (differential) response at `freq` (Hz, strictly increasing). The DC reference is the
    first point, which must lie at least 100x below the edge found. The crossing is interpolated linearly in
    dB against log f. Raises ExtractError if the gain never crosses -ripple_db going down, or if the sweep
    ends with the gain still at or above -ripple_db (the edge may lie beyond the sweep).

    Linear interpolation is only as good as the sweep is dense where the gain curves at the edge: on the
    0.5 dB third-order Chebyshev it errs by up to 7% at 10 points a decade, 1.8% at 20, 0.28% at 50 and
    0.07% at 100. The two points around the crossing must therefore lie at most `max_step_decades` apart
    (default 0.01 decade, i.e. `ac dec 100` or denser), otherwise ExtractError is raised.
    """
    if not (np.isfinite(ripple_db) and ripple_db > 0):
        raise ExtractError(f"ripple_db must be a positive number, got {ripple_db!r}")
    if not (np.isfinite(max_step_decades) and max_step_decades > 0):
        raise ExtractError(f"max_step_decades must be positive, got {max_step_decades!r}")
    f, g = _gain_db(freq, h)
    level = -float(ripple_db)
    if g[-1] >= level:
        raise ExtractError(
            f"the sweep ends at {f[-1]:g} Hz with the gain at {g[-1]:.3f} dB, not below {level} dB: "
            "the edge is not inside the sweep"
        )
    down = np.nonzero((g[:-1] >= level) & (g[1:] < level))[0]
    if len(down) == 0:
        raise ExtractError(f"the gain never crosses {level} dB going down (it starts at or below it)")
    i = int(down[-1])
    x0, x1 = np.log10(f[i]), np.log10(f[i + 1])
    if x1 - x0 > max_step_decades * (1 + 1e-6):
        raise ExtractError(
            f"the sweep steps {x1 - x0:.4f} decade across the edge ({f[i]:g} to {f[i + 1]:g} Hz), more than "
            f"{max_step_decades} decade: too coarse to place the edge (sweep at least "
            f"{int(np.ceil(1 / max_step_decades))} points a decade there)"
        )
    frac = (g[i] - level) / (g[i] - g[i + 1])
    edge = float(10.0 ** (x0 + frac * (x1 - x0)))
    if f[0] * 100.0 > edge * (1 + _EDGE_RTOL):
        raise ExtractError(
            f"the DC reference point {f[0]:g} Hz is not 100x below the edge {edge:g} Hz; start the sweep lower"
        )
    return edge


def passband_ripple(freq, h, f_edge: float) -> float:
    """Passband ripple in dB: max minus min of the gain (dB) from the first point up to f_edge.

    The gain at f_edge itself is included, interpolated linearly in dB against log f.
    """
    f, g = _gain_db(freq, h)
    if not np.isfinite(f_edge):
        raise ExtractError(f"f_edge is not finite: {f_edge!r}")
    if not (f[0] < f_edge <= f[-1] * (1 + _EDGE_RTOL)):
        raise ExtractError(f"f_edge {f_edge:g} Hz is not inside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    f_edge = min(float(f_edge), float(f[-1]))
    inside = g[f <= f_edge]
    g_edge = float(np.interp(np.log10(f_edge), np.log10(f), g))
    band = np.append(inside, g_edge)
    return float(band.max() - band.min())


# ----------------------------------------------------------------------------------------------------------
# Time domain
def _record_window(t: np.ndarray, y: np.ndarray, start: float) -> tuple:
    """Samples from `start` on, with the value at `start` interpolated in front."""
    k = int(np.searchsorted(t, start, side="right"))
    y_start = float(np.interp(start, t, y))
    return np.concatenate(([start], t[k:])), np.concatenate(([y_start], y[k:]))


def _time_mean(t: np.ndarray, y: np.ndarray) -> float:
    span = t[-1] - t[0]
    if span <= 0:
        return float(np.mean(y))
    return float(_trapezoid(y, t) / span)


def settling_time(t, y, final: Optional[float] = None, *, tol: float, t0: float = 0.0,
                  allow_inside: bool = False, min_settled_fraction: float = 0.5) -> float:
    """Settling time in s, measured from t0: when y enters final +/- tol for good (its last exit, interpolated).

    `final` defaults to the time average of y over the last 2% of the record [t0, t_end]. The last 5% of the
    record must itself lie within tol/2 of final, otherwise the waveform has not settled and ExtractError is
    raised (undecided is an error, never a pass); so is a record that ends outside the band. The waveform
    must also stay settled for at least `min_settled_fraction` of the record after t0 (default: it settles
    in the first half), so that a record cut short cannot pass on a final value it never reached. A
    waveform that never leaves the band after t0 raises too, unless `allow_inside` is set, in which case it
    settles at 0.

    Not detected: a drift slow enough to move less than tol/2 over the last 5% of the record.
    """
    t = _time(t)
    y = _vector(y, "y")
    _same_length(len(t), y=y)
    if not (np.isfinite(tol) and tol > 0):
        raise ExtractError(f"tol must be a positive number, got {tol!r}")
    if not np.isfinite(t0):
        raise ExtractError(f"t0 is not finite: {t0!r}")
    if not (0.0 <= min_settled_fraction < 1.0):
        raise ExtractError(f"min_settled_fraction must lie in [0, 1), got {min_settled_fraction!r}")
    if not (t[0] <= t0 < t[-1]):
        raise ExtractError(f"t0 = {t0:g} s is not inside the record ({t[0]:g} to {t[-1]:g} s)")
    tw, yw = _record_window(t, y, t0)
    span = tw[-1] - tw[0]
    if final is None:
        tf, yf = _record_window(tw, yw, tw[-1] - 0.02 * span)
        final = _time_mean(tf, yf)
    elif not np.isfinite(final):
        raise ExtractError(f"final is not finite: {final!r}")
    err = yw - float(final)

    if abs(err[-1]) > tol:
        raise ExtractError(
            f"the record ends {err[-1]:+.4g} from final, outside +/- {tol:g}: the waveform has not settled"
        )
    _, e_tail = _record_window(tw, err, tw[-1] - 0.05 * span)
    worst = float(np.max(np.abs(e_tail)))
    if worst > tol / 2:
        raise ExtractError(
            f"the last 5% of the record strays {worst:.4g} from final, more than tol/2 = {tol / 2:g}: "
            "not settled yet (lengthen the record)"
        )
    outside = np.nonzero(np.abs(err) > tol)[0]
    if len(outside) == 0:
        if allow_inside:
            return 0.0
        raise ExtractError(
            f"the waveform never leaves final +/- {tol:g} after t0: nothing settles (wrong signal or t0?)"
        )
    i = int(outside[-1])  # last sample outside; sample i+1 exists and is inside (the record ends inside)
    e0, e1 = err[i], err[i + 1]
    edge = tol if e0 > 0 else -tol
    frac = (e0 - edge) / (e0 - e1)
    ts = tw[i] + frac * (tw[i + 1] - tw[i])
    if tw[-1] - ts < min_settled_fraction * span:
        raise ExtractError(
            f"it settles {ts - t0:.4g} s after t0 but the record stays settled only {tw[-1] - ts:.4g} s "
            f"afterwards, less than {min_settled_fraction:g} of the record: lengthen the record"
        )
    return float(ts - t0)


def _first_rising(t: np.ndarray, x: np.ndarray, level: float, after: Optional[float] = None) -> Optional[float]:
    """Time of the first crossing of `level` going up (at or after `after`), interpolated; None if none."""
    up = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    for i in up:
        tc = t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])
        if after is None or tc >= after:
            return float(tc)
    return None


def _last_rising(t: np.ndarray, x: np.ndarray, level: float) -> Optional[float]:
    up = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    if len(up) == 0:
        return None
    i = int(up[-1])
    return float(t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i]))


class WakeDetail(NamedTuple):
    """Wake-up measurement; every time in s from EN rising except t_en (absolute)."""

    t_wake: float
    t_en: float
    t_cm: float
    t_dm: float
    t_release: Optional[float]


def wake_detail(t, vp, vn, en, released=None, t_end: Optional[float] = None, cm_tol: float = 0.020,
                dm_tol: float = 0.005, *, min_swing: float = 0.5,
                release_level: Optional[float] = None, min_settled_fraction: float = 0.5) -> WakeDetail:
    """Wake-up time and its parts; see `wake_time`."""
    t = _time(t)
    vp, vn, en = _vector(vp, "vp"), _vector(vn, "vn"), _vector(en, "en")
    _same_length(len(t), vp=vp, vn=vn, en=en)
    rel = None
    if released is not None:
        rel = _vector(released, "released")
        _same_length(len(t), released=rel)
    if t_end is not None:
        if not (np.isfinite(t_end) and t[0] < t_end <= t[-1]):
            raise ExtractError(f"t_end = {t_end!r} is not inside the record ({t[0]:g} to {t[-1]:g} s)")
        k = int(np.searchsorted(t, t_end, side="right"))
        t, vp, vn, en = t[:k], vp[:k], vn[:k], en[:k]
        rel = None if rel is None else rel[:k]
        if len(t) < 3:
            raise ExtractError("fewer than 3 samples before t_end")

    lo, hi = float(en.min()), float(en.max())
    if hi - lo < min_swing:
        raise ExtractError(f"EN swings only {hi - lo:.3g} V (less than {min_swing} V): it never toggles")
    mid = 0.5 * (lo + hi)
    t_en = _first_rising(t, en, mid)
    if t_en is None:
        raise ExtractError("EN never rises through half its swing")

    cm = 0.5 * (vp + vn)
    dm = vp - vn
    try:
        t_cm = settling_time(t, cm, tol=cm_tol, t0=t_en, allow_inside=True,
                             min_settled_fraction=min_settled_fraction)
    except ExtractError as exc:
        raise ExtractError(f"output common mode: {exc}") from None
    try:
        t_dm = settling_time(t, dm, tol=dm_tol, t0=t_en, allow_inside=True,
                             min_settled_fraction=min_settled_fraction)
    except ExtractError as exc:
        raise ExtractError(f"differential output: {exc}") from None

    t_rel = None
    if rel is not None:
        # Mid-rail: EN swings rail to rail, so its midpoint is mid-rail unless the caller says otherwise.
        level = mid if release_level is None else float(release_level)
        last = _last_rising(t, rel, level)
        if last is None or last < t_en:
            raise ExtractError("reset never released: the release signal does not rise through mid-rail after EN")
        if rel[-1] < level:
            raise ExtractError("reset asserted again at the end of the record: the filter is held in reset")
        t_rel = last - t_en
    t_wake = max(t_cm, t_dm, t_rel if t_rel is not None else 0.0)
    return WakeDetail(float(t_wake), float(t_en), float(t_cm), float(t_dm), t_rel)


def wake_time(t, vp, vn, en, released=None, t_end: Optional[float] = None, cm_tol: float = 0.020,
              dm_tol: float = 0.005, *, min_swing: float = 0.5,
              release_level: Optional[float] = None, min_settled_fraction: float = 0.5) -> float:
    """Wake-up time in s from EN rising.

    EN rising is the first crossing of `en` through half its swing (it must swing at least `min_swing` V).
    t_wake is the latest of: the settling of the output common mode (vp+vn)/2 to within `cm_tol` of its
    final value, the settling of the differential output vp-vn to within `dm_tol` of its final value, and,
    when `released` is given (a reset-switch control such as rstb), the last time it crosses mid-rail going
    high, all measured from EN rising. Mid-rail is half of EN's swing unless `release_level` is given. A
    release waveform that never rises after EN, or that ends low, raises ExtractError: the row must not pass
    while the filter is held in reset. `t_end` cuts the record there (e.g. before a later stimulus).

    Each settling follows `settling_time`: final is the mean of the last 2% of the record after EN, the last
    5% must lie within half the tolerance, and the outputs must stay settled for `min_settled_fraction` of
    the record after EN, so a bench must run at least twice the wake time past EN (e.g. 5 us for a 1.5 us
    limit). An output that never leaves its band counts as settled at EN.
    """
    return wake_detail(t, vp, vn, en, released, t_end, cm_tol, dm_tol, min_swing=min_swing,
                       release_level=release_level, min_settled_fraction=min_settled_fraction).t_wake


# ----------------------------------------------------------------------------------------------------------
# Distortion
class Harmonics(NamedTuple):
    hd3_dbc: float
    hd2_dbc: float
    fund_amp: float  # peak amplitude of the fundamental, in the unit of y


def hd3(t, y, f0: float, periods: int, dt: Optional[float] = None, *, points_per_period: int = 512) -> Harmonics:
    """Third (and second) harmonic of a tone at f0, in dBc, from the last `periods` whole periods.

    The uneven time steps of a transient are resampled by cubic spline onto a uniform grid holding a whole
    number of samples in exactly `periods` periods: the step is `dt` (rounded so the window stays coherent)
    or 1/(f0 * points_per_period), with at least 256 points a period. The spectrum is then taken with a
    rectangular window, which is exact for a coherent record. Raises ExtractError if the record is shorter
    than the periods asked.
    """
    t = _time(t, min_points=4)
    y = _vector(y, "y")
    _same_length(len(t), y=y)
    if not (np.isfinite(f0) and f0 > 0):
        raise ExtractError(f"f0 must be a positive frequency, got {f0!r}")
    if int(periods) != periods or periods < 1:
        raise ExtractError(f"periods must be a whole number of at least 1, got {periods!r}")
    periods = int(periods)
    span = periods / f0
    t_stop = float(t[-1])
    t_start = t_stop - span
    if t_start < t[0] - _EDGE_RTOL * span:
        raise ExtractError(
            f"the record ({t[-1] - t[0]:g} s) is shorter than the {periods} periods asked ({span:g} s)"
        )
    t_start = max(t_start, float(t[0]))
    if dt is None:
        if points_per_period < 256:
            raise ExtractError("points_per_period must be at least 256")
        n = periods * int(points_per_period)
    else:
        if not (np.isfinite(dt) and dt > 0):
            raise ExtractError(f"dt must be a positive step, got {dt!r}")
        n = int(round(span / dt))
        if n < 256 * periods:
            raise ExtractError(f"dt = {dt:g} s gives fewer than 256 points a period")
    # Keep the samples of the window plus a few either side so the spline sees the curve's slope there.
    k0 = max(int(np.searchsorted(t, t_start, side="right")) - 3, 0)
    tk, yk = t[k0:], y[k0:]
    keep = np.concatenate(([True], np.diff(tk) > 0))  # a spline needs strictly increasing abscissae
    tk, yk = tk[keep], yk[keep]
    if len(tk) < 4:
        raise ExtractError("too few distinct samples in the analysed periods")
    grid = t_start + np.arange(n) * (span / n)
    yu = CubicSpline(tk, yk)(grid)
    spec = np.fft.rfft(yu) * (2.0 / n)
    if 3 * periods >= len(spec):
        raise ExtractError("the grid is too coarse for the third harmonic")
    a1, a2, a3 = (abs(spec[k * periods]) for k in (1, 2, 3))
    if not a1 > 0:
        raise ExtractError("no fundamental at f0 in the record")
    if not (a2 > 0 and a3 > 0):
        raise ExtractError("a harmonic is exactly zero: below the numerical floor, not measurable")
    return Harmonics(float(20 * np.log10(a3 / a1)), float(20 * np.log10(a2 / a1)), float(a1))


# ----------------------------------------------------------------------------------------------------------
# Noise
_PSD_UNITS = {"v^2/hz": "psd", "v2/hz": "psd", "psd": "psd",
              "v/sqrt(hz)": "asd", "v/rthz": "asd", "v/rt(hz)": "asd", "asd": "asd"}


def integrated_noise(freq, spectrum, f1: float, f2: float, *, units: str = "V/sqrt(Hz)") -> float:
    """Noise integrated from f1 to f2, in uVrms.

    `spectrum` is a noise density at `freq`: `units="V/sqrt(Hz)"` for ngspice's onoise_spectrum, or
    `units="V^2/Hz"` for a power spectral density. It is integrated as a power (V^2) with trapezoids on
    log-spaced points, i.e. trapezoids of S(f)*f against ln f, which is exact for 1/f noise and within
    h^2/12 for white noise (h the log step: 0.4% at 10 points a decade). The band edges are interpolated
    linearly in log-log. Raises ExtractError if the band is not inside the sweep.
    """
    kind = _PSD_UNITS.get(str(units).replace(" ", "").lower())
    if kind is None:
        raise ExtractError(f"unknown units {units!r}: use 'V/sqrt(Hz)' or 'V^2/Hz'")
    f = _frequency(freq)
    if np.iscomplexobj(spectrum):
        if np.any(np.imag(spectrum)):
            raise ExtractError("spectrum has an imaginary part; give a real noise density")
        spectrum = np.real(spectrum)
    s = _vector(spectrum, "spectrum")
    _same_length(len(f), spectrum=s)
    if np.any(s < 0):
        raise ExtractError("spectrum has negative values")
    psd = s * s if kind == "asd" else s
    if not (np.isfinite(f1) and np.isfinite(f2) and 0 < f1 < f2):
        raise ExtractError(f"the band must satisfy 0 < f1 < f2, got {f1!r}, {f2!r}")
    if f1 < f[0] * (1 - _EDGE_RTOL) or f2 > f[-1] * (1 + _EDGE_RTOL):
        raise ExtractError(f"the band {f1:g} to {f2:g} Hz is not inside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    f1, f2 = max(f1, float(f[0])), min(f2, float(f[-1]))
    if np.any(psd <= 0):
        # Zero density: log-log interpolation is undefined; fall back to linear at the edges only.
        p1, p2 = np.interp([f1, f2], f, psd)
    else:
        lp = np.interp(np.log([f1, f2]), np.log(f), np.log(psd))
        p1, p2 = np.exp(lp)
    inner = (f > f1) & (f < f2)
    fb = np.concatenate(([f1], f[inner], [f2]))
    pb = np.concatenate(([p1], psd[inner], [p2]))
    v2 = float(_trapezoid(pb * fb, np.log(fb)))
    return float(np.sqrt(v2) * 1e6)
