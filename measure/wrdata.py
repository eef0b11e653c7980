"""Reader for ngspice wrdata files."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError


@dataclass(frozen=True)
class WrData:
    names: tuple
    scale: np.ndarray
    values: np.ndarray

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasureError(f"no vector {name} in {', '.join(self.names) or 'an unnamed file'}")
        return self.values[self.names.index(name)]


def _numbers(line):
    try:
        return [float(word) for word in line.split()]
    except ValueError:
        return None


def read_wrdata(path, signals, single_scale=False):
    """Scale and signal columns of a wrdata file.

    ngspice writes a scale column before every vector ("t v1 t v2"), or once
    when wr_singlescale is set. A header line of names is present when
    wr_vecnames is set. The file must hold exactly `signals` vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").rstrip().split("\n")
    if lines == [""]:
        raise MeasureError(f"{path}: empty file")

    # header
    columns = signals + 1 if single_scale else 2 * signals
    names = ()
    if _numbers(lines[0]) is None:
        header = lines.pop(0).split()
        if len(header) != columns:
            raise MeasureError(f"{path}: header has {len(header)} names where {signals} vectors give {columns}")
        if not single_scale and len(set(header[0::2])) != 1:
            raise MeasureError(f"{path}: header scale names differ ({' '.join(header)})")
        names = tuple(header[1:] if single_scale else header[1::2])
        if not lines:
            raise MeasureError(f"{path}: header but no data")

    # rows
    rows = []
    for number, line in enumerate(lines, start=2 if names else 1):
        row = _numbers(line)
        if row is None or not row:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:80]!r}")
        if len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} columns where {signals} vectors give {columns}")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a NaN or an infinity")

    if single_scale:
        scale, values = data[:, 0], data[:, 1:].T
    else:
        scale, values = data[:, 0], data[:, 1::2].T
        if np.any(data[:, 0::2] != scale[:, None]):
            raise MeasureError(f"{path}: scale columns disagree, so the vectors do not share one scale")
    return WrData(names, scale, values)


def read_record(path, vectors, signals, writer="the bench writes"):
    """A single-scale wrdata record whose header must name exactly `vectors`, renamed to `signals`."""
    wave = read_wrdata(path, len(vectors), single_scale=True)
    if not wave.names:
        raise MeasureError(f"{path} has no header line, so its columns cannot be checked")
    for column, (found, wanted) in enumerate(zip(wave.names, vectors), start=2):
        if found != wanted:
            raise MeasureError(f"{path} holds {found} in column {column}, where {writer} {wanted}")
    if np.any(np.diff(wave.scale) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return WrData(tuple(signals), wave.scale, wave.values)
