# Child processes of a run

import signal
import subprocess
import threading

STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT)

_lock = threading.Lock()
_live = frozenset()
_stop_signal = None
_main_busy = 0


class Stopped(BaseException):
    """The run was stopped by a signal.

    It derives from BaseException, like KeyboardInterrupt, so that the handlers of
    eclink's own errors let it pass and a stopped job is never counted as a failed cell.
    """

    def __init__(self, signum):
        self.signum = signum
        super().__init__(f"stopped by {signal_name(signum)}")


def signal_name(signum):
    try:
        return signal.Signals(signum).name
    except ValueError:
        return f"signal {signum}"


def stop_signal():
    """The signal that stopped the run, or None."""
    return _stop_signal


def check():
    if _stop_signal is not None:
        raise Stopped(_stop_signal)


def live():
    """The children that are running now."""
    return set(_live)


class _Guard:
    """Marks the main thread as inside the lock, where the signal handler must not raise."""

    def __enter__(self):
        global _main_busy
        if threading.current_thread() is threading.main_thread():
            _main_busy += 1

    def __exit__(self, *exc):
        global _main_busy
        if threading.current_thread() is threading.main_thread():
            _main_busy -= 1


def start(command, **options):
    """Start a child with subprocess.Popen and keep it on the record; refused once the run is stopped."""
    global _live
    with _Guard():
        with _lock:
            check()
            child = subprocess.Popen(command, **options)
            _live = _live | {child}

    # Kill a child that the handler missed because it came between Popen and the record
    if _stop_signal is not None:
        finish(child)
        raise Stopped(_stop_signal)
    return child


def finish(child):
    """Kill the child if it still runs, reap it and take it off the record."""
    global _live
    _kill(child)
    child.wait()
    with _Guard():
        with _lock:
            _live = _live - {child}


def _kill(child):
    if child.returncode is None:
        try:
            child.kill()
        except OSError:
            pass


def stop(signum):
    """Refuse new children and kill the live ones.

    It takes no lock, so that the signal handler can call it while the main thread
    holds the lock. The record is a frozenset that is replaced whole, so reading it
    here sees every child that start() has added.
    """
    global _stop_signal
    if _stop_signal is None:
        _stop_signal = signum
    for child in _live:
        _kill(child)


def reset():
    global _stop_signal
    _stop_signal = None


def _handle(signum, frame):
    first = _stop_signal is None
    stop(signum)

    # Leave at once on the first signal, unless the main thread is inside the lock,
    # where start() and finish() check the stop themselves on the way out
    if first and not _main_busy:
        raise Stopped(signum)


def install():
    """Take SIGTERM and SIGINT in the main thread; returns the handlers to restore, or None elsewhere."""
    if threading.current_thread() is not threading.main_thread():
        return None
    reset()
    return {signum: signal.signal(signum, _handle) for signum in STOP_SIGNALS}


def restore(previous):
    if previous:
        for signum, handler in previous.items():
            signal.signal(signum, handler)
