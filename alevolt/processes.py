"""Worker pools and child runs that end with the process that started them."""

from __future__ import annotations

import ctypes
import os
import signal
import subprocess
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from typing import Iterator

from .errors import Stopped

PR_SET_PDEATHSIG = 1

# Loaded here, so that a child between fork and exec only makes the call and imports nothing.
_libc = ctypes.CDLL(None, use_errno=True)
_prctl = _libc.prctl


def end_with_parent(number: int = signal.SIGTERM) -> None:
    """Have the kernel send `number` to this process when the thread that started it ends.

    The parent can end before the call takes effect, so a process whose parent is already init ends itself.
    """
    parent = os.getppid()
    _prctl(PR_SET_PDEATHSIG, int(number), 0, 0, 0)
    if parent == 1:
        os.kill(os.getpid(), number)


def worker_start() -> None:
    # The main process answers SIGINT for the pool and ends its workers.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    end_with_parent()


def run(command: list[str], **options) -> subprocess.CompletedProcess:
    """subprocess.run whose child is killed when the calling thread ends, as a pool worker does when ended."""
    return subprocess.run(command, preexec_fn=lambda: end_with_parent(signal.SIGKILL), **options)


@contextmanager
def pool(workers: int) -> Iterator[ProcessPoolExecutor]:
    """A process pool whose workers end when the main process gets SIGTERM or SIGINT or ends otherwise.

    The signals raise Stopped in the main process, which ends every worker before it goes on.
    """
    def stop(number, _frame):
        raise Stopped(number)

    executor = ProcessPoolExecutor(workers, initializer=worker_start)
    earlier = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        yield executor
    except BaseException:
        for process in list((executor._processes or {}).values()):
            process.kill()
        executor.shutdown(wait=False, cancel_futures=True)
        raise
    else:
        executor.shutdown(wait=True)
    finally:
        for number, handler in earlier.items():
            signal.signal(number, handler)
