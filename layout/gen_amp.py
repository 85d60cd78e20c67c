"""Writes layout/tournel_amp.tcl, the Magic script that draws tournel_amp, from spice/tournel_amp.spice.

Run `python3 layout/gen_amp.py` after a change to the amplifier's netlist; the written script says it is
generated. Placement: both rows share one axis, with the cmfb's shared devices and capacitor on it; every other
cell is one of a pair of stems (xNa, xNb) and stands in common centroid about the axis. Cells group by stem and
kind (the type, w and l of their devices); a group's cells stand in mirrored slot pairs, both cells of a pair of
one side, the sides alternating from the axis out. From the axis: the groups on the cmfb's nets (the detectors),
the one unpaired cell a side of each group of an odd count (a left, b right; the smallest groups nearest), then
the other groups' pairs in the netlist's order. A group of an odd count n keeps 2 x / n between its sides'
centroids, x the distance of its unpaired cells from the axis. A dummy of the outermost cell's size ends each
row, and each side's feedforward plates stand beyond it in the upper row. No dummies between groups of different
l: each device has its own guard ring.
"""
import math
import re
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice/tournel_amp.spice"
OUT = ROOT / "layout/tournel_amp.tcl"
MOS = {"sky130_fd_pr__nfet_01v8_lvt": "nfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet"}
CAP = "sky130_fd_pr__cap_mim_m3_1"
RAILS = {"nfet": "vss", "pfet": "vdda"}
ROW = {"nfet": "n", "pfet": "p"}
PITCH = 1.6


