"""The Verilog-A model's table and fits: the ladder's nominal R and C, and the amplifier's parameters from
its simulated two-port admittances and its large-signal transfer.

The amplifier of model/tournel.va, in differential (half-circuit) admittances at its pins, vin = inp - inn and
vout = outp - outn (outp follows inn through three inverting stages, so vout = +A vin; an integrator takes its
p side at inn, and there each half inverts):

    inner stages   x = av h(s) vin, h = (1 + s/wz)/(1 + s/wp)
    input          i_in  = s cf (vin - x)                                 y11 = s cf (1 - av h)
    output         i_out = -gm x + (go + s co) vout + i_clip(vout)        y21 = -gm av h, y22 = go + s co
    clip           i_clip = gclip vsoft (softplus((v - vsw)/vsoft) - softplus((-v - vsw)/vsoft))

Every fit raises `ModelFitError` (a ValueError) when the data cannot give a meaningful parameter; none
returns a default.
"""

from __future__ import annotations

import math
from typing import Dict, NamedTuple

import numpy as np
from scipy.optimize import least_squares

from . import trim

__all__ = [
    "ModelFitError",
    "LADDER",
    "RES_WIDTH_UM",
    "RES_HEAD_OHMS",
    "RES_SHEET_OHMS_PER_UM",
    "ladder_resistors",
    "ladder_capacitors",
    "resistor_length_um",
    "WIDE_EDGE_MHZ",
    "KEPT_FRACTION",
    "choose_wide_code",
    "Amplifier",
    "fit_small_signal",
    "card",
    "fit_transconductance",
    "fit_miller",
    "fit_output",
    "softplus",
    "clip_current",
    "dc_output",
    "fit_clip",
    "capacitance_at",
    "edge_error_pct",
    "tone_amplitudes",
]


class ModelFitError(ValueError):
    """A model parameter cannot be fitted from the data given."""


# The specification's ladder: 0.5 dB Chebyshev C1-L2-C3, ripple edge f0, terminations r, integrator 1 scaled
# by a1 and integrator 2 by a2 (architecture, block diagram).
LADDER = {"f0": 1e6, "g1": 1.5963, "g2": 1.0967, "r": 20e3, "a1": 0.75, "a2": 0.55}

# res_high_po at 1.41 um, a width the kit draws, at tt and 27 C: the heads and the body's sheet, from two lengths
# simulated on the kit (the reshead bench); spice/tournel_core.spice draws to them
RES_WIDTH_UM = 1.41
RES_HEAD_OHMS = 277.89
RES_SHEET_OHMS_PER_UM = 230.31


def ladder_resistors(r=LADDER["r"], a1=LADDER["a1"], a2=LADDER["a2"]) -> Dict[str, float]:
    """Each resistor of one side of the ladder, ohms (the names of model/tournel.va)."""
    return {
        "rin": r / (2 * a1),   # y1 = -(2 a1 vin + y1 + (a1/a2) y2)/(s C1 R)
        "r11": r,
        "r12": r * a2 / a1,
        "r21": r * a1 / a2,    # y2 = (a2/a1 y1 + a2 y3)/(s C2 R)
        "r23": r / a2,
        "r32": r * a2,         # y3 = -(y2/a2 + y3)/(s C3 R)
        "r33": r,
    }


def ladder_capacitors(f0=LADDER["f0"], g1=LADDER["g1"], g2=LADDER["g2"], r=LADDER["r"]) -> Dict[str, float]:
    """Each integrating capacitor at the centre code, farads: c = g/(2 pi f0 r)."""
    w0 = 2 * math.pi * f0
    return {"c1": g1 / (w0 * r), "c2": g2 / (w0 * r), "c3": g1 / (w0 * r)}


def resistor_length_um(ohms: float) -> float:
    """Length of a res_high_po RES_WIDTH_UM wide of `ohms` at tt and 27 C."""
    length = (ohms - RES_HEAD_OHMS) / RES_SHEET_OHMS_PER_UM
    if not length > 0:
        raise ModelFitError(f"{ohms:g} ohm is less than the heads' {RES_HEAD_OHMS:g} ohm")
    return length


# the wide mode (pin bw): each bank's kept half alone integrates, its own code chosen for this edge
WIDE_EDGE_MHZ = 2.0
# the banks are not split yet: equal halves until the revised amplifier's model sets the kept fraction
KEPT_FRACTION = 0.5


def choose_wide_code(edges_mhz) -> int:
    """The wide mode's code from its edge (MHz) at every code, as the narrow code is chosen for 1 MHz."""
    return trim.choose_code(edges_mhz, target=WIDE_EDGE_MHZ)


class Amplifier(NamedTuple):
    av: float      # inner stages' dc gain
    fp: float      # their pole, Hz
    fz: float      # their zero, Hz
    gm: float      # output transconductance, S
    go: float      # output conductance, S
    co: float      # output capacitance, F
    cf: float      # miller capacitor, F
    vsw: float     # differential output swing, V
    vsoft: float   # softness of the clip, V
    gclip: float   # clip conductance, S

    def dc_gain(self, gl: float) -> float:
        """Differential dc gain into a load of conductance gl a side."""
        return self.gm * self.av / (self.go + gl)


