"""Choice of the static 3-bit capacitor trim code of the Tournel filter.

The code is chosen once per process corner, at 27 C and 1.8 V, from the passband edge simulated at every
code, and is then held at that corner's supply and temperature extremes.
"""

from __future__ import annotations

import math
from numbers import Real
from typing import Iterable, Mapping

__all__ = ["TrimError", "CODES", "CENTRE_CODE", "choose_code"]

CODES = tuple(range(8))  # 3-bit trim on pins
CENTRE_CODE = 3  # the nominal code, preferred on a tie

# Two edges whose errors differ by less than this (MHz) are a tie: the simulator's last digits decide nothing.
_TIE_MHZ = 1e-9


class TrimError(ValueError):
    """The trim code cannot be chosen from the edges given."""


def _as_code(key) -> int:
    if isinstance(key, bool):
        raise TrimError(f"trim code {key!r} is not a whole number")
    if isinstance(key, int):
        return key
    if isinstance(key, str) and key.strip().isdigit():
        return int(key.strip())
    raise TrimError(f"trim code {key!r} is not a whole number")


def choose_code(edges: Mapping, target: float = 1.0, codes: Iterable[int] = CODES,
                centre: int = CENTRE_CODE) -> int:
    """Return the code whose passband edge (MHz) is nearest `target` (MHz).

    `edges` maps every code to its simulated edge in MHz (keys may be ints or digit strings, as a TOML
    table gives them). Every code of `codes` must be present, with a finite positive edge, and no other code;
    otherwise TrimError is raised. Ties in |edge - target| go to the code nearest `centre`, then to the
    lower code.
    """
    if not isinstance(edges, Mapping):
        raise TrimError("edges must map each trim code to its passband edge in MHz")
    if not (isinstance(target, Real) and math.isfinite(target) and target > 0):
        raise TrimError(f"target must be a positive edge in MHz, got {target!r}")
    expected = sorted(set(codes))
    table = {}
    for key, value in edges.items():
        code = _as_code(key)
        if code in table:
            raise TrimError(f"trim code {code} given twice")
        table[code] = value
    missing = [c for c in expected if c not in table]
    if missing:
        raise TrimError(f"no simulated edge for trim code(s) {missing}")
    extra = sorted(c for c in table if c not in expected)
    if extra:
        raise TrimError(f"unknown trim code(s) {extra}; the codes are {expected}")
    for code in expected:
        value = table[code]
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"trim code {code} has no finite positive edge: {value!r}")

    def rank(code: int):
        err = abs(float(table[code]) - target)
        return err, abs(code - centre), code

    best = min(expected, key=rank)
    best_err = rank(best)[0]
    # Within the tie window, prefer the code nearest the centre, then the lower one.
    tied = [c for c in expected if rank(c)[0] - best_err <= _TIE_MHZ]
    return min(tied, key=lambda c: (abs(c - centre), c))
