import sys

import numpy as np

from shale_stack.measure import sub_harmonic
from shale_stack.measure.large_signal import F0
from shale_stack.measure.waves import read_raw

# A second reading of a kept seeded run, on ngspice's own time points: the f0/2 and
# f0 phasors of V(LOAD) by a Hann-weighted trapezoid integral, with no resampling and
# no FFT, and the seed's response as what is left of V(LOAD) once the settled
# waveform of the period before the seed is taken off.
path, lead = sys.argv[1], int(sys.argv[2])
waves = read_raw(path)
time, load = waves["time"] * F0, waves["v(load)"]
times = sub_harmonic.timing(lead)


def phasor(first, last, order):
    inside = (time >= first) & (time <= last)
    t, v = time[inside], load[inside]
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * (t - first) / (last - first))
    rotated = weight * v * np.exp(-2j * np.pi * order * t)
    return 2 * np.trapezoid(rotated, t) / np.trapezoid(weight, t)


print("| window | periods | f0 (V peak) | f0/2 (V peak) | f0/2 (dBc) |")
print("| --- | --- | --- | --- | --- |")
for name in ("first", "second"):
    first, last = times[name]
    fundamental, half = abs(phasor(first, last, 1)), abs(phasor(first, last, 0.5))
    print(f"| {name} | {first}..{last} | {fundamental:.5f} | {half:.3e} | "
          f"{20 * np.log10(half / fundamental):.2f} |")

# the settled period before the seed, repeated
period = (time >= lead - 1) & (time <= lead)
settled = lambda t: np.interp((t - lead) % 1 + lead - 1, time[period], load[period])
for name in ("first", "second"):
    first, last = times[name]
    inside = (time >= first) & (time <= last)
    left = load[inside] - settled(time[inside])
    crossings = np.nonzero(np.diff(np.sign(left)) > 0)[0]
    spacing = np.diff(time[inside][crossings])
    print(f"{name} window: what the seed left peaks at {np.max(np.abs(left)):.3e} V; "
          f"{len(crossings)} upward crossings, {np.median(spacing) if len(spacing) else 0:.2f} "
          "periods apart (median)")