def _band(freq, y, fmax: float, name: str):
    f = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape:
        raise ModelFitError(f"{name}: frequency and admittance must be vectors of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ModelFitError(f"{name}: the data hold NaN or inf")
    keep = (f > 0) & (f <= fmax)
    if np.count_nonzero(keep) < 5:
        raise ModelFitError(f"{name}: fewer than 5 points up to {fmax:g} Hz")
    return 2 * math.pi * f[keep], y[keep]


def _lstsq_complex(columns, target):
    """Real coefficients k of sum(k_i columns_i) = target in least squares over real and imaginary parts."""
    a = np.stack(columns, axis=1)
    k, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([target.real, target.imag]), rcond=None)
    return k


def fit_transconductance(freq, y21, fmax: float):
    """(gm av, fp, fz in Hz) of y21 = -gm av (1 + s/wz)/(1 + s/wp) up to fmax, by Levy's linearisation:
    -y21 = g + s g/wz + s (-y21) (-1/wp), linear in g, g/wz and 1/wp."""
    w, y = _band(freq, y21, fmax, "y21")
    g, g_wz, inv_wp = _lstsq_complex([np.ones_like(w, dtype=complex), 1j * w, 1j * w * y], -y)
    if not (g > 0 and inv_wp > 0 and g_wz > 0):
        raise ModelFitError(f"y21 is not an inverting transconductance with a pole and a zero "
                            f"(g {g:g}, g/wz {g_wz:g}, 1/wp {inv_wp:g})")
    fp, fz = 1 / inv_wp / (2 * math.pi), g / g_wz / (2 * math.pi)
    if not fz > fp:
        raise ModelFitError(f"y21's zero ({fz:g} Hz) is not above its pole ({fp:g} Hz)")
    return g, fp, fz


def fit_miller(freq, y11, fp: float, fz: float, fmax: float):
    """(cf, av) of y11 = s cf (1 - av (1 + s/wz)/(1 + s/wp)), wp and wz from y21, up to fmax (linear in cf and
    cf av)."""
    if not (np.isfinite(fp) and np.isfinite(fz) and 0 < fp < fz):
        raise ModelFitError(f"the pole and zero must be positive frequencies, pole first: {fp!r}, {fz!r}")
    w, y = _band(freq, y11, fmax, "y11")
    h = (1 + 1j * w / (2 * math.pi * fz)) / (1 + 1j * w / (2 * math.pi * fp))
    cf, cf_av = _lstsq_complex([np.ones_like(w, dtype=complex), -h], y / (1j * w))
    if not (cf > 0 and cf_av > cf):
        raise ModelFitError(f"y11 shows no miller capacitor with inner gain above 1 (cf {cf:g}, cf av {cf_av:g})")
    return cf, cf_av / cf


def fit_output(freq, y22, fmax: float):
    """(go, co) of y22 = go + s co up to fmax."""
    w, y = _band(freq, y22, fmax, "y22")
    go, co = _lstsq_complex([np.ones_like(w, dtype=complex), 1j * w], y)
    if co < 0:
        raise ModelFitError(f"y22 has a negative output capacitance ({co:g} F)")
    return go, co


def fit_small_signal(freq, y11, y21, y22, fmax: float) -> Amplifier:
    """The amplifier's two-port up to fmax with no clip fitted: gclip 0, vsw and vsoft None (left off the card)."""
    gm0, fp, fz = fit_transconductance(freq, y21, fmax)
    cf, av = fit_miller(freq, y11, fp, fz, fmax)
    go, co = fit_output(freq, y22, fmax)
    return Amplifier(av=av, fp=fp, fz=fz, gm=gm0 / av, go=go, co=co, cf=cf, vsw=None, vsoft=None, gclip=0.0)


def card(amp: Amplifier, values: Dict[str, float], bw: float = 1.0) -> Dict[str, float]:
    """The parameters of model/tournel.va's .model card: the ladder's R and C (each bank whole, at its code), the
    share bw of each bank that integrates, and the amplifier's; an amplifier with no clip leaves vsw and vsoft off
    the card, where gclip 0 makes them act on nothing."""
    if not (isinstance(bw, (int, float)) and 0 < bw <= 1):
        raise ModelFitError(f"bw is the share of a bank that integrates, in (0, 1]: {bw!r}")
    wanted = [*ladder_resistors(), *ladder_capacitors()]
    missing = [name for name in wanted if name not in values]
    if missing or set(values) - set(wanted):
        raise ModelFitError(f"the ladder's values must be exactly {wanted}: missing {missing}, "
                            f"unknown {sorted(set(values) - set(wanted))}")
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelFitError(f"{name} = {value!r} is not a positive value")
    parameters = {name: float(values[name]) for name in wanted} | {"bw": float(bw)}
    for name, value in amp._asdict().items():
        if value is None:
            if amp.gclip != 0 or name not in ("vsw", "vsoft"):
                raise ModelFitError(f"the amplifier's {name} was not fitted")
            continue
        parameters[name] = float(value)
    return parameters


