"""Reader of ngspice raw files (binary and ASCII, real and complex, one or several plots).

The reader is strict on purpose: a signoff figure must never be computed from a file that was cut short or
damaged. Every defect found raises `RawFileError` (a `ValueError`) and nothing is returned; a file is parsed
completely before any plot is handed back.

Layout written by ngspice (`write file.raw v(a) v(b)`, `set filetype=binary|ascii`, `set appendwrite` for
several plots in one file)::

    Title: <deck title>
    Date: <date>
    Command: ngspice-45, ...
    Plotname: Transient Analysis
    Flags: real                      (or complex; AC and noise sweeps are complex)
    No. Variables: 3
    No. Points: 419
    Variables:
    \t0\ttime\ttime
    \t1\tv(a)\tvoltage
    \t2\tv(b)\tvoltage
    Binary:                          (or Values:)
    <data>

Binary data are little-endian IEEE doubles, point by point, every variable of a point in order; a complex plot
stores two doubles (real, imaginary) for every variable, its scale included. ASCII data give, for every point,
its index and then one value per variable (`re,im` in a complex plot). The next plot, if any, starts with its
own `Title:` line right after the data.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from os import PathLike
from typing import Dict, List, Optional, Tuple, Union

import numpy as np

__all__ = ["RawFileError", "Variable", "Plot", "read", "parse", "read_plot"]


class RawFileError(ValueError):
    """A raw file is missing, cut short, damaged or holds values that are not finite numbers."""


# Header keys that ngspice (and the spice3 raw format) write; any other key is a damaged header.
_SINGLE_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points", "Dimensions", "Offset")
_REPEATABLE_KEYS = ("Command", "Option")
_REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")
_KNOWN_FLAGS = {"real", "complex", "padded", "forward", "log"}

# A number as spice writes it; stricter than float(), which would take "nan", "inf" and "1_0".
_NUMBER = r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"
_REAL_RE = re.compile(_NUMBER)
_COMPLEX_RE = re.compile(f"({_NUMBER}),({_NUMBER})")
_INDEX_RE = re.compile(r"[0-9]+")  # ASCII digits only (\d would take any Unicode digit)


@dataclass(frozen=True)
class Variable:
    """One variable of a plot as its header names it."""

    index: int
    name: str
    type: str
    params: Tuple[str, ...] = ()


@dataclass
class Plot:
    """One plot of a raw file.

    `data` maps each variable's name (as written, ngspice writes lower case) to a numpy array of
    `npoints` values: float64 in a real plot, complex128 in a complex plot, except the scale (variable 0,
    e.g. frequency) of a complex plot, which is returned as float64 when its imaginary part is zero, as it
    always is for ngspice sweeps.
    """

    title: str
    date: str
    plotname: str
    flags: Tuple[str, ...]
    variables: Tuple[Variable, ...]
    npoints: int
    arrays: Tuple[np.ndarray, ...] = field(repr=False)
    commands: Tuple[str, ...] = ()
    options: Tuple[str, ...] = ()
    dimensions: Optional[str] = None
    source: str = ""

    @property
    def names(self) -> List[str]:
        return [v.name for v in self.variables]

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def scale_name(self) -> str:
        return self.variables[0].name

    @property
    def scale(self) -> np.ndarray:
        return self.arrays[0]

    @property
    def data(self) -> Dict[str, np.ndarray]:
        """Arrays by variable name (the first of duplicate names wins)."""
        out: Dict[str, np.ndarray] = {}
        for var, arr in zip(self.variables, self.arrays):
            out.setdefault(var.name, arr)
        return out

    def _find(self, name: str) -> Optional[int]:
        key = name.strip().lower()
        candidates = [key]
        # ngspice names a node written as `a` v(a), and a branch current `vin#branch` i(vin).
        if not key.startswith(("v(", "i(")):
            candidates.append(f"v({key})")
        if key.endswith("#branch"):
            candidates.append(f"i({key[:-len('#branch')]})")
        lowered = [v.name.lower() for v in self.variables]
        for cand in candidates:
            hits = [i for i, n in enumerate(lowered) if n == cand]
            if hits:
                # ngspice repeats a name as scale and variable in an operating point: prefer the variable.
                non_scale = [i for i in hits if i != 0]
                return non_scale[0] if non_scale else hits[0]
        return None

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and self._find(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        idx = self._find(name)
        if idx is None:
            raise KeyError(
                f"no variable {name!r} in plot {self.plotname!r} of {self.source or 'raw data'}; "
                f"it has {', '.join(self.names)}"
            )
        return self.arrays[idx]

    def get(self, name: str, default=None):
        idx = self._find(name)
        return default if idx is None else self.arrays[idx]

    def __len__(self) -> int:
        return self.npoints


def read(path: Union[str, PathLike]) -> List[Plot]:
    """Read every plot of an ngspice raw file; raise RawFileError for any defect."""
    try:
        with open(path, "rb") as fh:
            blob = fh.read()
    except OSError as exc:
        raise RawFileError(f"cannot read raw file {path}: {exc}") from exc
    return parse(blob, source=str(path))


def read_plot(path: Union[str, PathLike], plotname: Optional[str] = None) -> Plot:
    """Read a raw file and return its one plot, or the one plot whose name contains `plotname`
    (case-insensitive, e.g. "ac" matches "AC Analysis"); raise RawFileError if there is none or several."""
    plots = read(path)
    if plotname is not None:
        key = plotname.lower()
        plots = [p for p in plots if key in p.plotname.lower()]
    if len(plots) != 1:
        raise RawFileError(
            f"{path}: expected exactly one plot{'' if plotname is None else ' named like ' + repr(plotname)}, "
            f"found {len(plots)}"
        )
    return plots[0]


def parse(blob: bytes, source: str = "<bytes>") -> List[Plot]:
    """Parse the bytes of a raw file into its plots; raise RawFileError for any defect."""
    if not isinstance(blob, (bytes, bytearray, memoryview)):
        raise TypeError("parse() takes the bytes of a raw file")
    blob = bytes(blob)
    plots: List[Plot] = []
    pos = 0
    while True:
        pos = _skip_blank_lines(blob, pos)
        if pos >= len(blob):
            break
        plot, pos = _parse_plot(blob, pos, source, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{source}: empty raw file (no plot)")
    return plots


# ----------------------------------------------------------------------------------------------------------
def _err(source: str, nplot: int, msg: str) -> RawFileError:
    return RawFileError(f"{source}: plot {nplot}: {msg}")


def _skip_blank_lines(blob: bytes, pos: int) -> int:
    """Skip whole lines that hold only whitespace; stop at the first other line (or the end)."""
    while pos < len(blob):
        end = blob.find(b"\n", pos)
        line = blob[pos:] if end < 0 else blob[pos:end]
        if line.strip():
            return pos
        if end < 0:
            return len(blob)
        pos = end + 1
    return pos


def _next_line(blob: bytes, pos: int, source: str, nplot: int, what: str) -> Tuple[str, int]:
    """Return the header line starting at pos (decoded, without its end of line) and the next position."""
    end = blob.find(b"\n", pos)
    if end < 0:
        raise _err(source, nplot, f"file ends inside the header ({what}); the file is truncated")
    raw = blob[pos:end]
    if raw.endswith(b"\r"):
        raw = raw[:-1]
    try:
        line = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise _err(source, nplot, f"header line at byte {pos} is not text: {raw[:40]!r}") from None
    if any((ord(c) < 32 and c != "\t") or ord(c) == 127 for c in line):
        raise _err(source, nplot, f"header line at byte {pos} holds control characters: {raw[:40]!r}")
    return line, end + 1


def _parse_int(text: str, key: str, source: str, nplot: int) -> int:
    text = text.strip()
    if not _INDEX_RE.fullmatch(text):
        raise _err(source, nplot, f"header field {key!r} is not a whole number: {text!r}")
    return int(text)


def _parse_plot(blob: bytes, pos: int, source: str, nplot: int) -> Tuple[Plot, int]:
    fields: Dict[str, str] = {}
    commands: List[str] = []
    options: List[str] = []
    first = True
    # Header fields, up to the "Variables:" line.
    while True:
        line, pos = _next_line(blob, pos, source, nplot, "before Variables:")
        if first and not line.startswith("Title:"):
            raise _err(source, nplot, f"a plot must start with 'Title:', found {line[:60]!r}")
        first = False
        if line.strip() == "Variables:":
            break
        if line.strip() in ("Values:", "Binary:"):
            raise _err(source, nplot, f"{line.strip()!r} before the 'Variables:' list")
        key, sep, value = line.partition(":")
        if not sep:
            raise _err(source, nplot, f"garbled header line (no 'key:'): {line[:60]!r}")
        key = key.strip()
        if key in _REPEATABLE_KEYS:
            (commands if key == "Command" else options).append(value.strip())
        elif key in _SINGLE_KEYS:
            if key in fields:
                raise _err(source, nplot, f"header field {key!r} given twice")
            fields[key] = value.strip()
        else:
            raise _err(source, nplot, f"garbled header line (unknown field {key!r}): {line[:60]!r}")
    missing = [k for k in _REQUIRED_KEYS if k not in fields]
    if missing:
        raise _err(source, nplot, f"missing header field(s): {', '.join(missing)}")

    flags = tuple(fields["Flags"].lower().split())
    unknown = [f for f in flags if f not in _KNOWN_FLAGS]
    if unknown:
        raise _err(source, nplot, f"unknown flag(s) {unknown} in 'Flags: {fields['Flags']}'")
    if ("real" in flags) == ("complex" in flags):
        raise _err(source, nplot, f"'Flags: {fields['Flags']}' must say exactly one of real or complex")
    is_complex = "complex" in flags
    nvars = _parse_int(fields["No. Variables"], "No. Variables", source, nplot)
    npoints = _parse_int(fields["No. Points"], "No. Points", source, nplot)
    if nvars < 1:
        raise _err(source, nplot, "No. Variables is zero")
    if npoints < 1:
        raise _err(source, nplot, "No. Points is zero: the plot holds no data")

    variables: List[Variable] = []
    for i in range(nvars):
        line, pos = _next_line(blob, pos, source, nplot, f"variable {i} of {nvars}")
        parts = line.split()
        if len(parts) < 3 or not line[:1].isspace():
            raise _err(source, nplot, f"garbled variable line {i} of {nvars}: {line[:60]!r}")
        if not _INDEX_RE.fullmatch(parts[0]) or int(parts[0]) != i:
            raise _err(source, nplot, f"variable line {i} has index {parts[0]!r}, expected {i}")
        params = tuple(parts[3:])
        if any("=" not in p for p in params):
            raise _err(source, nplot, f"garbled variable line {i}: {line[:60]!r}")
        variables.append(Variable(i, parts[1], parts[2], params))

    line, pos = _next_line(blob, pos, source, nplot, "data marker")
    marker = line.strip()
    if marker == "Binary:":
        values, pos = _read_binary(blob, pos, nvars, npoints, is_complex, source, nplot)
    elif marker == "Values:":
        values, pos = _read_ascii(blob, pos, nvars, npoints, is_complex, source, nplot)
    else:
        raise _err(
            source, nplot,
            f"expected 'Binary:' or 'Values:' after {nvars} variables, found {line[:60]!r} "
            "(No. Variables disagrees with the list, or the header is damaged)",
        )

    if not np.all(np.isfinite(values)):
        bad = np.argwhere(~np.isfinite(values))[0]
        raise _err(
            source, nplot,
            f"non-finite value (NaN or inf) at point {bad[0]} of variable {variables[bad[1]].name!r}",
        )

    arrays = []
    for i in range(nvars):
        col = np.ascontiguousarray(values[:, i])
        if is_complex and i == 0 and not np.any(col.imag):
            col = np.ascontiguousarray(col.real)
        col.setflags(write=False)
        arrays.append(col)

    plot = Plot(
        title=fields["Title"],
        date=fields.get("Date", ""),
        plotname=fields["Plotname"],
        flags=flags,
        variables=tuple(variables),
        npoints=npoints,
        arrays=tuple(arrays),
        commands=tuple(commands),
        options=tuple(options),
        dimensions=fields.get("Dimensions"),
        source=source,
    )
    # What follows the data must be nothing, blank lines, or the next plot's "Title:".
    nxt = _skip_blank_lines(blob, pos)
    if nxt < len(blob) and not blob.startswith(b"Title:", nxt):
        raise _err(
            source, nplot,
            f"unexpected bytes after the {npoints} points of the header at byte {pos} "
            f"({blob[nxt:nxt + 20]!r}); No. Points disagrees with the data or the file is damaged",
        )
    return plot, pos


def _read_binary(blob, pos, nvars, npoints, is_complex, source, nplot):
    width = 16 if is_complex else 8
    need = nvars * npoints * width
    have = len(blob) - pos
    if have < need:
        full = have // (nvars * width)
        raise _err(
            source, nplot,
            f"binary data truncated: header says {npoints} points ({need} bytes), file holds {have} bytes "
            f"({full} whole points{' and a partial one' if have % (nvars * width) else ''})",
        )
    raw = np.frombuffer(blob, dtype="<f8", count=need // 8, offset=pos)
    if is_complex:
        values = raw[0::2] + 1j * raw[1::2]
        values = values.reshape(npoints, nvars)
    else:
        values = raw.reshape(npoints, nvars).astype(np.float64)
    return values, pos + need


def _read_ascii(blob, pos, nvars, npoints, is_complex, source, nplot):
    dtype = np.complex128 if is_complex else np.float64
    # Every value takes at least two bytes (a digit and a separator): a damaged No. Points cannot make the
    # reader allocate more than the file could hold.
    if npoints * nvars * 2 > len(blob) - pos:
        raise _err(
            source, nplot,
            f"ASCII data truncated: the header says {npoints} points of {nvars} variables, "
            f"the file holds only {len(blob) - pos} bytes after 'Values:'",
        )
    values = np.empty((npoints, nvars), dtype=dtype)
    point, var = 0, -1  # var == -1: the next token is the point index
    n = len(blob)
    while point < npoints:
        if pos >= n:
            raise _err(
                source, nplot,
                f"ASCII data truncated: header says {npoints} points, file ends in point {point}",
            )
        end = blob.find(b"\n", pos)
        if end < 0:
            # Every data line of a complete file ends with a newline; a last line without one was cut.
            raise _err(source, nplot, f"ASCII data truncated: last line at byte {pos} is incomplete")
        try:
            tokens = blob[pos:end].decode("ascii").split()
        except UnicodeDecodeError:
            raise _err(source, nplot, f"non-text bytes in ASCII data at byte {pos}") from None
        line_start = pos
        pos = end + 1
        for tok in tokens:
            if point >= npoints:
                raise _err(
                    source, nplot,
                    f"more values than the header's {npoints} points on the line at byte {line_start}",
                )
            if var < 0:
                if not _INDEX_RE.fullmatch(tok) or int(tok) != point:
                    raise _err(
                        source, nplot,
                        f"ASCII data: expected index {point} at byte {line_start}, found {tok[:30]!r}",
                    )
                var = 0
                continue
            values[point, var] = _ascii_value(tok, is_complex, source, nplot, point, var)
            var += 1
            if var == nvars:
                point, var = point + 1, -1
    return values, pos


def _ascii_value(tok, is_complex, source, nplot, point, var):
    if is_complex:
        m = _COMPLEX_RE.fullmatch(tok)
        if m:
            return complex(float(m.group(1)), float(m.group(2)))
    elif _REAL_RE.fullmatch(tok):
        return float(tok)
    low = tok.lower()
    if "nan" in low or "inf" in low:
        raise _err(source, nplot, f"non-finite value {tok!r} at point {point}, variable {var}")
    kind = "complex 're,im'" if is_complex else "real"
    raise _err(source, nplot, f"non-numeric value {tok[:30]!r} at point {point}, variable {var} ({kind} expected)")
