import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import netlist_to_spice  # noqa: E402

CORNERS = ("slow", "fast")
OUTPUTS = ("pdb", "rst", "rstb", "th0", "th1", "th2", "th3", "th4", "th5", "th6")


def fail(message):
    sys.exit(f"ctrl_flow: {message}")


def need(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path


def slacks(checks):
    """Worst slack of each check over every output at each corner; an output with no path is an error (F15)."""
    found = {}
    for line in checks.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("setup", "hold"):
            check, corner, port, value = words
            if value == "none":
                fail(f"no {check} path to {port} at the {corner} corner: no path is no slack")
            found[(check, corner, port)] = float(value)
    for check in ("setup", "hold"):
        for corner in CORNERS:
            missing = [p for p in OUTPUTS if (check, corner, p) not in found]
            if missing:
                fail(f"{check} at the {corner} corner: no slack for {missing}")
    return {(check, corner): min(found[(check, corner, p)] for p in OUTPUTS)
            for check in ("setup", "hold") for corner in CORNERS}


def counted(checks, key):
    hits = re.findall(rf"(?m)^{key} (\d+)$", checks.read_text())
    if len(hits) != 1:
        fail(f"{key} not in {checks}")
    return int(hits[0])


def metric(path, key):
    data = json.loads(need(path).read_text())
    if key not in data:
        fail(f"{key} not in {path}")
    return data[key]


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)])
    if done.returncode != 0:
        fail(f"flow/run.sh failed ({done.returncode}); its log is {work / 'flow.log'}")
    results = work / "results" / "sky130hd" / "tournel_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "tournel_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "tournel_ctrl" / "base"

    checks = need(reports / "tournel_ctrl_checks.txt")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            report = need(reports / f"tournel_ctrl_{check}_{corner}.rpt").read_text()
            if "slack" not in report or "No paths found" in report:
                fail(f"the {check} report at the {corner} corner has no path")
    worst = slacks(checks)

    drc_report = need(reports / "5_route_drc.rpt").read_text()
    drc = max(len(re.findall(r"(?m)^\s*violation type:", drc_report)),
              int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")))
    antenna = max(counted(checks, "antenna_nets"),
                  int(metric(logs / "6_report.json", "finish__antenna__violating__nets")))
    unrouted = counted(checks, "unrouted_nets")

    final = need(results / "6_final.v")
    try:
        spice = netlist_to_spice.to_spice(final, os.path.join(os.environ["PDK_ROOT"], netlist_to_spice.KIT), final.name)
    except netlist_to_spice.NetlistError as error:
        fail(f"the routed netlist can't be written as SPICE: {error}")
    committed = ROOT / "spice" / "tournel_ctrl.spice"
    matches = committed.is_file() and committed.read_text() == spice
    (work / "tournel_ctrl.spice").write_text(spice)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {worst[('setup', corner)]:.4f}")
        print(f"hold_slack_{corner}_ns = {worst[('hold', corner)]:.4f}")
    print(f"cells = {sum(1 for line in spice.splitlines() if line.startswith('x'))}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"spice_matches_flow = {int(matches)}")
    print(f"setup_slack_ns = {min(worst[('setup', c)] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(worst[('hold', c)] for c in CORNERS):.4f}")
    print(f"violations = {drc + antenna + unrouted}")


if __name__ == "__main__":
    main()