def softplus(x):
    """ln(1 + e^x) without overflow, as model/tournel.va writes it."""
    x = np.asarray(x, dtype=float)
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def clip_current(v, vsw: float, vsoft: float, gclip: float):
    """The output clip of model/tournel.va: odd, exponentially small inside +/- vsw, gclip past it."""
    v = np.asarray(v, dtype=float)
    return gclip * vsoft * (softplus((v - vsw) / vsoft) - softplus((-v - vsw) / vsoft))


def dc_output(vin, gm0: float, g: float, vsw: float, vsoft: float, gclip: float, iterations: int = 80):
    """Differential output at dc for the input vin: gm0 vin = g vout + i_clip(vout), g = go + gl > 0, which
    makes the right side monotonic; solved by bisection."""
    if not g > 0:
        raise ModelFitError(f"the output's total conductance must be positive, got {g:g} S")
    target = np.asarray(vin, dtype=float) * gm0
    hi = np.abs(target) / g + 1.0  # the clip only lowers the output below gm0 vin / g
    lo = -hi
    for _ in range(iterations):
        mid = 0.5 * (lo + hi)
        below = g * mid + clip_current(mid, vsw, vsoft, gclip) < target
        lo = np.where(below, mid, lo)
        hi = np.where(below, hi, mid)
    return 0.5 * (lo + hi)


def fit_clip(vin, vout, gm0: float, g: float):
    """(vsw, vsoft, gclip, worst error in V) of the clip from a dc transfer (vin, vout) of the amplifier into
    a load, with gm0 = gm av and g = go + gl from the small-signal fits.

    The sweep must drive the output well past its swing on both sides: at its ends the output must have
    compressed to under a third of the small-signal gain gm0/g."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 10:
        raise ModelFitError("the dc transfer needs at least 10 points of input and output")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ModelFitError("the dc transfer holds NaN or inf")
    if not (gm0 > 0 and g > 0):
        raise ModelFitError(f"gm av {gm0:g} and the total output conductance {g:g} must be positive")
    for end in (np.argmax(vin), np.argmin(vin)):
        if not abs(vout[end]) < abs(vin[end]) * gm0 / g / 3:
            raise ModelFitError(f"the output at {vin[end]:g} V in is {vout[end]:g} V: not clipped, widen the sweep")
    top = float(np.max(np.abs(vout)))

    def parameters(p):
        return p[0] * top, p[1] * top, p[2] * g

    def residual(p):
        return (dc_output(vin, gm0, g, *parameters(p)) - vout) / top

    # the wall no further than 5% past the largest output reached: past it the exponential alone would fit as
    # well, with vsw far beyond any output (1.69 V at tt against 1.06 V reached)
    done = least_squares(residual, x0=[0.9, 0.05, 10.0], bounds=([0.05, 0.002, 0.0], [1.05, 1.0, 1e5]))
    if not done.success:
        raise ModelFitError(f"the clip fit did not converge: {done.message}")
    vsw, vsoft, gclip = parameters(done.x)
    return float(vsw), float(vsoft), float(gclip), float(np.max(np.abs(done.fun)) * top)


def capacitance_at(freq, i, f_at: float) -> float:
    """Capacitance Im(i)/w at f_at (linear in log f between points) of a current i for 1 V across."""
    f = np.asarray(freq, dtype=float)
    i = np.asarray(i, dtype=complex)
    if not (f[0] <= f_at <= f[-1]):
        raise ModelFitError(f"{f_at:g} Hz is outside the sweep")
    c = np.imag(i) / (2 * math.pi * f)
    value = float(np.interp(math.log10(f_at), np.log10(f), c))
    if not value > 0:
        raise ModelFitError(f"capacitance {value:g} F is not positive")
    return value


def edge_error_pct(model_hz: float, transistors_hz: float) -> float:
    """100 (model - transistors) / transistors."""
    if not (transistors_hz > 0 and model_hz > 0):
        raise ModelFitError("both edges must be positive")
    return 100.0 * (model_hz - transistors_hz) / transistors_hz


def tone_amplitudes(t, y, freqs, period: float, points: int):
    """Complex amplitudes (peak, cosine phase) of y at each frequency of `freqs`, from the last `period` s of
    the record, resampled to `points` uniform points; every frequency must be a whole multiple of 1/period.
    Also returns the one-sided spectrum (frequencies, amplitudes) of that window."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t[-1] - t[0] < period * (1 - 1e-9):
        raise ModelFitError("the record is shorter than the window")
    grid = t[-1] - period + np.arange(points) * (period / points)
    samples = np.interp(grid, t, y)
    spec = np.fft.rfft(samples) / points * 2
    spec[0] /= 2
    bins = np.fft.rfftfreq(points, period / points)
    out = []
    for f in freqs:
        k = f * period
        if abs(k - round(k)) > 1e-6:
            raise ModelFitError(f"{f:g} Hz is not a whole number of cycles in the window")
        out.append(spec[int(round(k))])
    return np.array(out), bins, spec
