import argparse
import math
import os
import re
import shlex
import signal
import sys
import tomllib

from . import __version__
from .design import DesignError, load
from .emit import VIEWS, EmitError, emit, parse_views
from .files import OutputError, check_outputs, line_by_line, text_writer, write_all
from .kit import KitError
from .layout.hbt_stack import FloorplanError
from .lef import LefError
from .quantities import LoadResistance, ParameterError, SizeTarget
from .signals import Stopped, held, ignore_from_now, raise_if_stopped
from .spice import SpiceError
from . import sizing, sweep, switch
from .sizing import SizeError
from .switch import SwitchError

FAILURES = (DesignError, EmitError, FloorplanError, KitError, LefError, OutputError,
            SizeError, SpiceError, SwitchError)


# What a stop leaves behind, before the outputs go into place and after
STOP_NOTES = {"emit": ("nothing was moved into place", "every view was moved into place"),
              "switch": ("no output was written", "every output was written"),
              "size": ("no output was written", "every output was written"),
              "sweep": ("no output was written", "every output was written")}
DESIGN_FOLDER = "design"
PROJECT = "shale-stack"
GAIN_RANGE = (0.1, 40.0)          # dB


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def command_emit(arguments):
    design = load(arguments.design)
    views = parse_views(arguments.views)
    for path in emit(design, arguments.out, views):
        print(f"wrote {path}")


def command_switch(arguments):
    cell = switch.parse_cell(arguments.cell)
    nx_list = switch.parse_nx(arguments.nx)
    for option in ("csv", "plot"):
        if getattr(arguments, option) is not None and not arguments.drift:
            raise SwitchError(f"--{option} writes the drift study, so it needs --drift")
    if arguments.plot is not None and not arguments.plot.lower().endswith(".png"):
        raise SwitchError(f"--plot {arguments.plot} must name a .png file")
    outputs = [path for path in (arguments.json, arguments.csv, arguments.plot)
               if path is not None]
    check_outputs(outputs, arguments.work)

    generator = command_line(switch_words(arguments))
    with held() as stops:
        run, figures, points = switch.characterise(cell, nx_list, arguments.work,
                                                   drift=arguments.drift, stops=stops)
        conditions = switch.Conditions()
        print(switch.conditions_text(cell, conditions))
        print(switch.figures_table(figures, conditions))
        if points:
            print()
            print(switch.drift_table(points))
        print(f"run folder {run}")

        writers = []
        if arguments.json:
            writers.append((arguments.json, text_writer(
                switch.figures_json(cell, figures, conditions, generator))))
        if arguments.csv:
            writers.append((arguments.csv, text_writer(
                switch.drift_csv(points, conditions, generator))))
        if arguments.plot:
            writers.append((arguments.plot,
                            lambda path: switch.drift_plot(points, path, generator)))

        # The last point at which a stop leaves every output as it was.
        raise_if_stopped(stops)
        write_all(writers)
        for path in outputs:
            print(f"wrote {path}")
        raise_if_stopped(stops, finished=True)


