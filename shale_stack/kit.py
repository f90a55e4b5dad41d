import os
import re
import shutil
import subprocess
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


# PROCESS SPECIFICATION
SPEC_PDF = os.path.join("libs.doc", "doc", "SG13G2_os_process_spec.pdf")
BVCBO_ROW = "NPN13G2_BVCBO"
NUMBER = r"[-+]?\d+(?:\.\d+)?"


def process_spec_text():
    """The kit's process specification as laid-out text, read by pdftotext."""
    path = os.path.join(pdk_root(), SPEC_PDF)
    if not os.path.isfile(path):
        raise KitError(f"the kit's process specification is missing ({path})")
    program = shutil.which("pdftotext")
    if program is None:
        raise KitError("pdftotext is not on PATH (Debian package poppler-utils)")
    result = subprocess.run([program, "-layout", path, "-"], capture_output=True)
    if result.returncode != 0:
        raise KitError(f"pdftotext could not read {path} "
                       f"({result.stderr.decode(errors='replace').strip()})")
    return result.stdout.decode("utf-8", errors="replace")


def bvcbo_from(text):
    """NPN13G2_BVCBO, minimum column, from section 3.1 of the process specification.

    The row reads 'NPN13G2_BVCBO V 3.8 4.8 A.q ...': unit, minimum, then target.
    """
    section = re.search(r"^\s*3\.1\s+npn13g2\s*$(.*?)^\s*3\.2\s", text, re.M | re.S | re.I)
    if section is None:
        raise KitError("section 3.1 (npn13g2) is not in the process specification")
    rows = re.findall(rf"^\s*{BVCBO_ROW}\s+(.*)$", section.group(1), re.M)
    if len(rows) != 1:
        raise KitError(f"section 3.1 holds {len(rows)} {BVCBO_ROW} rows, not one")
    match = re.match(rf"V\s+({NUMBER})\s+({NUMBER})\s", rows[0])
    if match is None:
        raise KitError(f"{BVCBO_ROW} is not 'V minimum target' ({rows[0].strip()!r})")
    minimum, target = (float(value) for value in match.groups())
    if not 0 < minimum <= target:
        raise KitError(f"{BVCBO_ROW} gives a minimum of {minimum} V against a target of "
                       f"{target} V")
    return minimum


def bvcbo():
    return bvcbo_from(process_spec_text())
