import argparse
import sys

from . import __version__
from .design import DesignError, load
from .emit import VIEWS, EmitError, emit, parse_views
from .kit import KitError
from .layout.hbt_stack import FloorplanError
from .lef import LefError
from .signals import Stopped, ignore_from_now

FAILURES = (DesignError, EmitError, FloorplanError, KitError, LefError)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def command_emit(arguments):
    design = load(arguments.design)
    views = parse_views(arguments.views)
    for path in emit(design, arguments.out, views):
        print(f"wrote {path}")


def parser():
    top = Parser(prog="shale-stack",
                 description="shale-stack sizes and draws a double-stacked Class-E driver "
                             "(stack_pa, IHP SG13G2, 45 GHz into 50 ohm from 1.5 V).",
                 epilog="switch, size and sweep are not built yet.")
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
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except FAILURES as error:
        say(arguments.command, error)
        return 2
    except Stopped as stop:
        say(arguments.command, f"{stop}; nothing was moved into place")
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
