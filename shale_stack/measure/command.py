import argparse
import csv
import glob
import importlib.util
import os
import re
import shutil
import signal
import sys
import time

from .. import files, kit, spice
from ..signals import STOPS
from . import (bench as benches, inputs, large_signal, picture, small_signal, step_check,
               sub_harmonic)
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
    ("vbc_fwd_internal_v", "{:.3f}", lambda item: item.vbc_internal),
    ("zvs_pct", "{:.1f}", lambda item: 100 * item.zvs),
    ("drain_eff_pct", "{:.2f}", lambda item: 100 * item.pout / item.p_vcc),
    ("transducer_gain_db", "{:.2f}", lambda item: item.transducer_gain_db),
    ("return_loss_db", "{:.2f}", lambda item: item.return_loss_db),
    ("choke_drop_pct", "{:.3f}", lambda item: 100 * item.choke_drop / item.vcc),
    ("ic_avg_ma", "{:.3f}", lambda item: 1e3 * item.ic_avg_emitter),
    ("ic_peak_ma", "{:.3f}", lambda item: 1e3 * item.ic_peak_emitter),
    ("pout_to_come_db", "{:.4f}", lambda item: item.pout_to_come_db),
    ("mid_to_come_mv", "{:.2f}", lambda item: item.mid_to_come_v * 1e3),
]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def drive_list(text):
    try:
        drives = [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of dBm values") from None
    if not drives:
        raise argparse.ArgumentTypeError("no drive given")
    for drive in drives:
        if not large_signal.LOWEST <= drive <= large_signal.HIGHEST:
            raise argparse.ArgumentTypeError(
                f"{drive:g} dBm is outside the drive plan's {large_signal.LOWEST:g} to "
                f"{large_signal.HIGHEST:g} dBm")
        # each run's folder is named by its drive to 0.1 dB
        if abs(round(drive, 1) - drive) > 1e-9:
            raise argparse.ArgumentTypeError(f"{drive:g} dBm is finer than 0.1 dB")
    names = [large_signal.run_name(drive) for drive in drives]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise argparse.ArgumentTypeError(f"{text!r} gives a drive twice "
                                         f"({', '.join(twice)})")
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
    most = large_signal.MOST_PERIODS
    if not least <= value <= most or value % large_signal.GROUP:
        raise argparse.ArgumentTypeError(
            f"{shorten(text)} periods: from {least} to {most}, in whole groups of "
            f"{large_signal.GROUP}")
    return value


def steps_of(text):
    value = whole(text)
    if not 1 <= value <= large_signal.MOST_STEPS:
        raise argparse.ArgumentTypeError(f"{shorten(text)} steps a period: from 1 to "
                                         f"{large_signal.MOST_STEPS}")
    return value


def shorten(text, length=24):
    return text if len(text) <= length else text[:length] + "..."


def sweep_rows(points):
    return [[name for name, _, _ in COLUMNS]] + [
        [form.format(value(item)) for _, form, value in COLUMNS] for item in points]


def table(rows):
    return ["# " + " ".join(row) for row in rows]


SEED_COLUMNS = [
    ("pav_dbm", "{:+.1f}", lambda run: run.pav_dbm),
    ("lead", "{:d}", lambda run: run.lead),
    ("pout_before_dbm", "{:.3f}", lambda run: run.pout_lead_dbm),
    ("floor_before_dbc", "{:.1f}", lambda run: run.before.floor_dbc),
    ("half_first_dbc", "{:.1f}", lambda run: run.first.half_dbc),
    ("half_second_dbc", "{:.1f}", lambda run: run.second.half_dbc),
    ("floor_second_dbc", "{:.1f}", lambda run: run.second.floor_dbc),
    ("growth_db", "{:.2f}", lambda run: run.growth_db),
]


def seed_rows(runs):
    return [[name for name, _, _ in SEED_COLUMNS]] + [
        [form.format(value(run)) for _, form, value in SEED_COLUMNS] for run in runs]


def csv_writer(rows):
    def save(path):
        with open(path, "w", newline="") as handle:
            csv.writer(handle).writerows(rows)
    return save


# STOPS
class Stops:
    """A stop ends the ngspice runs and the command at once, with one line.

    While the outputs are written it is held, and the command ends once they are all
    in place, so a run leaves all of its outputs or none.
    """

    def __init__(self, name):
        self.name = name
        self.bench = None
        self.holding = False
        self.pending = []
        self.previous = {}

    def __enter__(self):
        for number in STOPS:
            # a stop that the caller ignores (nohup, a background job) stays ignored
            if signal.getsignal(number) is not signal.SIG_IGN:
                self.previous[number] = signal.signal(number, self.stop)
        return self

    def __exit__(self, *exception):
        for number, handler in self.previous.items():
            signal.signal(number, handler)

    def stop(self, number, frame):
        if self.holding:
            self.pending.append(number)
            return
        if self.bench is not None:
            self.bench.stop()
        print(f"{self.name}: stopped by signal {number}; no output was written",
              file=sys.stderr)
        os._exit(128 + number)

    def write(self, outputs):
        self.holding = True
        try:
            files.write_all(outputs)
        finally:
            self.holding = False
        if self.pending:
            print(f"{self.name}: stopped by signal {self.pending[0]}; every output was written",
                  file=sys.stderr)
            os._exit(128 + self.pending[0])


# RUN FOLDERS
OUTPUTS = {"large_signal": ("sweep.csv", "seeds.csv", "time.txt", step_check.RESULT,
                            "waves_*.png", "seed_*.png"),
           "step_check": ("steps.csv", "time.txt"),
           "small_signal": ("points.csv", "sweeps.csv", "time.txt", "stability_*.png")}
RUN_FOLDER = re.compile(r"((pav|seed)[+-]\d+\.\d|sp)$")


def clear(folder, name):
    """Remove an earlier run's outputs and ngspice folders, so none passes for this run's."""
    for pattern in OUTPUTS[name]:
        for path in glob.glob(os.path.join(glob.escape(folder), pattern)):
            os.remove(path)
    for entry in os.listdir(folder):
        path = os.path.join(folder, entry)
        if RUN_FOLDER.match(entry) and os.path.isdir(path) and not os.path.islink(path):
            shutil.rmtree(path)


def prepare(options):
    """Check everything that a run needs before anything is made or run.

    Returns the run folder, header, netlist and corner.
    """
    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise inputs.Refused("no run folder: give --out FOLDER, or run under signoff, "
                             "which sets SIGNOFF_DIR")
    if os.path.lexists(folder) and not os.path.isdir(folder):
        raise inputs.Refused(f"--out {folder} is not a folder")
    parent = os.path.abspath(folder)
    while not os.path.exists(parent):
        parent = os.path.dirname(parent)
    if not os.path.isdir(parent) or not os.access(parent, os.W_OK | os.X_OK):
        raise inputs.Refused(f"--out {folder} cannot be made or written in {parent}")

    paths = {}
    for option, variable in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST")):
        path = getattr(options, option) or os.environ.get(variable)
        if not path:
            raise inputs.Refused(f"no --{option} file: give --{option} FILE, or run under "
                                 f"signoff, which sets {variable}")
        if not os.path.isfile(path):
            raise inputs.Refused(f"--{option} {path} is not a file")
        paths[option] = path
    corner = inputs.corner_of(paths["header"], options.corner or os.environ.get("SIGNOFF_CORNER"))
    inputs.check_netlist(paths["netlist"])

    if hasattr(options, "periods"):
        points = large_signal.checkpoints(options.periods)[-1] * options.steps
        if points > large_signal.MOST_POINTS:
            raise inputs.Refused(f"--periods {options.periods} at T/{options.steps} run to "
                                 f"{points} time points, over the {large_signal.MOST_POINTS} "
                                 "that a run may hold")

    # What the run needs on this machine, so that it does not fail after the sweep.
    # step_check draws nothing, but it waits for large_signal, which does.
    # small_signal draws its sweeps.
    if importlib.util.find_spec("matplotlib") is None:
        raise inputs.Refused(f"matplotlib is not installed for {sys.executable}; run the "
                             "benches in the project's environment (source "
                             ".venv/bin/activate, or make sim BENCH=... CORNER=...)")
    for program in ("ngspice", "stdbuf"):
        if shutil.which(program) is None:
            raise inputs.Refused(f"{program} is not on PATH")
    return folder, paths["header"], paths["netlist"], corner


# THE COMMANDS
def large_signal_command(options, stops):
    folder, header, netlist, corner = prepare(options)
    bounds = inputs.edges("large_signal")
    bvcbo = kit.bvcbo()
    bench = benches.Bench(folder, header, netlist, corner)
    stops.bench = bench
    with step_check.Running(bench.folder):
        clear(bench.folder, "large_signal")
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
        swept = (bench.runs, bench.seconds)

        # the trap is seeded at the drives of peak PAE and of the largest Pout
        runs = []
        if figures:
            seeded = {item.pav_dbm: item for item in (large_signal.peak_pae(points),
                                                      large_signal.saturated(points))}
            runs = sorted(sub_harmonic.measure(bench, list(seeded.values()), options.steps,
                                               options.keep), key=lambda run: run.pav_dbm)
            figures.update(sub_harmonic.figures(runs))
        seed_wall = time.monotonic() - start - wall

        summary = (f"large_signal {bench.corner}: {swept[0]} runs at T/{options.steps}, "
                   f"{wall:.0f} s, {swept[1]:.0f} s of ngspice")
        if runs:
            summary += (f"; {bench.runs - swept[0]} seeded runs, {seed_wall:.0f} s, "
                        f"{bench.seconds - swept[1]:.0f} s of ngspice")
        outputs = [(os.path.join(bench.folder, "sweep.csv"), csv_writer(sweep_rows(points))),
                   (os.path.join(bench.folder, "time.txt"), files.text_writer(summary + "\n"))]
        if figures:
            peak = large_signal.peak_pae(points)
            outputs += [
                (os.path.join(bench.folder, f"waves_{bench.corner}.png"),
                 lambda path: picture.plot(peak, bench.corner, options.steps, path)),
                (os.path.join(bench.folder, "seeds.csv"), csv_writer(seed_rows(runs))),
                (os.path.join(bench.folder, f"seed_{bench.corner}.png"),
                 lambda path: picture.plot_seeded(runs, bench.corner, options.steps, path)),
                (os.path.join(bench.folder, step_check.RESULT),
                 step_check.writer(step_check.found(bench, points, options.steps)))]

        # Printed before the writes, so that a reader that has gone leaves nothing written.
        print(f"# {summary}; BVCBO {bvcbo:g} V from the kit's process specification")
        print("\n".join(table(sweep_rows(points))))
        if runs:
            print(f"# seeded with f0/2 at {sub_harmonic.SEED_DB:g} dB of the drive's available "
                  f"power after the lead")
            print("\n".join(table(seed_rows(runs))))
        print("\n".join(figure_lines(figures, bounds)))
        sys.stdout.flush()
        stops.write(outputs)


STEP_COLUMNS = ["role", "pav_dbm", "periods", "pout_dbm", "pout_fine_dbm", "gain_db",
                "gain_fine_db", "pae_pct", "pae_fine_pct", "vce_ratio", "vce_ratio_fine",
                "vbc_fwd_fine_v"]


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
                     f"{coarse['vce_ratio']:.4f}", f"{item.vce_q2 / item.vce_q1:.4f}",
                     f"{item.vbc_forward:.3f}"])
    return rows


