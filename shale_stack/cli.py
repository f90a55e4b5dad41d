import argparse
import os
import shlex
import sys

from . import __version__
from .design import DesignError, load
from .emit import VIEWS, EmitError, emit, parse_views
from .files import OutputError, check_outputs, text_writer, write_all
from .kit import KitError
from .layout.hbt_stack import FloorplanError
from .lef import LefError
from .signals import Stopped, held, ignore_from_now, raise_if_stopped
from .spice import SpiceError
from . import switch
from .switch import SwitchError

FAILURES = (DesignError, EmitError, FloorplanError, KitError, LefError, OutputError,
            SpiceError, SwitchError)


STOP_NOTES = {"emit": "nothing was moved into place", "switch": "no output was written"}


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
                 epilog="size and sweep are not built yet.")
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
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except FAILURES as error:
        say(arguments.command, error)
        return 2
    except Stopped as stop:
        say(arguments.command, f"{stop}; {STOP_NOTES[arguments.command]}")
        return 128 + stop.number
    except KeyboardInterrupt:
        say(arguments.command, "interrupted")
        return 130
    return 0


def run():
    # Once the command is done, a late stop would only make the exit status untrue.
    code = main()
    ignore_from_now()
    sys.exit(code)


def say(command, message):
    # A path may hold a newline, and the message must stay one line.
    print(f"shale-stack {command}: " + str(message).replace("\n", "\\n"), file=sys.stderr)


if __name__ == "__main__":
    run()
