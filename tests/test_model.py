"""Tests of tournel.model: the ladder's table and the fits of the Verilog-A model's amplifier."""

from __future__ import annotations

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from tournel import model, trim
from tournel.model import ModelFitError

ROOT = Path(__file__).resolve().parents[1]

AMP = model.Amplifier(av=32.0, fp=240e3, fz=16e6, gm=1.1e-3, go=-67e-6, co=0.14e-12, cf=5.7e-12, vsw=1.1, vsoft=0.08,
                      gclip=17e-3)
F = np.logspace(3, 8, 251)


def two_port(amp, f=F):
    s = 2j * math.pi * f
    inner = amp.av * (1 + s / (2 * math.pi * amp.fz)) / (1 + s / (2 * math.pi * amp.fp))
    return s * amp.cf * (1 - inner), -amp.gm * inner, amp.go + s * amp.co


def test_ladder_table_is_the_specifications_ladder():
    r = model.ladder_resistors()
    assert r["rin"] == pytest.approx(20e3 / 1.5)
    assert r["r12"] == pytest.approx(20e3 * 0.55 / 0.75)
    assert r["r21"] == pytest.approx(20e3 * 0.75 / 0.55)
    assert r["r23"] == pytest.approx(20e3 / 0.55)
    assert r["r32"] == pytest.approx(11e3)
    assert r["r11"] == r["r33"] == 20e3
    c = model.ladder_capacitors()
    assert c["c1"] == c["c3"] == pytest.approx(12.70e-12, rel=1e-3)
    assert c["c2"] == pytest.approx(8.73e-12, rel=1e-3)


def test_the_channels_netlist_draws_the_models_table():
    """Every resistor length and capacitance of spice/tournel_core.spice is the table's within its digits."""
    text = (ROOT / "spice/tournel_core.spice").read_text()
    drawn = re.findall(r"(?m)^x\w+ .*sky130_fd_pr__res_high_po w=([\d.]+) l=([\d.]+)", text)
    assert {float(w) for w, _ in drawn} == {model.RES_WIDTH_UM}
    lengths = {float(x) for _, x in drawn}
    table = {round(model.resistor_length_um(ohms), 2) for ohms in model.ladder_resistors().values()}
    assert lengths == table
    caps = {float(x) for x in re.findall(r"c=([\d.]+)p", text)}
    assert caps == {round(c * 1e12, 2) for c in model.ladder_capacitors().values()}


def test_resistor_length_inverts_heads_and_sheet():
    assert model.resistor_length_um(model.RES_HEAD_OHMS + model.RES_SHEET_OHMS_PER_UM * 85.63) == pytest.approx(85.63)
    with pytest.raises(ModelFitError):
        model.resistor_length_um(model.RES_HEAD_OHMS - 1)


def test_fits_recover_an_analytic_two_port():
    y11, y21, y22 = two_port(AMP)
    gm0, fp, fz = model.fit_transconductance(F, y21, 2e6)
    assert gm0 == pytest.approx(AMP.gm * AMP.av, rel=1e-9)
    assert fp == pytest.approx(AMP.fp, rel=1e-9)
    assert fz == pytest.approx(AMP.fz, rel=1e-6)
    cf, av = model.fit_miller(F, y11, fp, fz, 2e6)
    assert cf == pytest.approx(AMP.cf, rel=1e-9)
    assert av == pytest.approx(AMP.av, rel=1e-9)
    go, co = model.fit_output(F, y22, 1e6)
    assert go == pytest.approx(AMP.go, rel=1e-9)
    assert co == pytest.approx(AMP.co, rel=1e-6)


def test_transconductance_fit_takes_only_the_band():
    """A second pole at 100 MHz moves the fit little; with the band running up to it, more."""
    y11, y21, y22 = two_port(AMP)
    y21 = y21 / (1 + 1j * F / 100e6)
    _, fp_band, _ = model.fit_transconductance(F, y21, 2e6)
    _, fp_wide, _ = model.fit_transconductance(F, y21, 5e7)
    assert abs(fp_band / AMP.fp - 1) < 0.03
    assert abs(fp_wide / AMP.fp - 1) > abs(fp_band / AMP.fp - 1)


