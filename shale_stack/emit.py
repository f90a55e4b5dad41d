import os
import shutil
import tempfile

from . import netlist
from .files import reason
from .layout.hbt_stack import draw_hbt_stack
from .lef import write_lef
from .signals import held, raise_if_stopped

VIEWS = ("spice", "gds", "lef")
# stack_pa has a schematic only, until it is laid out around hbt_stack
CELLS = {"hbt_stack": VIEWS, "stack_pa": ("spice",)}


class EmitError(RuntimeError):
    pass


class KeptBackup(EmitError):
    pass


def parse_views(text):
    views = [view.strip() for view in text.split(",") if view.strip()]
    unknown = [view for view in views if view not in VIEWS]
    if unknown or not views:
        raise EmitError(f"--views takes a list of {', '.join(VIEWS)} (got {text!r})")
    return list(dict.fromkeys(views))


def build_views(design, folder, views):
    """Write every view into folder; raises on the first failure."""
    for cell, cell_views in CELLS.items():
        wanted = [view for view in views if view in cell_views]
        if "spice" in wanted:
            os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
            netlist.write(design, cell, os.path.join(folder, "spice", f"{cell}.spice"))
        if "gds" in wanted or "lef" in wanted:
            canvas = draw_hbt_stack(design)
        if "gds" in wanted:
            os.makedirs(os.path.join(folder, "gds"), exist_ok=True)
            canvas.write(os.path.join(folder, "gds", f"{cell}.gds"))
        if "lef" in wanted:
            os.makedirs(os.path.join(folder, "lef"), exist_ok=True)
            write_lef(canvas, cell, os.path.join(folder, "lef", f"{cell}.lef"))


# OUTPUT FOLDER
def make_out(out):
    """Create out where it is missing; returns the folders made, outermost first."""
    if not out:
        raise EmitError("--out is empty")
    if os.path.isdir(out):
        return []
    if os.path.lexists(out):
        raise EmitError(f"--out {out} is not a folder")
    missing = []
    folder = os.path.normpath(out)
    while folder and not os.path.lexists(folder):
        missing.insert(0, folder)
        folder = os.path.dirname(folder)
    made = []
    try:
        for folder in missing:
            os.mkdir(folder)
            made.append(folder)
    except OSError as error:
        remove_empty(made)
        raise EmitError(f"--out {out} cannot be made ({reason(error)})") from None
    return made


def remove_empty(folders):
    for folder in reversed(folders):
        try:
            os.rmdir(folder)
        except OSError:
            return


def planned_moves(staged, out, views):
    moves = []
    for view in views:
        for name in sorted(os.listdir(os.path.join(staged, view))):
            moves.append((os.path.join(staged, view, name), os.path.join(out, view, name)))
    return moves


def check_destinations(moves):
    """Refuse every destination that a move would fail on, before the first move."""
    for folder in sorted({os.path.dirname(target) for _, target in moves}):
        if os.path.lexists(folder) and not os.path.isdir(folder):
            raise EmitError(f"{folder} is a file where a view folder goes")
        if os.path.isdir(folder) and not os.access(folder, os.W_OK | os.X_OK):
            raise EmitError(f"{folder} cannot be written")
    for _, target in moves:
        if os.path.isdir(target) and not os.path.islink(target):
            raise EmitError(f"{target} is a folder, where the view file goes")


def install(moves, backup, out):
    """Move each staged file into place, keeping what it replaces until all are in.

    On a failed move every step done so far is undone, so the previous build stands.
    """
    done = []
    try:
        for source, target in moves:
            step = {"source": source, "target": target, "made": None, "saved": None}
            done.append(step)
            folder = os.path.dirname(target)
            if not os.path.isdir(folder):
                os.mkdir(folder)
                step["made"] = folder
            if os.path.lexists(target):
                step["saved"] = os.path.join(backup, str(len(done)))
                os.replace(target, step["saved"])
            os.replace(source, target)
    except BaseException as error:
        if not isinstance(error, OSError):
            undo(done, backup, type(error).__name__)
            raise
        failed = f"{error.filename or target}: {reason(error)}"
        undo(done, backup, failed)
        raise EmitError(f"could not move a view into place ({failed}); every file "
                        f"in {out} is left as it was") from None
    return [target for _, target in moves]


def undo(done, backup, failed):
    # Each step is read back from the files, so a step cut short is undone as far
    # as it went.
    for step in reversed(done):
        try:
            if not os.path.lexists(step["source"]) and os.path.lexists(step["target"]):
                os.remove(step["target"])
            if step["saved"] and os.path.lexists(step["saved"]):
                os.replace(step["saved"], step["target"])
            if step["made"]:
                os.rmdir(step["made"])
        except OSError as error:
            raise KeptBackup(f"could not move a view into place ({failed}), nor restore "
                             f"{step['target']} ({reason(error)}); the replaced files are "
                             f"kept in {backup}") from None


def emit(design, out, views):
    """Build the views in a scratch folder inside out, then move them into place."""
    with held() as stops:
        made = make_out(out)
        try:
            scratch = tempfile.mkdtemp(prefix=".emit-", dir=out)
        except OSError as error:
            remove_empty(made)
            raise EmitError(f"--out {out} cannot be written ({reason(error)})") from None

        staged = os.path.join(scratch, "new")
        backup = os.path.join(scratch, "old")
        keep = False
        try:
            try:
                os.mkdir(staged)
                os.mkdir(backup)
                build_views(design, staged, views)
            except OSError as error:
                raise EmitError(f"could not write the views into {scratch} "
                                f"({reason(error)})") from None
            moves = planned_moves(staged, out, views)
            check_destinations(moves)

            # The last point at which a stop leaves out as it was; a stop that comes
            # during the moves waits until they are done.
            raise_if_stopped(stops)
            written = install(moves, backup, out)
        except KeptBackup:
            keep = True
            raise
        finally:
            if not keep:
                shutil.rmtree(scratch, ignore_errors=True)
                remove_empty(made)

        # A stop that came during the moves or the clean-up is acted on now.
        raise_if_stopped(stops, finished=True)
        return written
