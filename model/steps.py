"""Tones of stepped-amplitude transients, and the output P1dB that they give."""

import math

import numpy as np

from measure.wave import (MeasureError, available_power, average, dbm, load_power, source_tone,
                          step_count, tone, whole_periods_start)

FREQ = 2.44e9
STEP = 5e-9
WINDOW = 3e-9

# Each window ends this long before its step does. The tone's spline takes in the first
# sample after the window, and a memoryless model's output already jumps there with the
# drive's 1 ps edge.
GUARD = 10e-12


def emf_of_dbm(level):
    """Peak emf of a 50 ohm source that makes level dBm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))


def stepped_pwl(levels, step=STEP, edge=1e-12):
    """PWL source that holds each level for one step, with edge-long transitions."""
    points = []
    for index, level in enumerate(levels):
        start = index * step + (edge if index else 0.0)
        points += [(start, level), ((index + 1) * step, level)]
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points) + ")"


def step_means(table, columns, step=STEP, window=WINDOW, freq=FREQ):
    """Mean of each column over the same whole periods that step_tones takes in every step."""
    t = table.x
    means = {name: [] for name in columns}
    for index in range(step_count(table, step)):
        stop = min((index + 1) * step, t[-1]) - GUARD
        start = whole_periods_start(stop, window, freq)
        for name in columns:
            means[name].append(average(t, table.real(name), start, stop))
    return {name: np.array(values) for name, values in means.items()}


def step_tones(table, columns, source="emf", step=STEP, window=WINDOW, freq=FREQ):
    """Complex tone of each column in the last whole periods of every step.

    The source column must carry its tone in every step. Returns a dict of
    arrays, one entry a step, with the source under its own name.
    """
    t = table.x
    count = step_count(table, step)
    if window > step:
        raise MeasureError("the analysis window is longer than a step")

    tones = {name: [] for name in [source, *columns]}
    for index in range(count):
        stop = min((index + 1) * step, t[-1]) - GUARD
        start = whole_periods_start(stop, window, freq)
        tones[source].append(source_tone(t, table.real(source), freq, start, stop,
                                         f"{source} in step {index}"))
        for name in columns:
            tones[name].append(tone(t, table.real(name), freq, start, stop))
    return {name: np.array(values) for name, values in tones.items()}


def compression(emf, out):
    """Available power, output power (dBm) and compression (dB) of each step.

    emf and out are the peak tones of the source and of the 50 ohm load. The
    gain of the first step is the reference, as in the p1db bench.
    """
    available = np.array([dbm(available_power(value)) for value in emf])
    if np.any(np.diff(available) < 0.01):
        raise MeasureError("the source power does not rise at every step")
    output = np.array([dbm(load_power(value)) for value in out])
    gain = output - available
    return available, output, gain[0] - gain


def p1db_point(emf, out):
    """Step below the 1 dB point, the fraction of the way to the next, and the available
    and output powers (dBm) there. The gain of the first step is the reference."""
    available, output, drop = compression(emf, out)
    over = np.nonzero(drop >= 1)[0]
    if len(over) == 0:
        raise MeasureError(f"no step compresses by 1 dB (the most is {np.max(drop):.3f} dB)")
    upper = int(over[0])
    lower = upper - 1
    fraction = (1 - drop[lower]) / (drop[upper] - drop[lower])
    return (lower, fraction, available[lower] + fraction * (available[upper] - available[lower]),
            output[lower] + fraction * (output[upper] - output[lower]))


def p1db(emf, out):
    """Output power (dBm) where the gain has fallen 1 dB below that of the first step."""
    return p1db_point(emf, out)[3]
