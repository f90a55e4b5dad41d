import argparse
import sys

from .design import DesignError, load
from .emit import EmitError, emit, parse_views
from .kit import KitError
from .layout.hbt_stack import FloorplanError
from .lef import LefError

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
    top = Parser(prog="shale-stack")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    emitter = commands.add_parser("emit", help="write the netlist, layout and abstract")
    emitter.add_argument("--design", default="design/stack_pa.toml")
    emitter.add_argument("--out", default="build")
    emitter.add_argument("--views", default="spice,gds,lef")
    emitter.set_defaults(run=command_emit)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except FAILURES as error:
        print(f"shale-stack {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
