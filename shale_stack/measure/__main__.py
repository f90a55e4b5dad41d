import argparse
import csv
import os
import signal
import sys
import time

from .. import kit, spice
from . import bench as benches, large_signal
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


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    # the settling fit needs four groups in the second half
    least = 8 * large_signal.GROUP
    if value < least or value % large_signal.GROUP:
        raise argparse.ArgumentTypeError(f"{value} periods: at least {least}, in whole groups "
                                         f"of {large_signal.GROUP}")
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


def end_on_signals(bench):
    # A stop ends the ngspice runs too, which would otherwise go on alone.
    def stop(number, frame):
        bench.stop()
        print(f"large_signal: stopped by signal {number}", file=sys.stderr)
        os._exit(128 + number)

    for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, stop)


def large_signal_command(options):
    bvcbo = kit.bvcbo()
    bench = benches.from_environment(options.out, options.header, options.netlist, options.corner)
    end_on_signals(bench)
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
    print(f"# {summary}; BVCBO {bvcbo:g} V from the kit's process specification")
    print("\n".join(table(points)))
    for name, value in figures.items():
        print(f"{name} = " + FIGURE_FORMATS.get(name, "{:.4f}").format(value))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m shale_stack.measure")
    commands = parser.add_subparsers(dest="bench", required=True)
    ls = commands.add_parser("large_signal", help="transient power sweep at f0")
    ls.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    ls.add_argument("--header", help="models and corner (default $SIGNOFF_HEADER)")
    ls.add_argument("--netlist", help="the cells (default $SIGNOFF_NETLIST)")
    ls.add_argument("--corner", help="corner name for the report (default $SIGNOFF_CORNER)")
    ls.add_argument("--periods", type=count, default=large_signal.PERIODS)
    ls.add_argument("--steps", type=int, default=large_signal.STEPS,
                    help="largest time step, as a fraction of the period")
    ls.add_argument("--drives", type=drive_list,
                    help="available powers in dBm, in place of the two-pass sweep "
                    "(--drives=-5,3 where the first is negative)")
    ls.add_argument("--keep", action="store_true",
                    help="with --drives, keep the waveforms of each checkpoint (waveN.raw)")
    options = parser.parse_args(arguments)
    try:
        large_signal_command(options)
    except (MeasureError, kit.KitError, spice.SpiceError, OSError) as error:
        print(f"large_signal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
