"""CPU slots shared by every process of one checkout: at most one tool run
(ngspice, Magic, KLayout) per core in flight, however many pytest workers,
sweeps and thread pools ask at once.  A slot is an flock on one of N files
in build/.slots; N is the number of cores this process may use
(MCS_SLOTS overrides it).  The kernel drops a lock with its process, so a
killed run never leaves a slot taken.
"""
import contextlib
import fcntl
import os
import time
from pathlib import Path

DIR = Path(__file__).resolve().parent.parent / "build" / ".slots"
POLL_S = 0.02      # between passes over busy slots; only waiting time, never a result


def count():
    return int(os.environ.get("MCS_SLOTS") or len(os.sched_getaffinity(0)))


@contextlib.contextmanager
def slot():
    """Hold one slot while the block runs."""
    DIR.mkdir(parents=True, exist_ok=True)
    n = count()
    while True:
        for k in range(n):
            f = open(DIR / str(k), "a")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            try:
                yield k
                return
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
        time.sleep(POLL_S)
