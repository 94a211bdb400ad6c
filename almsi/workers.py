import concurrent.futures
import contextlib
import os
import signal

from . import ngspice


class Stopped(Exception):
    """SIGTERM or SIGINT reached the command while its pool ran."""

    def __init__(self, signum):
        super().__init__(f"stopped by {signal.Signals(signum).name}")
        self.signum = signum


def _end_worker(signum, frame):
    ngspice.kill_running()
    os._exit(128 + signum)


def _start_worker():
    # SIGINT from a terminal reaches every process of the group, and the command itself ends the workers,
    # so a worker ignores it and ends its own ngspice run only on the SIGTERM that the command sends.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _end_worker)


def _raise_stopped(signum, frame):
    raise Stopped(signum)


@contextlib.contextmanager
def process_pool(jobs):
    """A process pool whose workers, and the ngspice runs they started, end when the command gets SIGTERM or
    SIGINT, or fails."""
    previous = {number: signal.signal(number, _raise_stopped) for number in (signal.SIGTERM, signal.SIGINT)}
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=jobs, initializer=_start_worker)
    try:
        yield pool
    except BaseException:
        # The executor has no public call that ends running workers before Python 3.14.
        for process in list((pool._processes or {}).values()):
            process.terminate()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    else:
        pool.shutdown(wait=True)
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
