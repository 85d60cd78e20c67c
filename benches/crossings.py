import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
CORNERS = ["ss_rclow", "ff_rchigh", "ff_hot_lowv", "ss_cold_highv"]
# each block's shortest bench and the figures kept from it; cm stands for the capacitor banks and the channel
BENCHES = {
    "amp": ["idd_ua", "adc_db", "ugb_mhz", "pm_deg", "gain_at_180_db", "cm_err_mv"],
    "rail": ["pm_deg", "vdda_v", "headroom_v", "t_settle_us"],
    "bias": ["t_ok_us", "vcm_v", "iset_ua", "ipd_na"],
    "cm": ["vocm_err_mv"],
}


def run(bench, corner):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True)
    line = next((l for l in done.stdout.splitlines() if l.startswith(f"{bench} {corner}:")), None)
    if done.returncode != 0 or line is None:
        sys.exit(f"crossings: {bench} at {corner} did not run:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return dict(re.findall(r"(\w+)=([-+\deE.]+)", line.split(":", 1)[1]))


def main():
    rows = []
    for bench, keys in BENCHES.items():
        for corner in CORNERS:
            got = run(bench, corner)
            missing = [k for k in keys if k not in got]
            if missing:
                sys.exit(f"crossings: {bench} at {corner} printed no {missing}")
            rows.append((bench, corner, ", ".join(f"{k} {float(got[k]):.4g}" for k in keys)))
    text = [f"# Crossings", "",
            f"Written by `make crossings` (benches/crossings.py) on {date.today()}: each block's shortest bench once",
            "at the four corners between the locked ones, schematic netlists (benches/crossings.toml).", "",
            "| bench | corner | figures |", "|---|---|---|"]
    text += [f"| {b} | {c} | {f} |" for b, c, f in rows]
    (ROOT / "doc/crossings.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
