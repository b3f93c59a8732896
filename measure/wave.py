"""Reader for ngspice wrdata tables and the shared signal helpers."""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

LOAD_OHM = 50.0
GRID_POINTS_PER_PERIOD = 128
MIN_SAMPLES_PER_PERIOD = 16


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, scale, columns):
        self.path = Path(path)
        self.scale = scale
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            found = ", ".join(self.columns)
            raise MeasureError(f"{self.path} has no column {name} (found {found})")
        return self.columns[name]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex, a real one was expected")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is real, a complex pair was expected")
        return values

    @property
    def x(self):
        return self.columns[self.scale]


def read_table(path, scale):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"data file {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()

    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[header_index].split()]
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, expected {scale} "
                           "(write the table with wr_singlescale and wr_vecnames)")

    # pair complex columns
    groups = []
    for index, name in enumerate(names):
        if groups and groups[-1][0] == name and len(groups[-1][1]) == 1:
            groups[-1][1].append(index)
        else:
            groups.append((name, [index]))
    seen = set()
    for name, _ in groups:
        if name in seen:
            raise MeasureError(f"{path}: column {name} appears more than once")
        seen.add(name)
    if len(groups[0][1]) != 1:
        raise MeasureError(f"{path}: the scale {scale} is written as a complex pair")

    rows = []
    for number, line in enumerate(lines[header_index + 1:], start=header_index + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, "
                               f"the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number} holds a NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two data rows")
    data = np.array(rows)

    steps = np.diff(data[:, 0])
    if scale == "frequency" and np.any(steps <= 0):
        raise MeasureError(f"{path}: frequency does not increase at every row")
    if np.any(steps < 0):
        raise MeasureError(f"{path}: {scale} runs backwards at line "
                           f"{header_index + 3 + int(np.argmax(steps < 0))}")

    columns = {}
    for name, indices in groups:
        if len(indices) == 2:
            columns[name] = data[:, indices[0]] + 1j * data[:, indices[1]]
        else:
            columns[name] = data[:, indices[0]]
    return Table(path, scale, columns)


def write_table(path, scale, columns):
    """Write columns in the wrdata layout, complex arrays as two columns."""
    names, arrays = [scale], [np.asarray(columns[scale], dtype=float)]
    for name, values in columns.items():
        if name == scale:
            continue
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            arrays += [values.real, values.imag]
        else:
            names.append(name)
            arrays.append(values.astype(float))
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in np.column_stack(arrays):
            out.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


def check_covered(t, start, stop, what="window"):
    slack = 1e-6 * max(stop - start, 1e-15)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"{what} {start * 1e9:.4f} to {stop * 1e9:.4f} ns is not covered "
                           f"by the data ({t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns)")
    if stop <= start:
        raise MeasureError(f"{what} {start * 1e9:.4f} to {stop * 1e9:.4f} ns is empty")


def clip(t, x, start, stop):
    """Samples inside [start, stop] with the ends interpolated."""
    check_covered(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, x)


