"""Tournel: one channel of a SKY130 third-order 0.5 dB Chebyshev active-RC baseband filter.

This package holds the product's Python extractors: a strict ngspice raw-file reader (`tournel.rawfile`),
the figure extractors of the signoff rows (`tournel.extract`) and the trim-code choice (`tournel.trim`).
Runtime dependencies: numpy and scipy.
"""

from .extract import ExtractError
from .rawfile import Plot, RawFileError, read
from .trim import TrimError, choose_code

__all__ = ["ExtractError", "Plot", "RawFileError", "TrimError", "choose_code", "read"]
