import argparse
import csv
import os
import signal
import sys
import time

from .. import files, kit, spice
from . import bench as benches, large_signal, picture, step_check
from .waves import MeasureError

FIGURE_FORMATS = {"peak_at_end": "{:d}", "drives": "{:d}"}
COLUMNS = [
    ("pav_dbm", "{:+.1f}", lambda item: item.pav_dbm),
    ("periods", "{:d}", lambda item: item.periods),
    ("pin_dbm", "{:+.2f}", lambda item: item.pin_dbm),
    ("pout_dbm", "{:.2f}", lambda item: item.pout_dbm),
    ("gain_db", "{:.2f}", lambda item: item.gain_db),
    ("pdc_mw", "{:.2f}", lambda item: item.pdc * 1e3),
    ("pae_pct", "{:.2f}", lambda item: item.pae * 100),
    ("vce_ratio", "{:.3f}", lambda item: item.vce_q2 / item.vce_q1),
    ("vcb_q1_v", "{:.3f}", lambda item: item.vcb_q1),
    ("vcb_q2_v", "{:.3f}", lambda item: item.vcb_q2),
    ("vbc_fwd_v", "{:.3f}", lambda item: item.vbc_forward),
    ("zvs_pct", "{:.1f}", lambda item: 100 * item.zvs),
    ("drain_eff_pct", "{:.2f}", lambda item: 100 * item.pout / item.p_vcc),
    ("sub_harmonic_dbc", "{:.1f}", lambda item: item.sub_harmonic_dbc),
    ("choke_drop_pct", "{:.3f}", lambda item: 100 * item.choke_drop / item.vcc),
    ("ic_avg_ma", "{:.3f}", lambda item: 1e3 * item.ic_avg_emitter),
    ("ic_peak_ma", "{:.3f}", lambda item: 1e3 * item.ic_peak_emitter),
    ("pout_to_come_db", "{:.4f}", lambda item: item.pout_to_come_db),
    ("mid_to_come_mv", "{:.2f}", lambda item: item.mid_to_come_v * 1e3),
]


def drive_list(text):
    try:
        drives = [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of dBm values") from None
    if not drives:
        raise argparse.ArgumentTypeError("no drive given")
    return drives


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def count(text):
    value = whole(text)
    # the settling fit needs four groups in the second half
    least = 8 * large_signal.GROUP
    if value < least or value % large_signal.GROUP:
        raise argparse.ArgumentTypeError(f"{value} periods: at least {least}, in whole groups "
                                         f"of {large_signal.GROUP}")
    return value


def steps_of(text):
    value = whole(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} steps a period")
    return value


def table(points):
    lines = ["# " + " ".join(name for name, _, _ in COLUMNS)]
    for item in points:
        lines.append("# " + " ".join(form.format(value(item)) for _, form, value in COLUMNS))
    return lines


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([name for name, _, _ in COLUMNS])
        for item in points:
            writer.writerow([form.format(value(item)) for _, form, value in COLUMNS])


def end_on_signals(bench, name):
    # A stop ends the ngspice runs too, which would otherwise go on alone.
    def stop(number, frame):
        bench.stop()
        print(f"{name}: stopped by signal {number}", file=sys.stderr)
        os._exit(128 + number)

    for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, stop)


def large_signal_command(options):
    bvcbo = kit.bvcbo()
    bench = benches.from_environment(options.out, options.header, options.netlist, options.corner)
    end_on_signals(bench, "large_signal")
    with step_check.Running(bench.folder):
        start = time.monotonic()
        if options.drives:
            points = sorted(large_signal.measure(bench, options.drives, options.periods,
                                                 options.steps, options.keep),
                            key=lambda item: item.pav_dbm)
        else:
            points = large_signal.sweep(bench, options.periods, options.steps)
        # a single listed drive has no sweep figures, only its row of the table
        figures = large_signal.figures(points, bvcbo) if len(points) > 1 else {}
        wall = time.monotonic() - start

        write_csv(os.path.join(bench.folder, "sweep.csv"), points)
        summary = (f"large_signal {bench.corner}: {bench.runs} runs at T/{options.steps}, "
                   f"{wall:.0f} s, {bench.seconds:.0f} s of ngspice")
        with open(os.path.join(bench.folder, "time.txt"), "w") as handle:
            handle.write(summary + "\n")
        if figures:
            peak = large_signal.peak_pae(points)
            picture.plot(peak, bench.corner, options.steps,
                         os.path.join(bench.folder, f"waves_{bench.corner}.png"))
            step_check.write(bench.folder, step_check.found(bench, points, options.steps))
    print(f"# {summary}; BVCBO {bvcbo:g} V from the kit's process specification")
    print("\n".join(table(points)))
    for name, value in figures.items():
        print(f"{name} = " + FIGURE_FORMATS.get(name, "{:.4f}").format(value))


