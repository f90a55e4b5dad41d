from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
import math
import os
import re
import shutil
import subprocess
import threading

from .design import KIT
from .kit import KitError, pdk_root
from .signals import raise_if_stopped


class SpiceError(RuntimeError):
    pass


VALUE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(Error|Fatal)\b|\bnan\b|\binf\b", re.IGNORECASE)

# ngspice-45 prints this once in decks with the kit's VBIC card, one with a lone
# device at rest included, at set-up or during gmin stepping. It is passed over,
# because the figures are checked to be finite and the drift study checks the
# bias that it held.
SETUP_NOTICE = "The temperature limiting function received NaN."


# An aborted analysis, after which ngspice goes on with the control script
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)
CONTEXT = 2                       # lines after an error line that give its reason


def trouble(lines):
    """'line N: ...' of ngspice's first error, with the lines that explain it, or None."""
    for index, line in enumerate(lines):
        text = line.strip()
        if text == SETUP_NOTICE:
            continue
        if ABORTED.search(text):
            return f"line {index + 1}: {text}"
        if ERROR_LINE.search(text):
            reason = [item.strip() for item in lines[index + 1:index + 1 + CONTEXT]
                      if item.strip()]
            return f"line {index + 1}: " + " / ".join([text] + reason)
    return None


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


class Runs:
    """ngspice processes of one command, so that a stop can end them all."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = []
        self.stopped = False

    def start(self, arguments, **options):
        with self.lock:
            if self.stopped:
                return None
            process = subprocess.Popen(arguments, **options)
            self.processes.append(process)
            return process

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.processes:
                if process.poll() is None:
                    process.terminate()


def run_folder(folder, kit_init=True):
    """Make folder ready for ngspice with one thread and its own TMPDIR; the environment.

    kit_init copies the kit's .spiceinit there. The kit's .spiceinit is read from the
    folder that ngspice runs in, and it names the models by PDK_ROOT, which must not
    be relative there.
    """
    scratch = os.path.join(folder, "tmp")
    environment = dict(os.environ, TMPDIR=scratch, OMP_NUM_THREADS="1")
    if kit_init:
        root = os.path.abspath(pdk_root())
        spiceinit = os.path.join(root, "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(spiceinit):
            raise KitError(f"the kit's ngspice set-up is missing ({spiceinit})")
        environment.update(PDK_ROOT=os.path.dirname(root), PDK=KIT)
    os.makedirs(scratch, exist_ok=True)
    if kit_init:
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    return environment


def run_deck(deck, folder, name="deck", runs=None):
    """Run one deck in batch mode in its own folder with one thread; return the log."""
    program = ngspice()
    deck_path = os.path.join(folder, f"{name}.cir")
    log_path = os.path.join(folder, f"{name}.log")
    runs = runs or Runs()
    try:
        environment = run_folder(folder)
        with open(deck_path, "w", encoding="utf-8") as file:
            file.write(deck)
        with open(log_path, "w", encoding="utf-8") as log:
            process = runs.start([program, "-b", f"{name}.cir"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                 env=environment)
            if process is None:
                raise SpiceError(f"{deck_path} was not run, because the command was stopped")
            status = process.wait()
        with open(log_path, encoding="utf-8", errors="replace") as log:
            text = log.read()
    except OSError as error:
        raise SpiceError(f"ngspice could not run in {folder} ({error.strerror})") from None
    if status != 0:
        raise SpiceError(f"ngspice exited with status {status} on {deck_path} "
                         f"(log {log_path})")
    return text


def run_decks(jobs, workers=None, stops=None):
    """Run (deck, folder, name) jobs side by side, one thread each; logs in job order.

    A stop signal recorded in stops ends every ngspice run at once and is raised.
    """
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    runs = Runs()
    with ThreadPoolExecutor(max_workers=max(workers, 1)) as pool:
        futures = [pool.submit(run_deck, *job, runs=runs) for job in jobs]
        waiting = set(futures)
        while waiting:
            done, waiting = wait(waiting, timeout=0.1, return_when=FIRST_EXCEPTION)
            if stops:
                runs.stop()
                raise_if_stopped(stops)
            failed = [future.exception() for future in done if future.exception()]
            if failed:
                # the first failure is the cause; the runs ended after it say nothing new
                runs.stop()
                raise failed[0]
        return [future.result() for future in futures]


def parse_values(text, names, source="ngspice log"):
    """Pick `name = number` lines for every name asked for.

    A name that is missing, printed twice or not a finite number is an error, and
    so is any ngspice error line, so a failed analysis never reads as a zero.
    """
    wanted = set(names)
    values = {}
    lines = text.splitlines()
    found = trouble(lines)
    if found is not None:
        raise SpiceError(f"{source} {found}")
    for number, line in enumerate(lines, 1):
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, field = match.groups()
        if name in values:
            raise SpiceError(f"{source}: {name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise SpiceError(f"{source} line {number}: {name} = {field} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{source} line {number}: {name} = {field} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{source}: no value for {', '.join(missing)}")
    return values
