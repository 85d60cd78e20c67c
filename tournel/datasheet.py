"""Tournel's datasheet, written from the sign-off reports of both configurations and the model's records.

Every figure comes from a file of the last `signoff run` (build/signoff/NAME/report.json and the bench folders
beside it) or from the model's records in build/model/; a report that is missing, partial or older than the
sources it names is an error, never an empty row.
"""

from __future__ import annotations

import argparse
import csv
import datetime as _dt
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal

from . import extract, rawfile

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("tournel", "tournel_amp")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
EDGE_HZ = 1.0e6
RIPPLE_DB = 0.5

PINS = [
    ("inp, inn", "input", "differential input, at VCM; 1 kohm differential source in the bench"),
    ("outp, outn", "output", "differential output; 2 pF and 20 kohm to VCM a side in the bench"),
    ("vcm", "output", "CM set point, trip voltage of a replica inverter on vdda; buffer it off chip. Pulled to "
     "vss in power-down; the source's common mode and the loads' return must follow it, because a level held "
     "at the enabled VCM drives current into inp, inn, outp and outn while EN is low"),
    ("iref", "input", "10 uA reference current, flowing into the pin from a source above it"),
    ("en", "input", "enable, high active; low is power-down, integrating capacitors shorted"),
    ("trim0, trim1, trim2", "input", "static capacitor trim, code = 4 trim2 + 2 trim1 + trim0; 3 is nominal"),
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "supply", "ground"),
]

# benches whose figure does not come from transistors
TAGS = {
    "model": "model",
    "ctrl_sim": "model",
    "ctrl_flow": "extracted",
}


class DatasheetError(RuntimeError):
    """A source of the datasheet is missing, partial, stale or unreadable."""


def _load_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DatasheetError(f"{path}: {err}") from err


def rows_of(config: str, root: Path = ROOT) -> list[dict]:
    """The [[spec]] rows of a configuration and the locked limits file it includes, in file order."""
    cfg = _load_toml(root / "signoff" / f"{config}.toml")
    rows = []
    inc = cfg.get("include")
    if inc:
        rows += _load_toml(root / inc).get("spec", [])
    rows += cfg.get("spec", [])
    if not rows:
        raise DatasheetError(f"signoff/{config}.toml has no [[spec]] rows")
    return rows


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{unit}"
    if lo is not None:
        return f">= {lo:g}{unit}"
    if hi is not None:
        return f"<= {hi:g}{unit}"
    raise DatasheetError(f"row {row.get('name')} has no limit")


_FIGURE = re.compile(r"^(?P<val>[-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?: (?P<unit>[^\s(]+))? \((?P<lim>[^)]*)\) at "
                     r"(?P<where>[^;,]+)(?P<rest>.*)$")


def parse_item(text: str) -> dict | None:
    """Worst figure and where it was met, from an item's text; None when the text holds no figure."""
    m = _FIGURE.match(text.strip())
    if not m:
        return None
    where = m["where"].strip()
    sigma = re.search(r"3sigma of (\d+) samples", m["rest"])
    return {"value": float(m["val"]), "where": where, "samples": int(sigma[1]) if sigma else 0}


def read_report(config: str, build: Path) -> dict:
    path = build / "signoff" / config / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise DatasheetError(f"{path}: {err}; run `make signoff` first") from err
    if report.get("name") != config:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not {config!r}")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: checks not run {report['not_run']}: a partial run makes no datasheet")
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path} has no spec check: a partial run makes no datasheet")
    stale = []
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue  # built files (the GDS holds its build time)
        src = (build.parent / name).resolve() if not Path(name).is_absolute() else Path(name)
        if not src.is_file() or hashlib.sha256(src.read_bytes()).hexdigest() != digest:
            stale.append(name)
    if stale:
        raise DatasheetError(f"{path} is older than {', '.join(stale[:4])}: run `make signoff` again")
    report["_time"] = _dt.datetime.fromtimestamp(path.stat().st_mtime, _dt.timezone.utc)
    return report


def verdict_line(report: dict) -> str:
    v = report.get("verdict", "")
    return {"PASS": "SIGNOFF PASS", "OPEN": "SIGNOFF OPEN", "FAIL": "SIGNOFF FAIL"}.get(v, v)


