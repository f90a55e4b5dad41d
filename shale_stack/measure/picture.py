from . import sub_harmonic
from .waves import MeasureError

TRACES = ("periods", "v(rfout)", "v(mid)", "q2 base", "q1 base", "ic q2", "ic q1")


def draw(point, corner, steps):
    """Voltages above and the two arrays' collector currents below, over the last periods."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    missing = [name for name in TRACES if name not in point.trace]
    if missing:
        raise MeasureError(f"the point at {point.pav_dbm:+.1f} dBm keeps no trace of "
                           f"{', '.join(missing)}")
    trace = point.trace
    periods = trace["periods"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9.6, 6.0), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(periods, trace["v(rfout)"], color="tab:blue", label="V(RFOUT), Q2 collector")
    top.plot(periods, trace["v(mid)"], color="tab:orange", label="V(MID)")
    top.plot(periods, trace["q2 base"], color="tab:green", label="a Q2 base")
    top.plot(periods, trace["q1 base"], color="tab:red", label="a Q1 base")
    top.axhline(point.vcc, color="gray", linewidth=0.8, linestyle=":", label="VCC")
    top.set_ylabel("voltage (V)")
    top.grid(True, linewidth=0.3)
    # legends beside the axes, because the traces fill the plot area
    top.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    top.set_title(f"stack_pa at {corner}, {point.pav_dbm:+.1f} dBm available (peak PAE), "
                  f"T/{steps} steps: {point.pout_dbm:.2f} dBm out, "
                  f"{100 * point.pae:.1f} % PAE, {point.gain_db:.2f} dB", fontsize=9)

    bottom.plot(periods, 1e3 * trace["ic q2"], color="tab:blue", label="Q2 array")
    bottom.plot(periods, 1e3 * trace["ic q1"], color="tab:red", label="Q1 array")
    bottom.set_ylabel("collector current (mA)")
    bottom.set_xlabel("time (periods of f0)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    return figure


def plot(point, corner, steps, path):
    import matplotlib.pyplot as plt

    figure = draw(point, corner, steps)
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)


def plot_seeded(runs, corner, steps, path):
    """The f0/2 level in the load against time around the seed, a line for each drive."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not runs or any(not run.trace for run in runs):
        raise MeasureError("a seeded run keeps no trace of its f0/2 level")
    figure, axes = plt.subplots(figsize=(9.6, 4.8), dpi=100)
    for run in runs:
        times = sub_harmonic.timing(run.lead)
        centres = [centre - run.lead for centre, _ in run.trace]
        line, = axes.plot(centres, [level for _, level in run.trace], marker=".",
                          label=f"{run.pav_dbm:+.1f} dBm available, growth "
                                f"{run.growth_db:+.1f} dB")
        axes.axhline(run.before.floor_dbc, color=line.get_color(), linewidth=0.8,
                     linestyle=":", label=f"floor before the seed, {run.before.floor_dbc:.1f} dBc")
        for name in ("first", "second"):
            low, high = (value - run.lead for value in times[name])
            axes.axvspan(low, high, color="gray", alpha=0.12)
    seed = sub_harmonic.SEED_PERIODS
    axes.axvspan(0, seed, color="tab:orange", alpha=0.15, label="seed")
    axes.axhline(-40, color="tab:red", linewidth=0.8, linestyle="--", label="goal, -40 dBc")
    axes.set_xlabel("centre of each window from the start of the seed (periods of f0); "
                    "the gray bands are the two windows")
    axes.set_ylabel("f0/2 in the load (dBc)")
    axes.set_title(f"stack_pa at {corner}, T/{steps} steps: f0/2 in 10-period Hann windows "
                   "around a seed of f0/2", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)


def plot_small_signal(result, corner, path):
    """|S21| above and mu below from 1 to 100 GHz, a line for each operating point."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from . import small_signal

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9.6, 6.4), dpi=100, sharex=True)
    colours = {"low": "tab:blue", "fixed": "tab:orange", "high": "tab:red"}
    for state, _, words in small_signal.STATES:
        sweep = result.sweeps[state]
        ghz = sweep.frequency / 1e9
        top.plot(ghz, 20 * np.log10(abs(sweep.s[:, 1, 0])), color=colours[state],
                 label=f"{words}: {sweep.s21_db():.2f} dB at f0")
        bottom.plot(ghz, small_signal.mu(sweep.s), color=colours[state], label=words)
    figures = result.figures()
    for axes in (top, bottom):
        axes.axvline(small_signal.F0 / 1e9, color="gray", linewidth=0.8, linestyle=":")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    bottom.axhline(1, color="tab:red", linewidth=0.8, linestyle="--", label="goal, mu > 1")
    bottom.plot([figures["mu_min_ghz"]], [figures["mu_min"]], marker="o", color="black",
                linestyle="none", label=f"least, {figures['mu_min']:.3f} at "
                                        f"{figures['mu_min_ghz']:.2f} GHz")
    bottom.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    top.set_ylabel("|S21| (dB)")
    bottom.set_ylabel("mu (Edwards-Sinsky)")
    bottom.set_xlabel("frequency (GHz); the dotted line is f0")
    top.set_title(f"stack_pa with its networks between 50 ohm ports at {corner}: drift at f0 "
                  f"{figures['gain_drift_db']:.3f} dB at constant IC, "
                  f"{figures['gain_drift_fixed_vbe_db']:.3f} dB at fixed VBE", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)
