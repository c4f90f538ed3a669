# ---------------------------------------------------------------------------
# measure.py    Delay, transition, energy and charge from saved waveforms
# ---------------------------------------------------------------------------
import math

import numpy as np

COLUMNS = ("time", "input", "output", "supply", "source")

# Kit thresholds, shares of the supply
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# An output is settled within this share of a rail
SETTLED = 0.02


class MeasureError(Exception):
    pass


# ===========================================================================
# Waveform file
# ===========================================================================

def read(path, columns=COLUMNS, vectors=None):
    """Columns of a wrdata file with a single time scale and vector names. Where
    `vectors` is given, the header must name exactly those vectors in order."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two time points")
    names = lines[0].split()
    if len(names) != len(columns):
        raise MeasureError(f"{path}: {len(names)} columns, {len(columns)} expected")
    if vectors is not None and [name.lower() for name in names] != [v.lower() for v in vectors]:
        raise MeasureError(f"{path}: columns {' '.join(names)}, {' '.join(vectors)} expected")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'")
        if len(values) != len(columns) or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'")
        rows.append(values)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return dict(zip(columns, data.T))


# ===========================================================================
# Crossings
# ===========================================================================

def crossing(time, wave, level, rising, after, what):
    """First time after `after` at which the wave passes level in the given sense."""
    above = wave >= level if rising else wave <= level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = wave[index - 1], wave[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"{what} never crosses {level:.4g} V "
                       f"{'rising' if rising else 'falling'} in the window")


def edge(data, vdd, input_rise, output_rise, what):
    """Delay and 20-80 % transition of one output edge, in seconds."""
    time, inp, out = data["time"], data["input"], data["output"]
    start, stop = (0.0, 1.0) if output_rise else (1.0, 0.0)
    if abs(out[0] - start * vdd) > SETTLED * vdd:
        raise MeasureError(f"{what}: the output starts at {out[0]:.4g} V, not at its rail")
    if abs(out[-1] - stop * vdd) > SETTLED * vdd:
        raise MeasureError(f"{what}: the output ends at {out[-1]:.4g} V, not settled at its rail")
    if abs(inp[0] - (0.0 if input_rise else vdd)) > SETTLED * vdd:
        raise MeasureError(f"{what}: the input starts at {inp[0]:.4g} V, not at its rail")

    launch = crossing(time, inp, DELAY_AT * vdd, input_rise, time[0], what + " input")
    first, second = (SLEW_LOW, SLEW_HIGH) if output_rise else (SLEW_HIGH, SLEW_LOW)
    arrive = crossing(time, out, DELAY_AT * vdd, output_rise, time[0], what + " output")
    begin = crossing(time, out, first * vdd, output_rise, time[0], what + " output")
    end = crossing(time, out, second * vdd, output_rise, begin, what + " output")
    return arrive - launch, end - begin


# ===========================================================================
# Charge and energy
# ===========================================================================

def integral(time, wave):
    return float(np.sum((wave[1:] + wave[:-1]) * np.diff(time)) / 2)


def energy(data, vdd, cload, outputs=("output",)):
    """Internal energy of an edge in joules: supply energy over the window less
    the leakage before the edge and the charge that the supply put on each
    output's load. The load term is C V times the output's own swing, so an
    output that is still 1 % short of its rail costs no energy error."""
    time, supply = data["time"], -data["supply"]
    drawn = vdd * (integral(time, supply) - supply[0] * (time[-1] - time[0]))
    return drawn - sum(max(0.0, cload * vdd * (data[name][-1] - data[name][0])) for name in outputs)


def charge(data):
    """Charge that the input source delivers over the window, in coulombs."""
    return abs(integral(data["time"], data["source"]))