STEP_COLUMNS = ["role", "pav_dbm", "periods", "pout_dbm", "pout_fine_dbm", "gain_db",
                "gain_fine_db", "pae_pct", "pae_fine_pct", "vbc_fwd_fine_v"]


def step_table(result, points):
    fine = {item.pav_dbm: item for item in points}
    rows = [STEP_COLUMNS]
    for role in step_check.ROLES:
        drive = result["drives"][role]
        coarse, item = result["points"][drive], fine[drive]
        rows.append([role, f"{drive:+.1f}", f"{item.periods:d}",
                     f"{coarse['pout_dbm']:.3f}", f"{item.pout_dbm:.3f}",
                     f"{coarse['gain_db']:.3f}", f"{item.gain_db:.3f}",
                     f"{coarse['pae_pct']:.2f}", f"{100 * item.pae:.2f}",
                     f"{item.vbc_forward:.3f}"])
    return rows


def step_check_command(options):
    bench = benches.from_environment(options.out, options.header, options.netlist, options.corner)
    end_on_signals(bench, "step_check")
    folder = options.sweep or step_check.sweep_folder(bench.folder)
    start = time.monotonic()
    result = step_check.wait_for(folder)
    waited = time.monotonic() - start
    points, (level, pae) = step_check.check(bench, result, options.periods, options.steps)
    wall = time.monotonic() - start - waited

    rows = step_table(result, points)
    with open(os.path.join(bench.folder, "steps.csv"), "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    summary = (f"step_check {bench.corner}: {bench.runs} runs at T/{options.steps}, "
               f"{wall:.0f} s, {bench.seconds:.0f} s of ngspice, after {waited:.0f} s "
               "waiting for large_signal")
    with open(os.path.join(bench.folder, "time.txt"), "w") as handle:
        handle.write(summary + "\n")
    print(f"# {summary}; T/{result['steps']} figures from {folder}")
    print("\n".join("# " + " ".join(row) for row in rows))
    print(f"step_shift_db = {level:.4f}")
    print(f"step_shift_pae_pts = {pae:.4f}")


def bench_options(parser, periods):
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner name for the report (default $SIGNOFF_CORNER)")
    parser.add_argument("--periods", type=count, default=periods,
                        help="periods to the first checkpoint")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m shale_stack.measure")
    commands = parser.add_subparsers(dest="bench", required=True)
    ls = commands.add_parser("large_signal", help="transient power sweep at f0")
    bench_options(ls, large_signal.PERIODS)
    ls.add_argument("--steps", type=steps_of, default=large_signal.STEPS,
                    help="largest time step, as a fraction of the period")
    ls.add_argument("--drives", type=drive_list,
                    help="available powers in dBm, in place of the two-pass sweep "
                    "(--drives=-5,3 where the first is negative)")
    ls.add_argument("--keep", action="store_true",
                    help="with --drives, keep the waveforms of each checkpoint (waveN.raw)")
    steps = commands.add_parser(
        "step_check", help="large_signal's peak-PAE and saturation drives at a finer step")
    bench_options(steps, step_check.PERIODS)
    steps.add_argument("--steps", type=steps_of, default=step_check.STEPS,
                       help="largest time step, as a fraction of the period")
    steps.add_argument("--sweep", help="large_signal's run folder at the same corner "
                       "(default: beside the run folder, as signoff lays them out)")
    options = parser.parse_args(arguments)
    command = {"large_signal": large_signal_command, "step_check": step_check_command}
    try:
        command[options.bench](options)
    except (MeasureError, kit.KitError, spice.SpiceError, files.OutputError, OSError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    return 0

