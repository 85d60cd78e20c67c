"""Tests of tournel.trim.choose_code."""

from __future__ import annotations

import math

import numpy as np
import pytest

from tournel.trim import TrimError, choose_code


def _edges(step=0.04, code_at_target=3.4):
    """Edges (MHz) of the 8 codes: more capacitance each code, about 4% a step."""
    return {c: 1.0 * (1 + step) ** (code_at_target - c) for c in range(8)}


def test_nearest_code():
    assert choose_code(_edges(code_at_target=3.4)) == 3
    assert choose_code(_edges(code_at_target=3.6)) == 4
    assert choose_code(_edges(code_at_target=0.2)) == 0
    assert choose_code(_edges(code_at_target=9.0)) == 7  # out of range: the nearest edge still wins


def test_target_argument():
    edges = _edges(code_at_target=3.0)
    assert choose_code(edges, target=edges[5]) == 5


def test_ties_go_to_the_centre_code_then_the_lower_code():
    edges = {c: 2.0 for c in range(8)}
    edges.update({2: 0.98, 4: 1.02})
    assert choose_code(edges) == 2  # both 1 code from the centre: the lower
    edges.update({3: 0.97, 5: 1.03})
    assert choose_code(edges) == 2  # 2 and 4 are nearer the target than 3 and 5
    edges = {c: 2.0 for c in range(8)}
    edges.update({1: 1.03, 3: 0.97, 6: 1.03})
    assert choose_code(edges) == 3
    edges = {c: 2.0 for c in range(8)}
    edges.update({6: 1.01, 7: 0.99})
    assert choose_code(edges) == 6


def test_ties_within_the_simulators_last_digits():
    edges = {c: 2.0 for c in range(8)}
    edges.update({2: 0.98 - 1e-12, 4: 1.02})  # 1e-12 MHz apart: a tie, not a reason to pick 4
    assert choose_code(edges) == 2
    edges.update({2: 0.98 - 1e-6})  # 1 Hz apart: a real difference
    assert choose_code(edges) == 4


def test_keys_as_strings_and_numpy_values():
    edges = {str(c): np.float64(v) for c, v in _edges(code_at_target=5.3).items()}
    assert choose_code(edges) == 5


@pytest.mark.parametrize(
    "damage",
    [
        lambda e: e.pop(6),
        lambda e: e.update({6: math.nan}),
        lambda e: e.update({6: math.inf}),
        lambda e: e.update({6: None}),
        lambda e: e.update({6: "1.0"}),
        lambda e: e.update({6: -1.0}),
        lambda e: e.update({8: 1.0}),
        lambda e: e.update({"x": 1.0}),
        lambda e: e.update({"6": 1.0}),  # code 6 twice
    ],
    ids=["missing", "nan", "inf", "none", "text", "negative", "unknown code", "bad key", "twice"],
)
def test_bad_tables_raise(damage):
    edges = _edges()
    damage(edges)
    with pytest.raises(TrimError):
        choose_code(edges)


def test_bad_target_raises():
    with pytest.raises(TrimError):
        choose_code(_edges(), target=math.nan)
    with pytest.raises(TrimError):
        choose_code([1.0] * 8)
