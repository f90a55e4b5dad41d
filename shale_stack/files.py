import os
import stat
import sys
import tempfile


class OutputError(ValueError):
    pass


def read_bytes(path, failure, hint=""):
    """The bytes of an input file; a missing or unreadable one raises failure with one
    line."""
    try:
        with open(path, "rb") as handle:
            return handle.read()
    except FileNotFoundError:
        raise failure(f"{path}: no such file{hint}") from None
    except OSError as error:
        raise failure(f"{path}: cannot be read ({error.strerror or error})") from None


def read_text(path, failure, hint=""):
    """The UTF-8 text of an input file, read as read_bytes does."""
    raw = read_bytes(path, failure, hint)
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise failure(f"{path}: not UTF-8 text (byte {error.start})") from None


def check_outputs(paths, work=None):
    """Refuse outputs that cannot be written, before any simulation runs."""
    full = [os.path.abspath(path) for path in paths if path]
    if len(set(full)) < len(full):
        raise OutputError(f"two outputs share one path ({', '.join(paths)})")
    for path in paths:
        check_target(path)
        folder = os.path.dirname(path) or "."
        while not os.path.exists(folder):
            folder = os.path.dirname(folder) or "."
        if not os.path.isdir(folder):
            raise OutputError(f"{path} cannot be written: {folder} is not a folder")
        if not os.access(folder, os.W_OK | os.X_OK):
            raise OutputError(f"{path} cannot be written: {folder} is not writable")
        if work is not None:
            inside = os.path.abspath(work) + os.sep
            if inside.startswith(os.path.abspath(path) + os.sep):
                raise OutputError(f"{path} is the run folder or holds it (--work {work})")


def check_target(path):
    if not path:
        raise OutputError("an output path is empty")
    if path.endswith(os.sep):
        raise OutputError(f"{path} names a folder, not a file")
    if os.path.islink(path):
        raise OutputError(f"{path} is a link; name the file itself")
    if os.path.isdir(path):
        raise OutputError(f"{path} is a folder, not a file")
    if os.path.lexists(path) and not stat.S_ISREG(os.lstat(path).st_mode):
        raise OutputError(f"{path} is not a regular file")


def text_writer(text):
    def save(scratch):
        with open(scratch, "w", encoding="utf-8") as file:
            file.write(text)
    return save


def write_all(outputs):
    """Write each (path, save) through a scratch file beside its target.

    Every scratch file is written before the first goes into place, and each old
    file is kept until all are in, so a failed write leaves every output as it was.
    """
    mask = os.umask(0)
    os.umask(mask)
    staged, placed = [], []
    finished = False
    try:
        for path, save in outputs:
            try:
                folder = os.path.dirname(path) or "."
                os.makedirs(folder, exist_ok=True)
                descriptor, scratch = tempfile.mkstemp(
                    prefix=".shale-stack-", suffix=os.path.splitext(path)[1], dir=folder)
                os.close(descriptor)
                staged.append((scratch, path))
                save(scratch)
                os.chmod(scratch, 0o666 & ~mask)
            except (OSError, ValueError) as error:
                raise OutputError(f"{path} cannot be written ({reason(error)})") from None

        for scratch, path in staged:
            check_target(path)
            kept = None
            try:
                if os.path.lexists(path):
                    kept = scratch + ".old"
                    os.replace(path, kept)
                placed.append((path, kept))
                os.replace(scratch, path)
            except OSError as error:
                raise OutputError(f"{path} cannot be written ({reason(error)})") from None
        finished = True
    except BaseException:
        restore(placed)
        raise
    finally:
        # An old file that could not be restored stays where the message says.
        for scratch, path in staged:
            names = [scratch, scratch + ".old"] if finished else [scratch]
            for name in names:
                if os.path.lexists(name):
                    os.remove(name)


def restore(placed):
    for path, kept in reversed(placed):
        try:
            if kept is None:
                if os.path.lexists(path):
                    os.remove(path)
            elif os.path.lexists(kept):
                os.replace(kept, path)
        except OSError as error:
            raise OutputError(f"{path} could not be restored ({reason(error)}); the old "
                              f"file is {kept}") from None


def reason(error):
    return getattr(error, "strerror", None) or str(error)


def line_by_line():
    """stdout flushed at every line, as it is with PYTHONUNBUFFERED set."""
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
