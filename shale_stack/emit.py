import os
import shutil
import tempfile

from . import netlist
from .layout.hbt_stack import draw_hbt_stack
from .lef import write_lef

VIEWS = ("spice", "gds", "lef")
CELLS = ("hbt_stack",)


class EmitError(RuntimeError):
    pass


def parse_views(text):
    views = [view.strip() for view in text.split(",") if view.strip()]
    unknown = [view for view in views if view not in VIEWS]
    if unknown or not views:
        raise EmitError(f"--views takes a list of {', '.join(VIEWS)} (got {text!r})")
    return views


def build_views(design, folder, views):
    """Write every view into folder; raises on the first failure."""
    canvas = None
    for cell in CELLS:
        if "spice" in views:
            os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
            netlist.write(design, os.path.join(folder, "spice", f"{cell}.spice"))
        if "gds" in views or "lef" in views:
            canvas = draw_hbt_stack(design)
        if "gds" in views:
            os.makedirs(os.path.join(folder, "gds"), exist_ok=True)
            canvas.write(os.path.join(folder, "gds", f"{cell}.gds"))
        if "lef" in views:
            os.makedirs(os.path.join(folder, "lef"), exist_ok=True)
            write_lef(canvas, cell, os.path.join(folder, "lef", f"{cell}.lef"))


def emit(design, out, views):
    """Build the views in a scratch folder beside out, then move each into place."""
    os.makedirs(out, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".emit-", dir=out)
    try:
        build_views(design, scratch, views)
        written = []
        for view in views:
            source = os.path.join(scratch, view)
            target = os.path.join(out, view)
            for name in sorted(os.listdir(source)):
                os.makedirs(target, exist_ok=True)
                os.replace(os.path.join(source, name), os.path.join(target, name))
                written.append(os.path.join(target, name))
        return written
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
