import hashlib
import json

import numpy as np
import pytest

from tournel import datasheet


def test_item_with_figure_and_corner():
    fig = datasheet.parse_item("0.879894 MHz (at least 0.94, at most 1.06) at ss_cold temp=85; 10 values from 0.87989 "
                               "to 1.118, 4 outside")
    assert fig == {"value": 0.879894, "where": "ss_cold temp=85", "samples": 0}


def test_item_without_unit_and_with_samples():
    assert datasheet.parse_item("1.20649 (at most 1) at ss_cold; 10 values")["value"] == 1.20649
    fig = datasheet.parse_item("24.49724 mV (at least -40, at most 40) at sf_cold, 3sigma of 40 samples; 10 values")
    assert fig["where"] == "sf_cold" and fig["samples"] == 40


@pytest.mark.parametrize("text", ["there is no [[bench]] named model yet",
                                  "tournel_bias, tournel_rail has no layout yet; met on the schematic", ""])
def test_item_without_figure(text):
    assert datasheet.parse_item(text) is None


def test_limits():
    assert datasheet.limit_text({"min": 0.94, "max": 1.06, "unit": "MHz"}) == "0.94 to 1.06 MHz"
    assert datasheet.limit_text({"max": 0}) == "<= 0"
    assert datasheet.limit_text({"min": 50, "unit": "deg"}) == ">= 50 deg"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit_text({"name": "x"})


def test_ideal_chebyshev():
    db = datasheet.chebyshev_db(np.array([1e3, 1e6, 2e6, 4e6]))
    assert db[0] == pytest.approx(0, abs=1e-4)
    assert db[1] == pytest.approx(-0.5, abs=1e-3)
    # |T3(2)| = 26, eps^2 = 10^0.05 - 1
    assert db[2] == pytest.approx(-10 * np.log10(1 + (10 ** 0.05 - 1) * 26 ** 2), abs=1e-3)
    assert db[3] < db[2] - 15


def _project(tmp_path, report):
    (tmp_path / "build" / "signoff" / "tournel").mkdir(parents=True)
    (tmp_path / "src.sp").write_text("* a source\n")
    (tmp_path / "build" / "signoff" / "tournel" / "report.json").write_text(json.dumps(report))
    return tmp_path / "build"


def test_report_partial_is_refused(tmp_path):
    build = _project(tmp_path, {"name": "tournel", "not_run": ["drc"], "checks": {"spec": {}}, "inputs": {}})
    with pytest.raises(datasheet.DatasheetError, match="partial"):
        datasheet.read_report("tournel", build)


def test_report_of_another_configuration_is_refused(tmp_path):
    build = _project(tmp_path, {"name": "tournel_amp", "not_run": [], "checks": {"spec": {}}, "inputs": {}})
    with pytest.raises(datasheet.DatasheetError, match="not 'tournel'"):
        datasheet.read_report("tournel", build)


def test_report_older_than_its_sources_is_refused(tmp_path):
    build = _project(tmp_path, {"name": "tournel", "not_run": [], "checks": {"spec": {}},
                                "inputs": {"src.sp": hashlib.sha256(b"* an older source\n").hexdigest()}})
    with pytest.raises(datasheet.DatasheetError, match="older than src.sp"):
        datasheet.read_report("tournel", build)


def test_report_current(tmp_path):
    build = _project(tmp_path, {"name": "tournel", "not_run": [], "checks": {"spec": {}},
                                "inputs": {"src.sp": hashlib.sha256(b"* a source\n").hexdigest()}})
    assert datasheet.read_report("tournel", build)["name"] == "tournel"


def test_missing_report(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.read_report("tournel", tmp_path / "build")


def test_command_figures(tmp_path):
    (tmp_path / "command.log").write_text("code = 3\nfedge_mhz = 0.99\nnot a figure\nx = nan\n")
    assert datasheet.command_figures(tmp_path) == {"code": 3.0, "fedge_mhz": 0.99}