def bench_tag(config: str, bench: str, build: Path) -> str:
    """model, schematic or extracted: from the cells each corner of the bench simulated."""
    if bench in TAGS:
        return TAGS[bench]
    folders = sorted((build / "signoff" / config / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        return "no run"
    extracted = [f for f in folders if ", extracted by" in f.read_text()]
    if len(extracted) == len(folders):
        return "extracted"
    if not extracted:
        return "schematic"
    return "mixed"


def row_table(config: str, report: dict, build: Path) -> list[dict]:
    """One entry a row: limit, worst figure, where, status, tag."""
    pending = dict(pending_rows(build.parent))
    items = {it["name"]: it for it in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    out = []
    for row in rows_of(config, build.parent):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        item = items.get(name)
        entry = {"name": name, "limit": limit_text(row), "unit": row.get("unit", ""),
                 "stretch": bool(row.get("stretch")), "tag": bench_tag(config, bench, build)}
        if item is None and row.get("stretch"):
            note = next((n for n in notes if n.startswith(f"stretch row {name},")), None)
            if note is None:
                raise DatasheetError(f"stretch row {name} is neither an item nor a note of {config}'s report")
            item = {"status": "pass" if ", met" in note.split(":")[0] else "fail", "text": note.split(": ", 1)[1]}
        if item is None:
            raise DatasheetError(f"row {name} has no item in {config}'s report")
        fig = parse_item(item["text"])
        if fig is None:
            sub = items.get(f"{name}/schematic")
            if sub is not None:
                fig = parse_item(sub["text"])
                if fig is not None:
                    entry["tag"] = "schematic"
        is_open = item.get("pending") or f"{config}:spec:{name}" in pending
        entry["status"] = {"pass": "met", "fail": "open" if is_open else "FAIL"}.get(item["status"], item["status"])
        entry["figure"] = fig
        out.append(entry)
    return out


def pending_rows(root: Path = ROOT) -> list[tuple[str, str]]:
    out = []
    for line in (root / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, why = line.partition(" ")
            out.append((key, why.strip()))
    return out


def command_figures(folder: Path, log: str = "command.log") -> dict:
    """`name = number` lines that a bench printed."""
    path = folder / log
    try:
        text = path.read_text()
    except OSError as err:
        raise DatasheetError(f"{path}: {err}") from err
    figs = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", line)
        if m:
            figs[m[1]] = float(m[2])
    return figs


def corner_values(config: str, build: Path) -> dict:
    """Every figure of the run's table (spec/values.csv), by row and corner, in the table's order."""
    path = build / "signoff" / config / "spec" / "values.csv"
    try:
        with path.open(newline="") as fh:
            table = list(csv.DictReader(fh))
    except OSError as err:
        raise DatasheetError(f"{path}: {err}") from err
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path} is not the sign-off's table of values")
    out: dict = {}
    for rec in table:
        corner = re.split(r"[ ,]", rec["where"].strip(), maxsplit=1)[0]
        if corner not in CORNERS:
            raise DatasheetError(f"{path}: unknown corner in {rec['where']!r}")
        try:
            value = float(rec["value"])
        except ValueError as err:
            raise DatasheetError(f"{path}: {rec['row']} at {rec['where']}: {rec['value']!r}") from err
        out.setdefault(rec["row"], {}).setdefault(corner, []).append(value)
    return out


# ---- plots -------------------------------------------------------------------------------------------------

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return plt


def chebyshev_db(freq: np.ndarray, edge_hz: float = EDGE_HZ) -> np.ndarray:
    """The ideal third-order 0.5 dB Chebyshev low-pass, ripple edge at edge_hz, 0 dB at DC."""
    b, a = signal.cheby1(3, RIPPLE_DB, 2 * np.pi * edge_hz, analog=True)
    _, h = signal.freqs(b, a, worN=2 * np.pi * freq)
    return 20 * np.log10(np.abs(h) / abs(b[-1] / a[-1]))


def response(build: Path) -> dict:
    folder = build / "signoff" / "tournel" / "spec" / "passband" / "tt"
    plot = rawfile.read(folder / "row.raw")[0]
    f = plot["frequency"].real
    h = plot["v(outp)"] - plot["v(outn)"]
    fedge = extract.passband_edge(f, h)
    gdb = 20 * np.log10(np.abs(h))
    g0 = gdb[0]
    att = {k: float(g0 - np.interp(np.log10(k * fedge), np.log10(f), gdb)) for k in (2, 4)}
    ideal = {k: float(-chebyshev_db(np.array([k * EDGE_HZ]))[0]) for k in (2, 4)}
    return {"f": f, "gdb": gdb - g0, "dc_db": float(g0), "fedge": fedge, "att": att, "ideal": ideal,
            "figs": command_figures(folder)}


def plot_response(resp: dict, out: Path, run: str) -> None:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.2, 3.2))
    f = resp["f"]
    ax.semilogx(f / 1e6, resp["gdb"], label=f"transistors, tt, code {int(resp['figs']['code'])}")
    ax.semilogx(f / 1e6, chebyshev_db(f), "--", label="ideal 0.5 dB Chebyshev, 1.00 MHz")
    for k in (2, 4):
        x = k * resp["fedge"] / 1e6
        ax.plot([x], [-resp["att"][k]], "o", ms=3, color="k")
        ax.annotate(f"{resp['att'][k]:.1f} dB at {k}x", (x, -resp["att"][k]), textcoords="offset points",
                    xytext=(4, 4))
    ax.set_xlim(0.01, 10)
    ax.set_ylim(-60, 3)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("gain re DC (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left")
    ax.set_title(f"response at tt, {run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def edges(build: Path) -> dict:
    """Per corner: the code, the edge at 27 C 1.8 V where the code is chosen, and at -40 C and 85 C."""
    base = build / "signoff" / "tournel" / "spec" / "passband"
    table = {}
    for corner in CORNERS:
        cold = command_figures(base / f"{corner}_temp_-40")
        hot = command_figures(base / f"{corner}_temp_85")
        for figs, where in ((cold, "-40"), (hot, "85")):
            if "fedge_mhz" not in figs or "code" not in figs or "fedge27_mhz" not in figs:
                raise DatasheetError(f"passband at {corner} {where} C printed no edge or code")
        if cold["code"] != hot["code"]:
            raise DatasheetError(f"passband at {corner}: codes differ between temperatures")
        table[corner] = {"code": int(cold["code"]), "27": cold["fedge27_mhz"], "-40": cold["fedge_mhz"],
                         "85": hot["fedge_mhz"]}
    return table


def plot_edges(table: dict, out: Path, run: str) -> None:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.2, 3.2))
    for corner, e in table.items():
        ax.plot([-40, 27, 85], [e["-40"], e["27"], e["85"]], "o-", ms=3, label=f"{corner}, code {e['code']}")
    ax.axhspan(0.94, 1.06, color="0.9", zorder=0)
    ax.set_xlabel("temperature (C); 27 C at 1.8 V, -40 and 85 C at the corner's supply")
    ax.set_ylabel("passband edge (MHz)")
    ax.grid(True, lw=0.3)
    ax.legend(ncol=2)
    ax.set_title(f"edge after trim, {run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def wakeup(build: Path) -> dict:
    folder = build / "signoff" / "tournel" / "spec" / "wakeup" / "tt"
    plot = rawfile.read(folder / "wakeup.raw")[0]
    return {"t": plot["time"].real, "vp": plot["v(outp)"].real, "vn": plot["v(outn)"].real,
            "en": plot["v(en)"].real, "vcm": plot["v(vcm)"].real}


def plot_wakeup(w: dict, t_wake_us: float, out: Path, run: str) -> None:
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.2, 3.6), sharex=True)
    t = w["t"] * 1e6
    a1.plot(t, w["en"], label="en", lw=0.8)
    a1.plot(t, (w["vp"] + w["vn"]) / 2, label="output CM")
    a1.plot(t, w["vcm"], "--", label="vcm", lw=0.8)
    a1.set_ylabel("V")
    a1.legend(loc="center right")
    a2.plot(t, (w["vp"] - w["vn"]) * 1e3, label="output DM")
    a2.set_ylim(-10, 10)
    a2.set_ylabel("DM (mV)")
    a2.set_xlabel("time (us)")
    a2.set_xlim(0, 2)
    for ax in (a1, a2):
        ax.axvline(t_wake_us + t[np.argmax(w["en"] > 0.5 * w["en"].max())], color="k", lw=0.5, ls=":")
        ax.grid(True, lw=0.3)
    a1.set_title(f"wake-up at tt, zero input, {run}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


# ---- the document ------------------------------------------------------------------------------------------

def _fig_text(entry: dict) -> str:
    fig = entry["figure"]
    if fig is None:
        return "no figure", ""
    val = f"{fig['value']:.4g}" + (f" {entry['unit']}" if entry["unit"] else "")
    if fig.get("samples"):
        val += f" (3 sigma, {fig['samples']} samples)"
    return val, fig["where"]


def model_records(build: Path) -> list[str]:
    """Lines of the model's records (two-tone, long spectrum), as their make targets left them."""
    lines = []
    for name, title in (("twotone", "two-tone"), ("spectrum", "long spectrum")):
        path = build / "model" / f"{name}.txt"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run `make {name}`")
        lines.append(f"**{title}** (`make {name}`):")
        lines.append("")
        lines += [f"    {line}" for line in path.read_text().strip().splitlines()]
        lines.append("")
    return lines


def write(out: Path, plots: Path, build: Path, run: str) -> list[str]:
    reports = {c: read_report(c, build) for c in CONFIGS}
    tables = {c: row_table(c, reports[c], build) for c in CONFIGS}
    values = {c: corner_values(c, build) for c in CONFIGS}
    resp = response(build)
    edge_table = edges(build)
    wk = wakeup(build)
    t_wake = command_figures(build / "signoff" / "tournel" / "spec" / "wakeup" / "tt", "post.log").get("t_wake_us")
    if t_wake is None:
        raise DatasheetError("wakeup at tt printed no t_wake_us")

    names = {"response": "datasheet_response.png", "edges": "datasheet_edge_temperature.png",
             "wakeup": "datasheet_wakeup.png"}
    plot_response(resp, plots / names["response"], run)
    plot_edges(edge_table, plots / names["edges"], run)
    plot_wakeup(wk, t_wake, plots / names["wakeup"], run)
    rel = lambda p: Path(p).name  # noqa: E731  (plots lie beside the datasheet)

    L = ["# Tournel datasheet", "",
         f"Generated by `make datasheet` (tournel/datasheet.py); do not edit. Every figure is from {run}:"]
    for c in CONFIGS:
        r = reports[c]
        L.append(f"`signoff run signoff/{c}.toml`, finished {r['_time']:%Y-%m-%d %H:%M} UTC, {verdict_line(r)}.")
    L += ["Tags: *extracted*, the amplifier from its layout (capacitance only) and the other blocks from their "
          "schematics, or for the flow's rows the routed logic with OpenRCX's parasitics; *schematic*, no drawn "
          "block in the figure; *model*, the Verilog-A model or the logic's RTL. The sign-off's own table "
          "(build/signoff/tournel/spec/values.csv) calls a figure schematic unless every block in it is drawn.",
          ""]
    L += ["## Pins", "", "| pin | direction | function |", "|---|---|---|"]
    L += [f"| {p} | {d} | {f} |" for p, d, f in PINS]
    L += ["", "## Conditions", "",
          "Corners: tt 1.80 V 27 C; ss_cold 1.62 V -40 C, RC high; ff_hot 1.98 V 85 C, RC low; sf_cold 1.62 V -40 C; "
          "fs_hot 1.62 V 85 C. The trim code is chosen at each process corner at 27 C and 1.8 V and then held. "
          "Source 1 kohm differential at VCM, 2 pF and 20 kohm to VCM on each output, VCM buffered from the vcm pin, "
          "10 uA into iref. The rows output_cm and output_cm_mismatch are at zero differential input. A large output "
          "signal lowers the mean output common mode, because the inverter detectors rectify it; no bench of the "
          "channel's measures the output common mode under signal.", ""]
    for c in CONFIGS:
        L += [f"## Rows of {c}", "", "| row | limit | worst | at | status | tag |", "|---|---|---|---|---|---|"]
        for e in tables[c]:
            val, where = _fig_text(e)
            name = e["name"] + (" (stretch)" if e["stretch"] else "")
            L.append(f"| {name} | {e['limit']} | {val} | {where} | {e['status']} | {e['tag']} |")
        L.append("")
    L += ["## Figures at each corner", "",
          "Every value of the run's tables (build/signoff/NAME/spec/values.csv); a row with several benches, "
          "temperatures or integrators lists each, as the table orders them (passband rows: -40 C / 85 C; CM rows: "
          "integrators 1 / 2 / 3; mismatch: mean - 3 sigma / mean + 3 sigma).", "",
          "| row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for c in CONFIGS:
        for row, per in values[c].items():
            cells = [" / ".join(f"{v:.4g}" for v in per.get(k, [])) or "" for k in CORNERS]
            L.append(f"| {row} | " + " | ".join(cells) + " |")
    L += ["", "## Response", "", f"![response at tt]({rel(names['response'])})", "",
          f"At tt (code {int(resp['figs']['code'])}): edge {resp['fedge'] / 1e6:.3f} MHz, DC gain "
          f"{resp['dc_db']:.2f} dB, attenuation {resp['att'][2]:.1f} dB at 2x and {resp['att'][4]:.1f} dB at 4x the "
          f"edge (ideal Chebyshev: {resp['ideal'][2]:.1f} and {resp['ideal'][4]:.1f} dB).", "",
          "## Passband edge against temperature", "", f"![edge against temperature]({rel(names['edges'])})", "",
          "| corner | code | 27 C, 1.8 V (MHz) | -40 C (MHz) | 85 C (MHz) |", "|---|---|---|---|---|"]
    L += [f"| {c} | {e['code']} | {e['27']:.3f} | {e['-40']:.3f} | {e['85']:.3f} |" for c, e in edge_table.items()]
    L += ["", "## Wake-up", "", f"![wake-up at tt]({rel(names['wakeup'])})", "",
          f"At tt, EN to output CM within 20 mV and DM within 5 mV: {t_wake:.3f} us (dotted line).", "",
          "## Model", "",
          "`model/tournel.va` against the transistors at the passband row's code, each corner at its own supply and "
          "temperature (model bench):", "",
          "| corner | code | transistors (MHz) | model (MHz) | error (%) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        m = command_figures(build / "signoff" / "tournel" / "spec" / "model" / corner)
        need = ("code", "edge_tr_mhz", "edge_model_mhz", "edge_err_pct")
        if any(k not in m for k in need):
            raise DatasheetError(f"the model bench at {corner} printed no {', '.join(k for k in need if k not in m)}")
        L.append(f"| {corner} | {int(m['code'])} | {m['edge_tr_mhz']:.4f} | {m['edge_model_mhz']:.4f} | "
                 f"{m['edge_err_pct']:+.2f} |")
    hd3 = values["tournel"].get("hd3", {}).get("tt")
    L += ["", "The model's records at tt follow. Its only non-linearity is the output clip, so its intermodulation "
          "does not predict the transistors'" + (f" (HD3 of one 0.8 Vpp tone at tt: {hd3[0]:.1f} dBc, hd3 bench)"
                                                 if hd3 else "") + ".", ""]
    L += model_records(build)
    L += ["## Layout", "", "![the amplifier with its CMFB](tournel_amp_layout.png)", "",
          "The amplifier with its CMFB (`make layout-png`).", "",
          "## Open items", "", "From `signoff/pending`:", ""]
    L += [f"- `{k}`: {why}" for k, why in pending_rows(build.parent)]
    L.append("")
    out.write_text("\n".join(L))
    return [line for line in L if line.startswith(("## Rows", "| "))]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--run", default="the last `make signoff`")
    args = ap.parse_args(argv)
    out = Path(args.out)
    try:
        rows = write(out, out.parent, Path(args.build).resolve(), args.run)
    except (DatasheetError, rawfile.RawFileError, extract.ExtractError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
