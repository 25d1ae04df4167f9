"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import MeasureError


@dataclass
class Record:
    """One wrdata file: its scale and its vectors, complex where ngspice wrote two columns."""

    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def _vector(self, name):
        if name not in self.vectors:
            raise MeasureError(f"{self.path.name}: no vector {name}")
        return self.vectors[name]

    def complex(self, name):
        vector = self._vector(name)
        if not np.iscomplexobj(vector):
            raise MeasureError(f"{self.path.name}: {name} is real, expected real and imaginary columns")
        return vector

    def real(self, name):
        vector = self._vector(name)
        if np.iscomplexobj(vector):
            raise MeasureError(f"{self.path.name}: {name} is complex, expected one real column")
        return vector


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(names, where):
    # a complex vector is written as two adjacent columns of the same name
    groups = []
    start = 0
    while start < len(names):
        end = start
        while end < len(names) and names[end] == names[start]:
            end += 1
        width = end - start
        if width > 2:
            raise MeasureError(f"{where}: {names[start]} fills {width} columns")
        if any(name == names[start] for name, _, _ in groups):
            raise MeasureError(f"{where}: {names[start]} is written twice")
        groups.append((names[start], start, width))
        start = end
    return groups


def read(path, scale):
    """Read a wrdata file whose scale column is named scale ('frequency' or 'time').

    Every malformed part raises MeasureError: a missing file, a missing or wrong
    header, a short or unparsable line, a value that is not finite, or a scale that
    does not rise (a frequency must rise strictly, time must never fall).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"missing file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasureError(f"{path.name}: empty file")

    header_line, header = lines[0]
    if any(_is_number(token) for token in header):
        raise MeasureError(f"{path.name}:{header_line}: no header of vector names (set wr_vecnames)")
    if header[0] != scale:
        raise MeasureError(f"{path.name}: scale is {header[0]}, expected {scale}")
    names = header[1:]
    if not names:
        raise MeasureError(f"{path.name}: no vectors after the scale")
    groups = _columns(names, path.name)

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise MeasureError(f"{path.name}:{number}: {len(tokens)} fields, expected {len(header)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: unparsable line") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path.name}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data lines, too few")

    data = np.array(rows)
    step = np.diff(data[:, 0])
    falling = step <= 0 if scale == "frequency" else step < 0
    if np.any(falling):
        number = lines[2 + int(np.argmax(falling))][0]
        raise MeasureError(f"{path.name}:{number}: {scale} does not rise")

    vectors = {}
    for name, start, width in groups:
        column = 1 + start
        if width == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column].copy()
    return Record(path, scale, data[:, 0].copy(), vectors)
