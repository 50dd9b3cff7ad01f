"""ngspice wrdata readers"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class WaveformError(Exception):
    """A wrdata file that cannot be read, with its file name and line."""

    def __init__(self, path, message, line=None):
        self.path = str(path)
        self.line = line
        self.message = message
        where = self.path if line is None else f"{self.path}, line {line}"
        super().__init__(f"{where}: {message}")


@dataclass
class Table:
    """Columns of one wrdata file, keyed by vector name."""

    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def real(self, name):
        column = self._column(name)
        if column.ndim != 1:
            raise WaveformError(self.path, f"vector '{name}' is complex, a real vector is expected", line=1)
        return column

    def complex(self, name):
        column = self._column(name)
        if column.ndim != 2:
            raise WaveformError(self.path, f"vector '{name}' is real, a complex vector is expected", line=1)
        return column[:, 0] + 1j * column[:, 1]

    def _column(self, name):
        key = name.lower()
        if key not in self.vectors:
            found = ", ".join(self.vectors) or "none"
            raise WaveformError(self.path, f"header has no vector '{name}' (found: {found})", line=1)
        return self.vectors[key]


def parse_header(path, line):
    """Split a wr_vecnames header into the scale name and vector column groups."""
    names = [name.lower() for name in line.split()]
    if len(names) < 2:
        raise WaveformError(path, f"header '{line.strip()}' names no vector", line=1)
    for name in names:
        if NUMBER.fullmatch(name) or NOT_FINITE.fullmatch(name):
            raise WaveformError(path, "first line is numeric, a wr_vecnames header is expected", line=1)

    # Group columns: a complex vector repeats its name for re and im
    groups = []
    column = 1
    for name in names[1:]:
        if groups and groups[-1][0] == name:
            groups[-1][2] += 1
        else:
            groups.append([name, column, 1])
        column += 1

    vectors = {}
    for name, first, count in groups:
        if name == names[0]:
            raise WaveformError(path, f"header repeats the scale '{name}' (wr_singlescale not set?)", line=1)
        if count > 2 or name in vectors:
            raise WaveformError(path, f"header names vector '{name}' more than once", line=1)
        vectors[name] = (first, count)
    return names[0], vectors, len(names)


def parse_value(path, token, number):
    if NUMBER.fullmatch(token):
        return float(token)
    if NOT_FINITE.fullmatch(token):
        raise WaveformError(path, f"value '{token}' is NaN or infinite", line=number)
    raise WaveformError(path, f"value '{token}' is not a number", line=number)


def read_table(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(path, "file not found") from None
    except OSError as error:
        raise WaveformError(path, f"cannot read file ({error.strerror})") from None

    lines = text.splitlines()
    if not lines or not text.strip():
        raise WaveformError(path, "file is empty")
    scale_name, groups, width = parse_header(path, lines[0])

    # Parse data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != width:
            raise WaveformError(path, f"{len(tokens)} columns, the header names {width}", line=number)
        rows.append([parse_value(path, token, number) for token in tokens])
    if len(rows) < 2:
        raise WaveformError(path, f"{len(rows)} data rows, at least 2 are needed")
    data = np.array(rows)

    # Check the scale rises strictly
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise WaveformError(
            path,
            f"{scale_name} does not increase ({data[first, 0]:.8g} then {data[first + 1, 0]:.8g})",
            line=first + 3,
        )

    vectors = {}
    for name, (first, count) in groups.items():
        vectors[name] = data[:, first] if count == 1 else data[:, first:first + 2]
    return Table(str(path), scale_name, data[:, 0], vectors)


def expect_scale(table, name):
    if table.scale_name != name:
        raise WaveformError(table.path, f"scale is '{table.scale_name}', '{name}' is expected", line=1)


def expect_frequency(table):
    expect_scale(table, "frequency")
    if table.scale[0] <= 0:
        raise WaveformError(table.path, f"frequency {table.scale[0]:.8g} is not positive", line=2)


def expect_positive(table, name, values):
    """Refuse a magnitude that a logarithm cannot take."""
    if np.any(values <= 0):
        first = int(np.argmax(values <= 0))
        raise WaveformError(table.path, f"{name} {values[first]:.8g} is not positive", line=first + 2)
    return values


def read_loop_gain(path, vector="loopgain"):
    """Return frequency (Hz) and complex loop gain from an AC wrdata file."""
    table = read_table(path)
    expect_frequency(table)
    return table.scale, table.complex(vector)


def read_magnitude(path, vector):
    """Return frequency (Hz) and a positive real magnitude from an AC or noise wrdata file."""
    table = read_table(path)
    expect_frequency(table)
    return table.scale, expect_positive(table, vector, table.real(vector))


def read_supply_gain(path, vector="vm(out)"):
    """Return frequency (Hz) and the output magnitude for a unit supply ripple."""
    return read_magnitude(path, vector)


def read_noise_density(path, vector="onoise_spectrum"):
    """Return frequency (Hz) and output noise density (V/rtHz) from a noise wrdata file."""
    return read_magnitude(path, vector)


def read_step(path, source="v(source)", output="v(out)"):
    """Return time (s), source and output voltages from a transient wrdata file."""
    table = read_table(path)
    expect_scale(table, "time")
    return table.scale, table.real(source), table.real(output)


def read_model_step(path, model="model", transistor="transistor"):
    """Return time (s) from the source step, model and transistor outputs (V)."""
    table = read_table(path)
    expect_scale(table, "time")
    return table.scale, table.real(model), table.real(transistor)
