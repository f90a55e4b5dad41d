import math

import numpy as np

from ..files import read_bytes


class MeasureError(RuntimeError):
    pass


class Void(MeasureError):
    """A run whose figures would be untrue: unsettled, or its DC power disagrees."""


class Unsettled(Void):
    pass


# NGSPICE TABLES
def number_rows(text, path, columns, what):
    """The rows of a wrdata table, each of exactly columns numbers; blank lines are skipped."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not all numbers") from None
        if len(values) != columns:
            raise MeasureError(f"{path}: line {number} has {len(values)} columns, not the "
                               f"{columns} of {what}")
        rows.append(values)
    return rows


# NGSPICE RAW FILES
def read_raw(path):
    """Vectors of a binary ngspice raw file of one real analysis, by lower-case name."""
    data = read_bytes(path, MeasureError)
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode("utf-8", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, not a real analysis")
    if count != len(names) or not names or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed against {count}, "
                           "or the first is not time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data where {count} vectors of "
                           f"{points} points need {8 * count * points}; the run was cut short")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    if points < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(waves, name, source="the waveforms"):
    try:
        return waves[name]
    except KeyError:
        raise MeasureError(f"{source} hold no {name}") from None


# PERIODIC WINDOWS
def resample(time, values, f0, first, last, per_period):
    """values on a uniform grid over the whole periods first..last (counted from 0)."""
    if not 0 <= first < last:
        raise MeasureError(f"the window {first}..{last} periods is empty")
    if time[0] > first / f0 or time[-1] < last / f0 * (1 - 1e-9):
        raise MeasureError(f"the run from {time[0] * f0:g} to {time[-1] * f0:g} periods does "
                           f"not hold the window {first}..{last}")
    grid = (first + np.arange((last - first) * per_period) / per_period) / f0
    return np.interp(grid, time, values)


def harmonic(samples, periods, order):
    """Complex peak amplitude of harmonic order (0 is the mean) over whole periods."""
    spectrum = np.fft.rfft(samples) / len(samples)
    index = round(order * periods)
    if abs(index - order * periods) > 1e-9 or index >= len(spectrum):
        raise MeasureError(f"harmonic {order} falls between the bins of {periods} periods")
    return spectrum[0].real if index == 0 else 2 * spectrum[index]


def power(voltage, current):
    """Real power of two phasors of peak amplitude."""
    return 0.5 * (voltage * np.conj(current)).real


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"{watts:g} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


# SETTLING
def settling(times, values, taus):
    """Change still to come after the last value, from the best fit of a + b exp(-t/tau).

    tau runs over taus; for each, a and b are a linear least-squares fit, and the
    tau of least residual is kept. The answer is the fit's last value less a, so a
    drift that no tau in the range explains reads as a large change to come.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 4:
        raise MeasureError(f"{len(times)} groups are too few to fit a settling curve")
    best = None
    span = times[-1] - times[0]
    for tau in taus:
        # decay runs from 1 at the first group, so no tau overflows it
        decay = np.exp(-(times - times[0]) / tau)
        basis = np.column_stack([np.ones_like(times), decay])
        try:
            (level, step), *_ = np.linalg.lstsq(basis, values, rcond=None)
        except np.linalg.LinAlgError as error:
            raise MeasureError(f"the settling fit failed at tau = {tau:g} ({error})") from None
        residual = float(np.sum((basis @ [level, step] - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(step * math.exp(-span / tau)), float(tau))
    return best[1], best[2]