def test_fits_refuse_what_is_no_amplifier():
    y11, y21, y22 = two_port(AMP)
    with pytest.raises(ModelFitError):
        model.fit_transconductance(F, -y21, 1e6)  # not inverting
    with pytest.raises(ModelFitError):
        model.fit_miller(F, -y11, AMP.fp, AMP.fz, 1e6)
    with pytest.raises(ModelFitError):
        model.fit_output(F, AMP.go - 2j * math.pi * F * 1e-12, 1e6)
    with pytest.raises(ModelFitError):
        model.fit_transconductance(F, y21, 1e3)  # no band
    bad = y21.copy()
    bad[3] = np.nan
    with pytest.raises(ModelFitError):
        model.fit_transconductance(F, bad, 1e6)


def test_softplus_is_safe_and_smooth():
    x = np.array([-800.0, -30.0, 0.0, 30.0, 800.0])
    assert np.all(np.isfinite(model.softplus(x)))
    assert model.softplus(0.0) == pytest.approx(math.log(2))
    assert model.softplus(800.0) == pytest.approx(800.0)
    assert model.softplus(-30.0) == pytest.approx(math.exp(-30.0), rel=1e-9)


def test_clip_is_odd_small_inside_and_a_conductance_outside():
    v = np.linspace(-2, 2, 401)
    i = model.clip_current(v, 1.0, 0.05, 10e-3)
    assert np.allclose(i, -i[::-1])
    assert abs(model.clip_current(0.5, 1.0, 0.05, 10e-3)) < 10e-3 * 0.05 * math.exp(-9)
    slope = np.gradient(i, v)
    assert slope[-1] == pytest.approx(10e-3, rel=1e-6)
    assert np.all(slope >= 0)


def test_dc_output_solves_the_output_node():
    g = AMP.go + 1 / 6.7e3
    vin = np.linspace(-0.02, 0.02, 81)
    vo = model.dc_output(vin, AMP.gm * AMP.av, g, AMP.vsw, AMP.vsoft, AMP.gclip)
    lhs = g * vo + model.clip_current(vo, AMP.vsw, AMP.vsoft, AMP.gclip)
    assert np.allclose(lhs, AMP.gm * AMP.av * vin, atol=1e-12)
    assert abs(vo[40]) < 1e-15
    assert abs(vo[41] / (AMP.gm * AMP.av * vin[41] / g) - 1) < 5e-3  # 0.5 mV in: nearly linear
    assert np.max(np.abs(vo)) < AMP.vsw + 0.1
    with pytest.raises(ModelFitError):
        model.dc_output(vin, 1e-3, -1e-5, 1.0, 0.05, 1e-3)


def test_clip_fit_recovers_its_own_transfer():
    gm0, g = AMP.gm * AMP.av, AMP.go + 1 / 6.7e3
    vin = np.linspace(-0.02, 0.02, 161)
    vo = model.dc_output(vin, gm0, g, 1.0, 0.06, 20e-3)
    vsw, vsoft, gclip, worst = model.fit_clip(vin, vo, gm0, g)
    assert worst < 1e-3
    assert vsw == pytest.approx(1.0, rel=0.02)
    assert vsoft == pytest.approx(0.06, rel=0.05)


def test_clip_fit_refuses_an_unclipped_sweep():
    gm0, g = AMP.gm * AMP.av, AMP.go + 1 / 6.7e3
    vin = np.linspace(-1e-4, 1e-4, 41)
    with pytest.raises(ModelFitError):
        model.fit_clip(vin, gm0 * vin / g, gm0, g)


def test_capacitance_and_edge_error():
    f = np.logspace(5, 7, 21)
    assert model.capacitance_at(f, 2j * math.pi * f * 12.7e-12, 1e6) == pytest.approx(12.7e-12)
    with pytest.raises(ModelFitError):
        model.capacitance_at(f, -2j * math.pi * f * 1e-12, 1e6)
    assert model.edge_error_pct(1.03, 1.0) == pytest.approx(3.0)
    with pytest.raises(ModelFitError):
        model.edge_error_pct(1.0, 0.0)


def test_tone_amplitudes_of_a_coherent_record():
    period = 10e-6
    t = np.linspace(0, 30e-6, 30001)
    y = 0.2 * np.cos(2 * math.pi * 400e3 * t + 0.3) + 1e-3 * np.sin(2 * math.pi * 300e3 * t)
    amps, bins, spec = model.tone_amplitudes(t, y, [400e3, 300e3, 600e3], period, 4096)
    assert abs(amps[0]) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(amps[0]) == pytest.approx(0.3, abs=1e-3)
    assert abs(amps[1]) == pytest.approx(1e-3, rel=1e-3)
    assert abs(amps[2]) < 1e-7
    with pytest.raises(ModelFitError):
        model.tone_amplitudes(t, y, [450e3], 10e-6, 4096)  # not whole cycles