def subckts(text):
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            cur = subs.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w], "lines": []})
        elif words[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur["lines"].append(words)
    return subs


def flatten(subs, name, nets, prefix, out, cell=None):
    sub = subs[name]
    local = dict(zip(sub["ports"], nets))
    for words in sub["lines"]:
        inst = words[0]
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1]
        pins = [local.get(n, f"{prefix}{n}") for n in plain[:-1]]
        if model in subs:
            flatten(subs, model, pins, f"{prefix}{inst}_", out, cell or inst)
        elif model in MOS:
            d, g, s, b = pins
            nf = int(params.get("nf", 1))
            out.append({"cell": cell or inst, "type": MOS[model], "w": float(params["w"]) / nf,
                        "l": float(params["l"]), "nf": nf, "g": g, "d": d, "s": s})
        elif model == CAP:
            # the kit's generator draws plates up to 30 um: a larger capacitor is k x k plates in parallel
            w, l = float(params["w"]), float(params["l"])
            k = int(-(-max(w, l) // 30))
            for i in range(k * k):
                out.append({"cell": cell or inst, "type": "cap", "plates": k, "w": round(w / k, 2),
                            "l": round(l / k, 2), "top": pins[0], "bot": pins[1]})
        else:
            raise SystemExit(f"gen_amp: no layout for {model} ({inst})")


def stem(cell):
    return re.sub(r"\d+$", "", cell)


def slots(d):
    """Pitches a device takes in its row, as rows.tcl's width_of counts them."""
    if d["type"] == "gap":
        return d["slots"]
    if d["type"] == "cap":
        ring, n = d["w"] + 5.5, 2
    else:
        ring, n = 2.0 * (d["nf"] * (d["l"] + 0.29) / 2.0 + 0.57), len({d["g"], d["d"], d["s"]})
    return math.ceil(max(ring + 1.4, n * PITCH) / PITCH - 1e-6)


def merged(devs):
    """Parallel fingers of one stem and kind become one device of several fingers."""
    groups = OrderedDict()
    for d in devs:
        key = (stem(d["cell"]), d["type"], d["g"], d["d"], d["s"], d["w"], d["l"])
        if key in groups:
            groups[key]["nf"] += d["nf"]
        else:
            groups[key] = dict(d)
    return list(groups.values())


def column(devs):
    """One slot of both rows: a cell's nmos below its pmos, the narrower row filled up to the wider."""
    col = {"n": [d for d in devs if d["type"] == "nfet"], "p": [d for d in devs if d["type"] != "nfet"]}
    width = max(sum(slots(d) for d in col[r]) for r in "np")
    for r in "np":
        pad = width - sum(slots(d) for d in col[r])
        if pad:
            col[r].append({"type": "gap", "slots": pad})
    return col


def mirrored(col):
    return {r: list(reversed(col[r])) for r in "np"}


def groups(devs):
    """The two sides' cells in groups of one stem and one cell kind, each with as many cells a side."""
    cells = OrderedDict()
    for d in devs:
        if d["type"] != "cap":
            cells.setdefault(d["cell"], []).append(d)
    stems = {stem(c) for c in cells}
    out, shared = OrderedDict(), []
    for c, ds in cells.items():
        s = stem(c)
        if s[-1:] in ("a", "b") and s[:-1] + "ab"[s[-1] == "a"] in stems:
            kind = tuple((d["type"], d["w"], d["l"], d["nf"]) for d in ds)
            out.setdefault((s[:-1], kind), {"a": [], "b": []})[s[-1]].append(ds)
        else:
            shared += ds
    for (s, kind), g in out.items():
        if len(g["a"]) != len(g["b"]):
            raise SystemExit(f"gen_amp: {s}a and {s}b differ in cells of {kind}")
    return out, shared


def placement(netlist):
    """Each row's devices and gaps, left to right: {"n": [...], "p": [...]}, every item with its type."""
    subs = subckts(netlist)
    devs = []
    flatten(subs, "tournel_amp", subs["tournel_amp"]["ports"], "", devs)
    paired, shared = groups(devs)
    caps = {"a": [], "b": [], "": []}
    cstems = {stem(d["cell"]) for d in devs if d["type"] == "cap"}
    for d in devs:
        if d["type"] == "cap":
            s = stem(d["cell"])
            side = s[-1] if s[-1:] in ("a", "b") and s[:-1] + "ab"[s[-1] == "a"] in cstems else ""
            caps[side].append(d)
    # from the axis out: the cmfb's shared devices and capacitor, the groups that reach their nets (the detectors),
    # the one unpaired cell a side of each group of an odd count (from the smallest group), then the other groups'
    # pairs in the netlist's order, so that the first stage's nets stay nearest the axis
    cm = {n for d in shared + caps[""] for n in (d.get("g"), d.get("d"), d.get("s"), d.get("top"), d.get("bot"))}
    cm -= set(RAILS.values()) | {None}
    near, far = [], []
    for i, (key, g) in enumerate(paired.items()):
        n = len(g["a"])
        touches = any(d[t] in cm for ds in g["a"] + g["b"] for d in ds for t in "gds")
        (near if touches else far).append((n, i, key))
    right = []

    def odd(key):
        g = paired[key]
        if len(g["a"]) % 2:
            right.append((g["a"][-1], g["b"][-1]))

    def pairs(key):
        m = len(paired[key]["a"]) // 2 * 2
        pool = {side: paired[key][side][:m] for side in "ab"}
        for k in range(m):
            # slot k from the axis out: sides alternate, one side at both mirrored slots
            side = "ab"[k % 2]
            right.append((pool[side].pop(0), pool[side].pop(0)))

    for *_, key in sorted(near):
        odd(key)
        pairs(key)
    for *_, key in sorted(far):
        odd(key)
    for *_, key in sorted(far, key=lambda t: t[1]):
        pairs(key)
    centre = column(merged(shared) + caps[""])
    for r in "np":
        pad = centre[r][-1]["slots"] if centre[r] and centre[r][-1]["type"] == "gap" else 0
        if pad:
            centre[r][-1:] = [{"type": "gap", "slots": pad // 2}] if pad // 2 else []
            centre[r].insert(0, {"type": "gap", "slots": pad - pad // 2})
    dummies = {}
    for r, kind in (("n", "nfet"), ("p", "pfet")):
        outer = [d for pair in reversed(right) for d in pair[1] if d["type"] == kind]
        w, l = (outer[0]["w"], outer[0]["l"]) if outer else ((1.0, 0.5) if kind == "nfet" else (2.0, 0.5))
        rail = RAILS[kind]
        dummies[r] = {"cell": "dum", "type": kind, "w": w, "l": l, "nf": 1, "g": rail, "d": rail, "s": rail}
    dum = column(list(dummies.values()))
    cols = [mirrored(column(a)) for a, _ in reversed(right)] + [centre] + [column(b) for _, b in right]
    cols = [mirrored(dum)] + cols + [dum]
    rows = {r: [d for col in cols for d in col[r]] for r in "np"}
    rows["p"] = caps["a"] + rows["p"] + caps["b"]
    capw = sum(slots(d) for d in caps["a"])
    if capw:
        rows["n"].insert(0, {"type": "gap", "slots": capw})
    return rows


def render(netlist):
    rows = placement(netlist)
    count = {}
    out = ["# generated by layout/gen_amp.py from spice/tournel_amp.spice; edit those, not this file",
           "# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tournel_amp.tcl",
           "# (from build/layout: writes the cells and tournel_amp.gds there)",
           "source [file join [file dirname [info script]] rows.tcl]"]
    for r, kind in (("n", "nfet"), ("p", "pfet")):
        out.append(f"# {kind} row")
        for d in rows[r]:
            if d["type"] == "gap":
                out.append(f"gap {r} {d['slots'] * PITCH:g}")
                continue
            if d["type"] == "cap":
                base = stem(d["cell"]) + ("_" if d["plates"] > 1 else "")
            else:
                base = stem(d["cell"]) + ROW[d["type"]]
            count[base] = count.get(base, -1) + 1
            name = f"{base}{count[base]}"
            if d["type"] == "cap":
                out.append(f"cap {name} {d['w']:g} {d['l']:g} {d['top']} {d['bot']}")
            else:
                out.append(f"dev {name} {d['type']} {d['w']:g} {d['l']:g} {d['nf']} {d['g']} {d['d']} {d['s']}")
    out += ["build tournel_amp",
            "foreach p {inp inn outp outn cmo cmi vdda vss} { pin $p }",
            "select top cell",
            "writeall force",
            "gds write tournel_amp.gds",
            "quit -noprompt", ""]
    return "\n".join(out)


if __name__ == "__main__":
    OUT.write_text(render(NETLIST.read_text()))