def against(value, bounds, digits=4):
    """value to digits decimals, or to as many more as keep it on its side of every bound.

    signoff judges the printed number, so a figure just past a bound must not print on it.
    """
    value = float(value)
    side = lambda number, bound: (number > bound) - (number < bound)
    for places in range(digits, 18):
        text = f"{value:.{places}f}"
        if all(side(float(text), bound) == side(value, bound) for bound in bounds):
            return text
    return repr(value)


def figure_lines(figures, bounds):
    """name = value lines, each figure printed clear of the bounds of its rows."""
    lines = []
    for name, value in figures.items():
        if name in FIGURE_FORMATS:
            lines.append(f"{name} = " + FIGURE_FORMATS[name].format(value))
        else:
            lines.append(f"{name} = {against(value, bounds.get(name, []))}")
    return lines


def sweep_of(options, folder):
    """large_signal's run folder: --sweep, which must exist, or the one beside folder."""
    if options.sweep is None:
        return step_check.sweep_folder(folder)
    if not os.path.isdir(options.sweep):
        raise inputs.Refused(f"--sweep {options.sweep} is not a folder; give large_signal's "
                             "run folder at the same corner")
    if os.path.realpath(options.sweep) == os.path.realpath(folder):
        raise inputs.Refused(f"--sweep {options.sweep} is the run folder itself; step_check "
                             "needs a folder of its own beside large_signal's")
    return options.sweep


