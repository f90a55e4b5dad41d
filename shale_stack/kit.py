import os
import shutil
import sys
import tempfile

from .design import KIT


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise KitError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return path


def load_pcells():
    """Register the kit's SG13_dev PCell library with klayout.db and return it."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    klayout_tech = os.path.join(pdk_root(), "libs.tech", "klayout")
    for folder in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        path = os.path.join(klayout_tech, folder)
        if not os.path.isdir(path):
            raise KitError(f"the kit's PCell sources are missing ({path})")
        if path not in sys.path:
            sys.path.append(path)
    # The library writes and deletes files of fixed names in the temporary folder
    # while it registers, so runs side by side would remove each other's files.
    try:
        private = tempfile.mkdtemp(prefix="shale-stack-kit-")
    except OSError as error:
        raise KitError(f"no temporary folder for the kit's PCell library ({error})") from None
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the SG13_dev PCell library did not load")
    return library
