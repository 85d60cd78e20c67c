import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tournel import rawfile  # noqa: E402

STEP = 20e-9


def function(k):
    """The logic's outputs for vector k = {en, ok, trim2, trim1, trim0}, written from the plan's words."""
    en, ok, code = k >> 4 & 1, k >> 3 & 1, k & 7
    released = en == 1 and ok == 1
    return {"pdb": en, "rst": int(not released), "rstb": int(released),
            **{f"th{i}": int(code > i) for i in range(7)}}


def crossing(t, v, level, after, rising):
    """First time after `after` that v passes level in the given direction."""
    mask = t > after
    tt, vv = t[mask], v[mask]
    above = vv > level if rising else vv < level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if not len(hits):
        sys.exit(f"ctrl_truth: no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.3g} s")
    i = hits[0]
    return tt[i] + (level - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i])


def main():
    plot = rawfile.read(Path(os.environ["SIGNOFF_DIR"]) / "ctrl_truth.raw")[0]
    t = plot["time"].real
    vdd = float(np.mean(plot["v(vdd)"].real))
    errors, worst = 0, 0.0
    for k in range(32):
        at = k * STEP + 0.9 * STEP
        for name, want in function(k).items():
            v = float(np.interp(at, t, plot[f"v({name})"].real))
            good = v > 0.8 * vdd if want else v < 0.2 * vdd
            worst = max(worst, abs(vdd - v) if want else abs(v))
            if not good:
                errors += 1
                print(f"vector {k:05b}: {name} = {v:.3f} V, {want} expected")
    half = vdd / 2
    # vector 23 to 24: ok rises with en high, the release
    t_ok = crossing(t, plot["v(ok)"].real, half, 23.5 * STEP, True)
    t_rstb = crossing(t, plot["v(rstb)"].real, half, 23.5 * STEP, True)
    t_rst = crossing(t, plot["v(rst)"].real, half, 23.5 * STEP, False)
    # vector 31 to power-down: en falls
    t_en = crossing(t, plot["v(en)"].real, half, 31.5 * STEP, False)
    t_short = crossing(t, plot["v(rst)"].real, half, 31.5 * STEP, True)
    print(f"errors = {errors}")
    # the largest distance of an output from its rail at the end of a vector
    print(f"worst_level_mv = {worst * 1e3:.4g}")
    print(f"t_release_rstb_ns = {(t_rstb - t_ok) * 1e9:.4g}")
    print(f"t_release_rst_ns = {(t_rst - t_ok) * 1e9:.4g}")
    print(f"t_short_ns = {(t_short - t_en) * 1e9:.4g}")


if __name__ == "__main__":
    main()