def step_check_command(options, stops):
    folder, header, netlist, corner = prepare(options)
    bounds = inputs.edges("step_check")
    sweep = sweep_of(options, folder)
    bench = benches.Bench(folder, header, netlist, corner)
    stops.bench = bench
    clear(bench.folder, "step_check")
    start = time.monotonic()
    result = step_check.wait_for(sweep)
    waited = time.monotonic() - start
    points, (level, pae) = step_check.check(bench, result, options.periods, options.steps)
    ratios = step_check.vce_ratios(result, points, options.steps)
    wall = time.monotonic() - start - waited

    rows = step_table(result, points)
    summary = (f"step_check {bench.corner}: {bench.runs} runs at T/{options.steps}, "
               f"{wall:.0f} s, {bench.seconds:.0f} s of ngspice, after {waited:.0f} s "
               "waiting for large_signal")
    print(f"# {summary}; T/{result['steps']} figures from {sweep}")
    print("\n".join("# " + " ".join(row) for row in rows))
    figures = {"step_shift_db": level, "step_shift_pae_pts": pae, **ratios}
    print("\n".join(figure_lines(figures, bounds)))
    sys.stdout.flush()
    stops.write([(os.path.join(bench.folder, "steps.csv"), csv_writer(rows)),
                 (os.path.join(bench.folder, "time.txt"), files.text_writer(summary + "\n"))])


