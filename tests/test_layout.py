"""The amplifier's Magic script against the netlist it is generated from."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import gen_amp  # noqa: E402

TODAY = (ROOT / "spice/tournel_amp.spice").read_text()
# a second kind of cell in one stem (an l = 2 cross cell), an odd count of output cells and four stage-2 cells
REVISED = TODAY.replace(
    "xx3a0 outp outn vdda vss tournel_amp_unit",
    "xx3a0 outp outn vdda vss tournel_amp_unit\nxx3a1 outp outn vdda vss tournel_amp_l2\n"
    "xi3a18 v2a outn vdda vss tournel_amp_unit\nxi2a3 v1a v2a vdda vss tournel_amp_l1\n").replace(
    "xx3b0 outn outp vdda vss tournel_amp_unit",
    "xx3b0 outn outp vdda vss tournel_amp_unit\nxx3b1 outn outp vdda vss tournel_amp_l2\n"
    "xi3b18 v2b outp vdda vss tournel_amp_unit\nxi2b3 v1b v2b vdda vss tournel_amp_l1\n")
assert REVISED.count("xi3a18") == 1 and REVISED.count("xi3b18") == 1


def sided(netlist):
    """Each row's two-sided devices as {(stem, type, w, l, nf): {"a": [x, ...], "b": [...]}} with x their slot centres
    from the axis, in pitches, and each row's axis."""
    out = {}
    for row, items in gen_amp.placement(netlist).items():
        x, groups = 0, {}
        for d in items:
            x += gen_amp.slots(d)
            s = gen_amp.stem(d.get("cell", ""))
            if d["type"] in ("nfet", "pfet") and s[-1:] in ("a", "b") and s != "dum":
                key = (s[:-1], d["type"], d["w"], d["l"], d["nf"])
                groups.setdefault(key, {"a": [], "b": []})[s[-1]].append(x - gen_amp.slots(d) / 2)
        xs = [c for g in groups.values() for side in "ab" for c in g[side]]
        axis = (min(xs) + max(xs)) / 2
        out[row] = (axis, {k: {side: [c - axis for c in g[side]] for side in "ab"} for k, g in groups.items()})
    return out


def test_script_is_current():
    """layout/tournel_amp.tcl is what layout/gen_amp.py writes from today's spice/tournel_amp.spice."""
    assert (ROOT / "layout/tournel_amp.tcl").read_text() == gen_amp.render(TODAY)


@pytest.mark.parametrize("netlist", [TODAY, REVISED], ids=["today", "revised"])
def test_centroid_groups_are_even(netlist):
    """Every group of one stem and kind has as many cells a side, in both rows."""
    for row, (axis, groups) in sided(netlist).items():
        for key, g in groups.items():
            assert len(g["a"]) == len(g["b"]) > 0, (row, key)


@pytest.mark.parametrize("netlist", [TODAY, REVISED], ids=["today", "revised"])
def test_halves_mirrored(netlist):
    """Both rows share one axis, and each group's cells stand in mirrored pairs about it."""
    rows = sided(netlist)
    assert rows["n"][0] == rows["p"][0]
    for row, (axis, groups) in rows.items():
        for key, g in groups.items():
            xs = sorted(g["a"] + g["b"])
            assert xs == sorted(-x for x in xs), (row, key)


@pytest.mark.parametrize("netlist", [TODAY, REVISED], ids=["today", "revised"])
def test_common_centroid(netlist):
    """An even count a side has both centroids on the axis; an odd one n keeps 2 x / n, x its innermost cells'."""
    for row, (axis, groups) in sided(netlist).items():
        for key, g in groups.items():
            n = len(g["a"])
            gap = abs(sum(g["a"]) - sum(g["b"])) / n
            inner = min(abs(x) for x in g["a"] + g["b"])
            assert gap == pytest.approx(2 * inner / n if n % 2 else 0, abs=1e-9), (row, key, gap)
