from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
import fcntl
import os
import re
import shutil
import subprocess
import threading
import time

from .. import spice
from .waves import MeasureError, Unsettled, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class Slots:
    """One lock file a core, shared by every bench command of a signoff run.

    signoff starts the corners side by side, so each command takes a slot before
    it starts ngspice, and no more runs than cores go at once.
    """

    def __init__(self, folder, count=None):
        self.folder = folder
        self.count = count or len(os.sched_getaffinity(0))
        os.makedirs(folder, exist_ok=True)

    def take(self):
        while True:
            for index in range(self.count):
                handle = open(os.path.join(self.folder, f"slot{index}"), "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return handle
                except BlockingIOError:
                    handle.close()
            time.sleep(0.2)

    @staticmethod
    def give(handle):
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


class Bench:
    """Where a bench command runs, from signoff's variables or from options."""

    def __init__(self, folder, header, netlist, corner):
        for label, path in (("header", header), ("netlist", netlist)):
            if not path or not os.path.isfile(path):
                raise MeasureError(f"no {label} file ({path or 'none given'})")
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.corner = corner
        os.makedirs(self.folder, exist_ok=True)
        shared = os.path.dirname(os.path.dirname(self.folder)) if "SIGNOFF_DIR" in os.environ \
            else self.folder
        self.slots = Slots(os.path.join(shared, ".slots"))
        self.lock = threading.Lock()
        self.runs = 0
        self.seconds = 0.0
        self.processes = spice.Runs()

    def probes(self):
        """Labelled bases and device collector currents of Q1 and Q2, as ngspice vectors.

        {"q1": [base], "q2": [base], "ic_q1": [(current, emitters)], "ic_q2": [...],
         "devices_q1": [(name, emitters)], "devices_q2": [...], "thermal": [node],
         "vbc": [vector]}, where a device's name is its instance in hbt_stack (xq1_0), a
        thermal node's voltage is the device's rise in K, and vbc is the model's own
        base-collector voltage, inside the device's base and collector resistances.
        """
        with open(self.netlist, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        core = re.search(r"^\.subckt\s+hbt_stack\b(.*?)^\.ends", text, re.M | re.S | re.I)
        if core is None:
            raise MeasureError(f"{self.netlist} holds no hbt_stack")
        found = {}
        for array in ("1", "2"):
            indices = sorted({int(index) for index in re.findall(rf"\bb{array}_(\d+)\b",
                                                                   core.group(1))})
            if not indices:
                raise MeasureError(f"{self.netlist}: hbt_stack labels no base b{array}_N")
            found[f"q{array}"] = [f"v(xdut.xcore.b{array}_{index})" for index in indices]
            devices = re.findall(rf"^(xq{array}_\d+)\s[^\n]*\bnpn13g2\b[^\n]*\bnx\s*=\s*(\d+)",
                                 core.group(1).lower(), re.M)
            if not devices:
                raise MeasureError(f"{self.netlist}: hbt_stack holds no device XQ{array}_N "
                                   "of npn13G2 with its Nx")
            if any(int(emitters) < 1 for _, emitters in devices):
                raise MeasureError(f"{self.netlist}: a device XQ{array}_N has no emitter")
            # the kit's npn13G2 is a subcircuit around one VBIC device named Qnpn13G2, and
            # ngspice writes a saved @device[ic] as i(@device[ic])
            found[f"devices_q{array}"] = [(name, int(emitters)) for name, emitters in devices]
            found[f"ic_q{array}"] = [(f"i(@q.xdut.xcore.{name}.qnpn13g2[ic])", int(emitters))
                                     for name, emitters in devices]
            found.setdefault("thermal", []).extend(f"v(xdut.xcore.{name}.t)"
                                                   for name, _ in devices)
            found.setdefault("vbc", []).extend(f"v(@q.xdut.xcore.{name}.qnpn13g2[vbc])"
                                               for name, _ in devices)
        return found

    def run(self, deck, name, lines, judge, stages=1):
        """Run deck in its own folder with lines as its point.spice.

        The deck prints 'checkpoint N' after it has written stage N. judge(folder, N,
        log of that stage) gives the result, or raises Unsettled to wait for the next
        stage; ngspice is ended as soon as a result is had.
        """
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        # under signoff, ngspice reads signoff's own set-up from SPICE_USERINIT_DIR
        environment = spice.run_folder(folder, "SPICE_USERINIT_DIR" not in os.environ)
        with open(os.path.join(folder, "point.spice"), "w") as handle:
            handle.write("\n".join([f".include {self.header}", f".include {self.netlist}"]
                                   + lines) + "\n")
        shutil.copy(deck, os.path.join(folder, "deck.cir"))
        # ngspice holds its output back when it goes to a file, so the checkpoints
        # would be seen only at the end of the run without stdbuf
        buffering = shutil.which("stdbuf")
        if buffering is None:
            raise MeasureError("stdbuf (coreutils) is not on PATH")
        log_path = os.path.join(folder, "ngspice.log")
        slot = self.slots.take()
        start = time.monotonic()
        try:
            with open(log_path, "w") as log:
                process = self.processes.start(
                    [buffering, "-oL", spice.ngspice(), "-b", "deck.cir"], cwd=folder,
                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                    env=environment)
            if process is None:
                raise MeasureError(f"{folder} was not run, because the bench was stopped")
            try:
                return self.follow(process, folder, log_path, judge, stages)
            finally:
                if process.poll() is None:
                    process.kill()
                process.wait()
        finally:
            Slots.give(slot)
            with self.lock:
                self.runs += 1
                self.seconds += time.monotonic() - start

    def stop(self):
        """End every ngspice run, and start no more."""
        self.processes.stop()

    @staticmethod
    def follow(process, folder, log_path, judge, stages):
        done = 0
        while True:
            finished = process.poll() is not None
            with open(log_path, encoding="utf-8", errors="replace") as handle:
                text = handle.read()
            lines = text.splitlines()
            # ngspice goes on after an aborted analysis and reaches every checkpoint,
            # so its own reason is looked for before the waveforms are judged
            trouble = spice.trouble(lines)
            if trouble is not None:
                raise MeasureError(f"ngspice in {folder}: log {trouble}")
            marks = [index for index, line in enumerate(lines)
                     if line.strip().startswith("checkpoint ")]
            if len(marks) > done:
                begin = marks[done - 1] + 1 if done else 0
                stage_log = "\n".join(lines[begin:marks[done]]) + "\n"
                done += 1
                try:
                    return judge(folder, done, stage_log)
                except Unsettled:
                    if done >= stages:
                        raise
                continue
            if finished:
                if process.returncode != 0:
                    raise MeasureError(f"ngspice exited with status {process.returncode} "
                                       f"in {folder}")
                raise MeasureError(f"ngspice ended after {done} of {stages} checkpoints "
                                   f"in {folder}")
            time.sleep(0.2)

    def side_by_side(self, work, items):
        """work(item) for each item, as many at once as there are slots.

        The first failure ends the other runs and is raised; the failures that the
        ending causes say nothing new.
        """
        if not items:
            return []
        with ThreadPoolExecutor(max_workers=min(len(items), self.slots.count)) as pool:
            futures = [pool.submit(work, item) for item in items]
            done, _ = wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in futures if future in done and future.exception()]
            if failed:
                self.stop()
                raise failed[0].exception()
            return [future.result() for future in futures]


def waves_of(folder, stage, keep=False):
    path = os.path.join(folder, f"wave{stage}.raw")
    waves = read_raw(path)
    if not keep:
        os.remove(path)
    return waves

