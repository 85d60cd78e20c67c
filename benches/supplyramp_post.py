import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tournel import extract, rawfile  # noqa: E402

# the specification's lowest supply; the ramp reaches it at 9 us, at ss_cold its final value
VDD_MIN = 1.62


def main():
    plot = rawfile.read(Path(os.environ["SIGNOFF_DIR"]) / "supplyramp.raw")[0]
    t = np.asarray(plot["time"], dtype=float)
    vdd = np.asarray(plot["v(vdd)"], dtype=float)
    vp, vn = np.asarray(plot["v(outp)"], dtype=float), np.asarray(plot["v(outn)"], dtype=float)
    rstb = np.asarray(plot["v(xf.xcore.rstb)"], dtype=float)
    # within 1 mV, so that a ramp ending at 1.62 v counts as reaching it
    up = np.nonzero(vdd >= VDD_MIN - 1e-3)[0]
    if len(up) == 0:
        sys.exit("supplyramp: vdd never reaches 1.62 V")
    t0 = float(t[up[0]])
    if rstb[-1] < 0.5 * vdd[-1]:
        sys.exit("supplyramp: the capacitors are still held in reset at the end of the record")
    # the release: rstb's last rise through half the supply
    above = rstb >= 0.5 * vdd
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    # none: released from the start, never held in reset
    k = int(rises[-1]) + 1 if len(rises) else 0
    t_rel = float(t[k])
    t_cm = extract.settling_time(t, 0.5 * (vp + vn), tol=0.020, t0=t0, allow_inside=True)
    t_dm = extract.settling_time(t, vp - vn, tol=0.005, t0=t0, allow_inside=True)
    print(f"t_settle_us = {max(t_cm, t_dm, t_rel - t0) * 1e6:.6g}")
    print(f"t_cm_us = {t_cm * 1e6:.6g}")
    print(f"t_dm_us = {t_dm * 1e6:.6g}")
    print(f"release_from_vddmin_us = {(t_rel - t0) * 1e6:.6g}")
    print(f"vdd_at_release_v = {vdd[k]:.6g}")


if __name__ == "__main__":
    main()