def average(t, x, start, stop):
    times, values = clip(t, x, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def step_count(table, step):
    """Number of whole steps in a stepped transient, which must start at 0."""
    t = table.x
    if abs(t[0]) > 1e-3 * step:
        raise MeasureError(f"{table.path}: the transient starts at {t[0] * 1e9:g} ns, "
                           "the steps start at 0")
    count = math.floor((t[-1] - t[0]) / step + 1e-6)
    if count < 2:
        raise MeasureError(f"{table.path}: fewer than two {step * 1e9:g} ns steps")
    return count


def step_peaks(table, columns, step):
    """Largest magnitude of each column over the whole of every step, one array a column.

    The whole step is taken, its settling included, since a device outside its model's range
    during the settling is outside it all the same.
    """
    t = table.x
    peaks = {name: [] for name in columns}
    for index in range(step_count(table, step)):
        inside = (t >= index * step) & (t <= (index + 1) * step)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{table.path}: step {index} holds fewer than two samples")
        for name in columns:
            values = table.real(name)[inside]
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{table.path}: {name} is not finite in step {index}")
            peaks[name].append(float(np.max(np.abs(values))))
    return {name: np.array(values) for name, values in peaks.items()}


def whole_periods_start(stop, length, freq):
    periods = math.floor(length * freq + 1e-9)
    if periods < 1:
        raise MeasureError(f"a {length * 1e9:.3f} ns window holds no whole period "
                           f"at {freq / 1e9:.4f} GHz")
    return stop - periods / freq


def tone(t, x, freq, start, stop):
    """Complex peak amplitude of the tone at freq over [start, stop].

    The window must hold whole periods of freq. We put the non-uniform samples
    through a cubic spline onto a uniform grid and sum there. The trapezoid
    rule on the raw points does as well on a lone 2.44 GHz tone with uneven
    steps of up to 4 ps (2e-4 dB), but it leaks the tones into IM3 bins at
    -56 dBc by up to 0.04 dB, where the spline stays below 1e-5 dB.
    """
    check_covered(t, start, stop)
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns holds "
                           f"{periods:.4f} periods of {freq / 1e9:.4f} GHz, not a whole number")

    before = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    after = min(int(np.searchsorted(t, stop, side="left")), len(t) - 1)
    largest = np.max(np.diff(t[before:after + 1]))
    if largest > 1 / (MIN_SAMPLES_PER_PERIOD * freq):
        raise MeasureError(f"time step of {largest * 1e12:.1f} ps near {start * 1e9:.3f} ns "
                           f"is too coarse for {freq / 1e9:.4f} GHz")

    # Fit only the samples that bracket the window, because the next amplitude
    # step of a stepped transient starts right after it.
    times, values = t[before:after + 1], x[before:after + 1]
    keep = np.concatenate((np.diff(times) > 0, [True]))
    times, values = times[keep], values[keep]

    count = int(round(periods)) * GRID_POINTS_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    samples = CubicSpline(times, values)(grid)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))


def source_tone(t, x, freq, start, stop, name):
    """Tone of a stimulus, which must hold most of its AC power at freq."""
    amplitude = tone(t, x, freq, start, stop)
    mean = average(t, x, start, stop)
    spread = average(t, (x - mean) ** 2, start, stop)
    if not abs(amplitude) ** 2 / 2 > 0.5 * spread or spread == 0:
        raise MeasureError(f"{name} carries no tone at {freq / 1e9:g} GHz "
                           f"from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return amplitude


def load_power(amplitude):
    """Power into the 50 ohm load for a peak voltage amplitude."""
    return abs(amplitude) ** 2 / (2 * LOAD_OHM)


def available_power(emf_amplitude):
    """Available power of a 50 ohm source for its peak open-circuit amplitude."""
    return abs(emf_amplitude) ** 2 / (8 * LOAD_OHM)


def dbm(power):
    if not power > 0:
        raise MeasureError(f"power {power:g} W has no dBm value")
    return 10 * math.log10(power / 1e-3)


def crossings(t, x, level, rising=True, hysteresis=0.0):
    """Times where x crosses level, with a band of +-hysteresis against chatter.

    level may be a scalar or an array on the same samples (vdd/2 of a ramping
    supply). An edge counts once x has left the band on one side and reached
    it on the other. Its time is the last crossing of level in between.
    """
    offset = x - level
    if not rising:
        offset = -offset
    state = np.where(offset < -hysteresis, -1, np.where(offset > hysteresis, 1, 0))
    marked = np.nonzero(state)[0]
    marks = state[marked]
    edges = np.nonzero((marks[:-1] == -1) & (marks[1:] == 1))[0]

    times = []
    for edge in edges:
        low, high = marked[edge], marked[edge + 1]
        segment = offset[low:high + 1]
        ups = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
        k = low + ups[-1]
        fraction = -offset[k] / (offset[k + 1] - offset[k])
        times.append(t[k] + fraction * (t[k + 1] - t[k]))
    return np.array(times)


def data_path(argument, name):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no data file given and SIGNOFF_DIR is not set (looking for {name})")
    return Path(folder) / name


def supply(argument):
    if argument is not None:
        return argument
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {value}")
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD is not positive: {value}")
    return vdd


def figure(name, value, digits=6):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
        return
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    print(f"{name} = {value:.{digits}g}")


def run(main, argv=None):
    """Call main and turn a MeasureError into a message and exit status 1."""
    try:
        return main(argv) or 0
    except MeasureError as error:
        sys.stdout.flush()
        print(f"error: {error}", file=sys.stderr)
        return 1
