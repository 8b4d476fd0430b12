# ------------------------------------------------------------------
# waveform.py   ngspice wrdata columns, edges and sampling
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError

# ------------------------------------------------------------------
# File layout
# ------------------------------------------------------------------
# ngspice with "set wr_singlescale" and "set wr_vecnames" writes one header
# line of names, the scale (time or frequency) first, then one row per point.
# A complex vector takes two adjacent columns under the same name, real part
# first and imaginary part second.
SCALES = ("time", "frequency")


class Waveform:
    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    def column(self, name):
        key = name.lower()
        if key not in self.columns:
            names = ", ".join(self.columns)
            raise MeasureError(f"{self.path}: no column {name} (has {names})")
        return self.columns[key]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex, expected real")
        return values

    def complex_names(self):
        return [name for name, values in self.columns.items() if np.iscomplexobj(values)]


def read(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [name.lower() for name in lines[0].split()]
    if names[0] not in SCALES:
        raise MeasureError(f"{path}: header must start with time or frequency, got {names[0]!r}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: {names[0]} is not monotonic (more than one sweep?)")

    # columns, joining complex pairs
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} repeats (write with set wr_singlescale)")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return Waveform(path, columns)


def write(path, columns):
    names = []
    fields = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, np.column_stack(fields), fmt="%.12e", header=header, comments="")


# ------------------------------------------------------------------
# Edges and sampling
# ------------------------------------------------------------------
def crossings(time, signal, level, edge):
    above = signal > level
    if edge == "falling":
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    elif edge == "rising":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        raise ValueError(f"edge must be rising or falling, got {edge!r}")
    ends = starts + 1
    fraction = (level - signal[starts]) / (signal[ends] - signal[starts])
    return time[starts] + fraction * (time[ends] - time[starts])


def sample(time, values, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError(f"sample time outside the record {time[0]:g} to {time[-1]:g} s")
    return np.interp(at, time, values)
