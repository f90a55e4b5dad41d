from contextlib import contextmanager
import signal
import threading

STOPS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


class Stopped(BaseException):
    def __init__(self, number, finished=False):
        self.number = number
        self.finished = finished                # every output was already in place
        super().__init__(f"stopped by {signal.Signals(number).name}")


@contextmanager
def held():
    """Record stop signals instead of acting on them; raise_if_stopped() acts later.

    KLayout catches an interrupt raised inside a PCell and goes on with a broken
    cell, and the kit's library turns one into exit 1, so none may be raised there.
    """
    if threading.current_thread() is not threading.main_thread():
        yield []
        return
    pending = []
    previous = {}
    for number in STOPS:
        # A signal the caller ignores (nohup, a background job) stays ignored.
        if signal.getsignal(number) is not signal.SIG_IGN:
            previous[number] = signal.signal(number,
                                             lambda number, frame: pending.append(number))
    try:
        yield pending
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def raise_if_stopped(pending, finished=False):
    if pending:
        raise Stopped(pending[0], finished)


def ignore_from_now():
    """A finished run is not stopped any more, so its exit status stays true."""
    for number in STOPS:
        signal.signal(number, signal.SIG_IGN)