def test_small_signal_fit_recovers_the_two_port_and_fits_no_clip():
    y11, y21, y22 = two_port(AMP)
    amp = model.fit_small_signal(F, y11, y21, y22, 4e6)
    for name in ("av", "fp", "fz", "gm", "go", "co", "cf"):
        assert getattr(amp, name) == pytest.approx(getattr(AMP, name), rel=1e-6), name
    assert amp.gclip == 0 and amp.vsw is None and amp.vsoft is None


# the eight edges of the model's wide search at tt, 27 C and 1.8 V (model bench, bw high)
WIDE_TT = {0: 2.4364, 1: 2.3009, 2: 2.1757, 3: 2.0599, 4: 1.9522, 5: 1.8513, 6: 1.7576, 7: 1.6691}


def test_wide_code_is_chosen_for_2_mhz_as_the_narrow_one_for_1():
    assert model.WIDE_EDGE_MHZ == 2.0
    assert model.choose_wide_code(WIDE_TT) == 4  # 1.9522 is 0.048 off, 2.0599 is 0.060 off
    assert model.choose_wide_code(WIDE_TT) == trim.choose_code({c: e / 2 for c, e in WIDE_TT.items()})
    assert model.choose_wide_code({c: e * 0.9 for c, e in WIDE_TT.items()}) == 2  # 1.958 against 2.071
    assert model.choose_wide_code({c: e + 1 for c, e in WIDE_TT.items()}) == 7  # out of range: the nearest
    with pytest.raises(trim.TrimError):
        model.choose_wide_code({c: e for c, e in WIDE_TT.items() if c != 5})


def test_every_integrating_capacitance_of_the_model_takes_bw():
    text = (ROOT / "model/tournel.va").read_text()
    assert re.search(r"parameter real bw = 1 from \(0:1\];", text)
    terms = re.findall(r"([\w*]*)\bc([123])\*ddt\(", text)
    assert sorted(c for _, c in terms) == ["1", "1", "2", "2", "3", "3"]
    assert all(prefix == "bw*" for prefix, _ in terms), terms


def test_card_holds_whole_banks_and_the_kept_fraction():
    values = model.ladder_resistors() | model.ladder_capacitors()
    assert model.KEPT_FRACTION == 0.5
    wide = model.card(AMP, values, model.KEPT_FRACTION)
    assert wide["bw"] == 0.5
    assert {k: wide[k] for k in values} == values  # the model scales them, as the banks do
    assert {k: wide[k] for k in AMP._fields} == AMP._asdict()
    assert model.card(AMP, values)["bw"] == 1.0
    small = model.card(AMP._replace(vsw=None, vsoft=None, gclip=0.0), values, 0.5)
    assert small["gclip"] == 0 and "vsw" not in small and "vsoft" not in small
    for bw in (0, 1.5, -0.5):
        with pytest.raises(ModelFitError):
            model.card(AMP, values, bw)
    with pytest.raises(ModelFitError):
        model.card(AMP, {k: v for k, v in values.items() if k != "c2"}, 0.5)
    with pytest.raises(ModelFitError):
        model.card(AMP._replace(vsw=None), values, 0.5)  # a clip that acts needs its swing
    with pytest.raises(ModelFitError):
        model.card(AMP, values | {"c1": 0.0}, 0.5)


def test_blocks_deck_holds_a_bank_at_each_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    header = ".temp 27\n.param vdd=1.8\n"
    deck = bench.blocks_deck(header, -40, 1.62, [0, 4, 4, 7], clip=False, name="blocks27")
    assert ".temp -40" in deck and ".param vdd=1.62" in deck
    for code in (0, 4, 7):
        levels = re.findall(rf"(?m)^vth{code}_(\d) \S+ 0 (\S+)$", deck)
        assert [float(v) for _, v in sorted(levels)] == [1.62] * code + [0.0] * (7 - code)
        assert len(re.findall(rf"(?m)^xc[12]_code{code} .* tournel_capbank ", deck)) == 2
    assert deck.count("tournel_capbank") == 6
    assert "tran" not in deck and "blocks27_ramp" not in deck and "blocks27_ac.raw" in deck
    assert "blocks_ramp.raw" in bench.blocks_deck(header, 27, 1.8, [3])
