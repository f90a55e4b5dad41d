import os
import tempfile


class OutputError(ValueError):
    pass


def check_outputs(paths):
    """Refuse outputs that cannot be written, before any simulation runs."""
    if len({os.path.abspath(path) for path in paths}) < len(paths):
        raise OutputError(f"two outputs share one path ({', '.join(paths)})")
    for path in paths:
        if os.path.isdir(path):
            raise OutputError(f"{path} is a folder, not a file")
        folder = os.path.dirname(path) or "."
        while not os.path.exists(folder):
            folder = os.path.dirname(folder) or "."
        if not os.path.isdir(folder):
            raise OutputError(f"{path} cannot be written: {folder} is not a folder")
        if not os.access(folder, os.W_OK | os.X_OK):
            raise OutputError(f"{path} cannot be written: {folder} is not writable")


def text_writer(text):
    def save(scratch):
        with open(scratch, "w", encoding="utf-8") as file:
            file.write(text)
    return save


def write_all(outputs):
    """Write each (path, save) through a scratch file beside its target.

    Every scratch file is written before the first is renamed into place, so a
    failed write leaves all the old files as they were.
    """
    mask = os.umask(0)
    os.umask(mask)
    staged = []
    try:
        for path, save in outputs:
            folder = os.path.dirname(path) or "."
            try:
                os.makedirs(folder, exist_ok=True)
                descriptor, scratch = tempfile.mkstemp(
                    prefix=".shale-stack-", suffix=os.path.splitext(path)[1], dir=folder)
                os.close(descriptor)
                staged.append((scratch, path))
                save(scratch)
                os.chmod(scratch, 0o666 & ~mask)
            except OSError as error:
                raise OutputError(f"{path} cannot be written ({error.strerror})") from None
        for scratch, path in staged:
            try:
                os.replace(scratch, path)
            except OSError as error:
                raise OutputError(f"{path} cannot be written ({error.strerror})") from None
    finally:
        for scratch, path in staged:
            if os.path.exists(scratch):
                os.remove(scratch)
