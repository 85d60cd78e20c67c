import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tournel_ctrl.sv", ROOT / "rtl" / "tb_tournel_ctrl.sv"]
FIGURES = ("checks", "low_checks", "failures", "unknown_outputs")


def run(cmd, folder, log):
    done = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"ctrl_sim: {cmd[0]} failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def parse(text):
    """The bench's counts; a run that did not reach its end, or lost a count, is an error."""
    if not re.search(r"(?m)^tb_tournel_ctrl done$", text):
        sys.exit("ctrl_sim: the bench did not reach its end")
    found = {}
    for name in FIGURES:
        hits = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(hits) != 1:
            sys.exit(f"ctrl_sim: {name} printed {len(hits)} times")
        found[name] = int(hits[0])
    if found["checks"] == 0 or found["low_checks"] == 0:
        sys.exit("ctrl_sim: the bench made no checks")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_sim"))
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "tb.vvp", *map(str, SOURCES)],
        folder, folder / "iverilog.log")
    out = run(["vvp", "-n", "tb.vvp"], folder, folder / "vvp.log")
    for line in out.splitlines():
        if line.startswith(("mismatch:", "unknown:")):
            print(line)
    for name, value in parse(out).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