def number_option(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SizeError(f"--{name} {switch.shorten(text)} is not a number") from None
    if not math.isfinite(value):
        raise SizeError(f"--{name} {switch.shorten(text)} is not a finite number")
    return value


def size_target(arguments):
    if not re.fullmatch(r"[0-9]+", arguments.stack.strip()):
        raise SizeError(f"--stack {switch.shorten(arguments.stack)} is not a whole number")
    try:
        return SizeTarget(f0=number_option("f0", arguments.f0),
                          vcc=number_option("vcc", arguments.vcc),
                          stack=int(arguments.stack))
    except ParameterError as error:
        raise SizeError(f"--{error}") from None


def gain_option(text):
    gain = number_option("gain", text)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise SizeError(f"--gain {gain:g} dB is outside {GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g} dB")
    return gain


def solver_inputs(arguments, target):
    data = sizing.load_switch(arguments.switch)
    sizing.check_frequency(data, target.f0)
    drift_rows = sizing.load_drift(arguments.drift)
    limits = sizing.load_limits(arguments.limits)
    sources = {"switch": arguments.switch, "drift": arguments.drift, "limits": arguments.limits}
    return data, drift_rows, limits, sources


def refuse_design_folder(path):
    """size proposes; the committed design file is the designer's.

    The path is resolved with its links and held against the design folder of every
    project above it, above the working folder and above this package.
    """
    full = os.path.realpath(path)
    starts = (os.path.dirname(full), os.getcwd(), os.path.dirname(os.path.realpath(__file__)))
    for folder in design_folders(starts):
        if full.startswith(folder + os.sep):
            raise OutputError(f"{path} lies in the design folder {folder}; size writes its "
                              "proposal into build/, and the committed design file is "
                              "changed by hand")


def design_folders(starts):
    found = set()
    for start in starts:
        folder = start
        while True:
            if is_project(folder):
                found.add(os.path.realpath(os.path.join(folder, DESIGN_FOLDER)))
            parent = os.path.dirname(folder)
            if parent == folder:
                break
            folder = parent
    return found


def is_project(folder):
    try:
        with open(os.path.join(folder, "pyproject.toml"), "rb") as handle:
            return tomllib.load(handle).get("project", {}).get("name") == PROJECT
    except (OSError, ValueError, AttributeError):
        return False


def command_size(arguments):
    target = size_target(arguments)
    gain = gain_option(arguments.gain)
    load = arguments.rload.strip().lower()
    r = None
    if load != "auto":
        try:
            r = LoadResistance(r=number_option("rload", arguments.rload)).r
        except ParameterError as error:
            raise SizeError(f"--rload {error.message.removeprefix('= ')}") from None
    if arguments.out is not None:
        check_outputs([arguments.out])
        refuse_design_folder(arguments.out)
    data, drift_rows, limits, sources = solver_inputs(arguments, target)
    if r is None:
        sized = sizing.auto(target, data, drift_rows, limits, gain)
    else:
        sized = sizing.at_load(target, r, data, drift_rows, limits, gain)
    rows = sizing.margins(sized, limits)
    missing = sizing.missed(rows)
    text = None
    if arguments.out is not None:
        text = sizing.proposal(sized, command_line(size_words(arguments)), missing)
    print(sizing.report(sized, limits, sources))
    if text is not None:
        with held() as stops:
            raise_if_stopped(stops)
            write_all([(arguments.out, text_writer(text))])
            raise_if_stopped(stops, finished=True)
        print(f"wrote {arguments.out}" + (f", a proposal that misses {len(missing)} predicted "
                                          f"row{'s' if len(missing) > 1 else ''}"
                                          if missing else ""))
    print(sizing.verdict(rows))
    return 1 if missing else 0


def command_sweep(arguments):
    target = size_target(arguments)
    gain = gain_option(arguments.gain)
    loads = sweep.parse_range(arguments.rload)
    if os.path.lexists(arguments.out) and not os.path.isdir(arguments.out):
        raise OutputError(f"--out {arguments.out} is not a folder")
    outputs = [os.path.join(arguments.out, name) for name in ("sweep.csv", "sweep.png")]
    check_outputs(outputs)
    data, drift_rows, limits, sources = solver_inputs(arguments, target)
    points = sweep.run(target, loads, data, drift_rows, limits, gain)
    generator = command_line(sweep_words(arguments))
    print(sweep.summary(points, limits))
    with held() as stops:
        raise_if_stopped(stops)
        write_all([(outputs[0], text_writer(sweep.table_csv(points, generator))),
                   (outputs[1], lambda path: sweep.plot(points, limits, path, generator))])
        raise_if_stopped(stops, finished=True)
    for path in outputs:
        print(f"wrote {path}")


def solver_words(arguments):
    words = ["--f0", arguments.f0, "--vcc", arguments.vcc, "--stack", arguments.stack,
             "--rload", arguments.rload]
    for option, default in (("gain", str(sizing.GAIN_DB)), ("switch", SWITCH_FILE),
                            ("drift", DRIFT_FILE), ("limits", LIMITS_FILE)):
        if getattr(arguments, option) != default:
            words += [f"--{option}", getattr(arguments, option)]
    return words


def size_words(arguments):
    words = ["shale-stack", "size"] + solver_words(arguments)
    if arguments.out is not None:
        words += ["--out", arguments.out]
    return words


def sweep_words(arguments):
    return ["shale-stack", "sweep"] + solver_words(arguments) + ["--out", arguments.out]


def switch_words(arguments):
    words = ["shale-stack", "switch", "--cell", arguments.cell, "--nx", arguments.nx]
    for option in ("json", "drift", "csv", "plot"):
        value = getattr(arguments, option)
        if value is True:
            words.append(f"--{option}")
        elif value:
            words += [f"--{option}", value]
    return words


def command_line(words):
    """The command for the made-by lines, quoted as for a shell, line breaks escaped."""
    text = " ".join(shlex.quote(os.fsencode(word).decode("utf-8", "backslashreplace"))
                    for word in words)
    return text.replace("\n", "\\n").replace("\r", "\\r")


def parser():
    top = Parser(prog="shale-stack",
                 description="shale-stack sizes and draws a double-stacked Class-E driver "
                             "(stack_pa, IHP SG13G2, 45 GHz into 50 ohm from 1.5 V).",
                 epilog="Data flows one way: switch writes the device figures, size and sweep "
                        "read them, and emit draws the committed design file.")
    top.add_argument("--version", action="version", version=f"shale-stack {__version__}")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser,
                                  title="commands", metavar="COMMAND")

    emitter = commands.add_parser(
        "emit", help="write the netlist, layout and abstract of hbt_stack",
        description="Write the views of hbt_stack from the design file. Every view is built "
                    "in a scratch folder and moved into place only when all are written, so "
                    "a failed run leaves the previous build as it was.",
        formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    emitter.add_argument("--design", default="design/stack_pa.toml", metavar="FILE",
                         help="design file to draw from")
    emitter.add_argument("--out", default="build", metavar="FOLDER",
                         help="build folder; each view goes into a subfolder of its name")
    emitter.add_argument("--views", default=",".join(VIEWS), metavar="LIST",
                         help=f"comma-separated views to write, from {', '.join(VIEWS)}")
    emitter.set_defaults(run=command_emit)

    switcher = commands.add_parser(
        "switch", help="characterise the kit's npn13G2 as a switch at each cornerHBT corner",
        description=f"Run ngspice on the npn13G2 at cornerHBT {switch.corners_text()}, one "
                    "deck and one thread per corner, and print per emitter rON, "
                    "COFF, CBE, CBC and omega_switch with the Class-E efficiency limits at "
                    "45 GHz. --drift adds the constant-IC gain drift of a Q1/Q2 pair from "
                    "25 C to 75 C against quiescent current per emitter.",
        formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    switcher.add_argument("--cell", required=True, help="device, npn13g2")
    switcher.add_argument("--nx", required=True, metavar="N[,N...]",
                          help="emitter counts per instance, 1 to 10, comma-separated")
    switcher.add_argument("--json", metavar="FILE", help="write the figures for size")
    switcher.add_argument("--drift", action="store_true",
                          help="also run the gain drift study at typ")
    switcher.add_argument("--csv", metavar="FILE", help="write the drift table")
    switcher.add_argument("--plot", metavar="FILE", help="draw the drift against density as PNG")
    switcher.add_argument("--work", default="build/switch", metavar="FOLDER",
                          help="each run makes a folder here with one run folder per deck")
    switcher.set_defaults(run=command_switch)

    sizer = commands.add_parser(
        "size", help="size the stack from the switch figures and predict Pout and PAE",
        description="Solve the parasitic-aware stacked Class-E sizing at one load R at the "
                    "stack, or at the R of highest predicted PAE among those with "
                    f"{sizing.POUT_MARGIN_DB:g} dB of Pout over the pout_sat limit (--rload "
                    "auto). Prints the Class-E frequency limit, the current per emitter "
                    "against ICMAX, the excess shunt capacitance and its DC-feed inductor, "
                    "the off-state divider, the chain from Pdc to the 50 ohm load, and the "
                    "margin against every limit that it predicts. Exits 1 where a predicted "
                    "row misses, after printing and writing as usual, and 2 on bad input.",
        formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    solver_options(sizer)
    sizer.add_argument("--rload", default="auto", metavar="auto|OHMS",
                       help="R at the stack, 0.5 to 50 ohm, or auto, which weighs "
                            f"{sizing.AUTO_RANGE[0]:g} to {sizing.AUTO_RANGE[1]:g} ohm in "
                            f"steps of {sizing.AUTO_RANGE[2]:g} ohm")
    sizer.add_argument("--out", metavar="FILE",
                       help="write the proposal as a design file (into build/, never design/)")
    sizer.set_defaults(run=command_size)

    sweeper = commands.add_parser(
        "sweep", help="efficiency, PAE, Pout and the Q1 emitter count against R",
        description="Run the size solver over a range of R at the stack and draw "
                    "efficiency against R with the Q1 emitter count on a second axis and "
                    "the single and stacked limits, as the stacked Class-E paper's Fig. 2, "
                    "with Pout at 50 ohm below. Writes sweep.png and sweep.csv into --out.",
        formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    solver_options(sweeper)
    sweeper.add_argument("--rload", required=True, metavar="START:STOP:STEP",
                         help="loads at the stack in ohm, from START in steps of STEP up to "
                              "STOP, which is included only where a step lands on it (5:40:3 "
                              "ends at 38); two loads at least, such as 5:40:1")
    sweeper.add_argument("--out", default="build/sweep", metavar="FOLDER",
                         help="folder for sweep.png and sweep.csv")
    sweeper.set_defaults(run=command_sweep)
    return top


SWITCH_FILE = "design/switch_npn13g2.json"
DRIFT_FILE = "design/drift_npn13g2.csv"
LIMITS_FILE = "signoff/stack_pa.limits.toml"


def solver_options(command):
    command.add_argument("--f0", default="45e9", metavar="HZ", help="operating frequency")
    command.add_argument("--vcc", default="1.5", metavar="V", help="supply of the stack")
    command.add_argument("--stack", default="2", metavar="N",
                         help="switches in series: 2, or 1 for a plain Class-E to compare")
    command.add_argument("--gain", default=str(sizing.GAIN_DB), metavar="DB",
                         help="power gain that sets the drive, with the input network; the "
                              "default was measured on the landed core, not predicted")
    command.add_argument("--switch", default=SWITCH_FILE, metavar="FILE",
                         help="switch figures made by shale-stack switch --json")
    command.add_argument("--drift", default=DRIFT_FILE, metavar="FILE",
                         help="drift study made by shale-stack switch --csv")
    command.add_argument("--limits", default=LIMITS_FILE, metavar="FILE",
                         help="the specification, for the limits and margins")


def main(argv=None):
    # Stops are held while the arguments are read too, so one that comes just after
    # start.py has imported the commands is still reported in one line.
    with held() as stops:
        arguments = parser().parse_args(argv)
    try:
        raise_if_stopped(stops)
        code = arguments.run(arguments)
    except FAILURES as error:
        say(arguments.command, error)
        return 2
    except Stopped as stop:
        before, after = STOP_NOTES[arguments.command]
        say(arguments.command, f"{stop}; {after if stop.finished else before}")
        return 128 + stop.number
    except KeyboardInterrupt:
        say(arguments.command, "interrupted")
        return 130
    return code or 0


def run():
    # Once the command is done, a late stop would only make the exit status untrue.
    # argparse ends --help, --version and a usage error with SystemExit of its own.
    try:
        # Each line leaves as it is printed, whether PYTHONUNBUFFERED is set or not, so a
        # reader that has gone is found before any output file is written.
        line_by_line()
        code = main()
        sys.stdout.flush()
    except SystemExit as end:
        code = end.code
    except BrokenPipeError:
        # The reader of the output has gone (as with | head). The run ends as a tool killed
        # by SIGPIPE would, and stdout goes to /dev/null so the exit flush stays quiet.
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        code = 128 + signal.SIGPIPE
    ignore_from_now()
    sys.exit(code)


def say(command, message):
    # A path may hold a newline, and the message must stay one line.
    print(f"shale-stack {command}: " + str(message).replace("\n", "\\n"), file=sys.stderr)


if __name__ == "__main__":
    run()
