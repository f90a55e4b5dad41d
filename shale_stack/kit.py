import os
import sys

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
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the SG13_dev PCell library did not load")
    return library
