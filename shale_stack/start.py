import sys

from .signals import Stopped, held


def run():
    # The commands import KLayout, which takes about 0.2 s. A stop in that time is
    # held and reported in one line, because an interrupt inside an import ends in
    # a traceback.
    with held() as stops:
        from . import cli
    if stops:
        print(f"shale-stack: {Stopped(stops[0])}; nothing was done", file=sys.stderr)
        sys.exit(128 + stops[0])
    cli.run()