def small_signal_command(options, stops):
    folder, header, netlist, corner = prepare(options)
    bounds = inputs.edges("small_signal")
    bench = benches.Bench(folder, header, netlist, corner)
    stops.bench = bench
    clear(bench.folder, "small_signal")
    start = time.monotonic()
    result = small_signal.measure(bench)
    figures = result.figures()
    wall = time.monotonic() - start
    _, where, state = result.least_mu()
    words = dict((key, text) for key, _, text in small_signal.STATES)

    summary = (f"small_signal {bench.corner}: {bench.runs} run, {wall:.1f} s, "
               f"{bench.seconds:.1f} s of ngspice, {result.values['servo_steps'][0]:.0f} "
               "servo steps")
    points = small_signal.rows(result)
    print(f"# {summary}")
    print("\n".join(table(points)))
    moved, held = (result.ic_per_emitter(state) / result.ic_per_emitter("low") - 1
                   for state in ("fixed", "high"))
    print(f"# Q1 current at 75 C, B1 held: {100 * moved:+.2f} % of its 25 C value; "
          f"servoed: {100 * held:+.1e} %")
    print("\n".join("# " + line for line in small_signal.s_lines(result)))
    print(f"# mu is least at {where / 1e9:.2f} GHz at {words[state]}")
    print("\n".join(figure_lines(figures, bounds)))
    sys.stdout.flush()
    stops.write([
        (os.path.join(bench.folder, "points.csv"), csv_writer(points)),
        (os.path.join(bench.folder, "sweeps.csv"), csv_writer(small_signal.sweep_rows(result))),
        (os.path.join(bench.folder, f"stability_{bench.corner}.png"),
         lambda path: picture.plot_small_signal(result, bench.corner, path)),
        (os.path.join(bench.folder, "time.txt"), files.text_writer(summary + "\n"))])


def bench_options(parser, periods):
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models, corner, supplies and the inductor model "
                        "(default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="hbt_stack and stack_pa (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", help="corner of the specification that the header sets "
                        "up (default $SIGNOFF_CORNER, or the one that the header sets up)")
    if periods is not None:
        parser.add_argument("--periods", type=count, default=periods,
                            help="periods to the first checkpoint")


def parser():
    top = Parser(prog="python -m shale_stack.measure")
    commands = top.add_subparsers(dest="bench", required=True, parser_class=Parser)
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
    small = commands.add_parser(
        "small_signal", help="S21 at f0 at 25 C and 75 C, at constant IC and fixed VBE, "
        "and mu from 1 to 100 GHz")
    bench_options(small, None)
    return top


def main(arguments=None):
    command = {"large_signal": large_signal_command, "step_check": step_check_command,
               "small_signal": small_signal_command}
    with Stops("python -m shale_stack.measure") as stops:
        options = parser().parse_args(arguments)
        stops.name = options.bench
        try:
            files.line_by_line()
            command[options.bench](options, stops)
            sys.stdout.flush()
        except BrokenPipeError:
            # The reader has gone (as with | head), so the run ends as a tool killed by
            # SIGPIPE would, and the exit flush goes to /dev/null.
            os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
            return 128 + signal.SIGPIPE
        except inputs.Refused as error:
            say(options.bench, error)
            return 2
        except (MeasureError, kit.KitError, spice.SpiceError, files.OutputError) as error:
            say(options.bench, error)
            return 1
        except OSError as error:
            say(options.bench, f"{error.filename or 'a file'}: {error.strerror or error}")
            return 1
    return 0


def say(bench, message):
    # a path may hold a newline, and the message must stay one line
    print(f"{bench}: " + str(message).replace("\n", "\\n"), file=sys.stderr)
