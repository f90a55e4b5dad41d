import sys

from ..signals import Stopped, held

# numpy and matplotlib load here, which takes long enough to be interrupted, and a
# system python may lack them. The command sets up its own stop handling before the
# hold ends, so no stop falls between the two.
code = None
with held() as stops:
    try:
        from .command import main
    except ModuleNotFoundError as error:
        print(f"python -m shale_stack.measure: {error.name} is not installed for "
              f"{sys.executable}; run the benches in the project's environment "
              "(source .venv/bin/activate, or make sim BENCH=... CORNER=...)", file=sys.stderr)
        sys.exit(2)
    if not stops:
        code = main()
if code is None:
    print(f"python -m shale_stack.measure: {Stopped(stops[0])}; nothing was run",
          file=sys.stderr)
    sys.exit(128 + stops[0])
sys.exit(code)
