# ==============================================================================
# jobs.py  Independent bench jobs run side by side
# ==============================================================================

import fcntl
import os
import resource
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

WORKERS_VARIABLE = "AALSPUR_WORKERS"
CORES_VARIABLE = "AALSPUR_CORES"
POLL_S = 0.2

_own_core = []


def bench_workers(environ=None):
    """Decks one bench may run side by side, from AALSPUR_WORKERS, 1 when unset.

    The make targets set it so that the benches that signoff runs side by side,
    times this count, stay within the machine's cores, or set AALSPUR_CORES so
    that every deck takes a core of the shared pool.
    """
    environ = os.environ if environ is None else environ
    text = environ.get(WORKERS_VARIABLE, "").strip()
    if not text:
        return 1
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"{WORKERS_VARIABLE}={text!r} is not a whole number of at least 1")
    return int(text)


def process_cpu():
    """User and system CPU of this process and of every child it has waited for, s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Shared pool of cores
# ------------------------------------------------------------------------------

class CorePool:
    """One lock file a core, shared by every bench that signoff runs.

    A process holds a core while it holds the lock of one file, and the
    kernel drops the lock when the process ends, so a killed bench frees its
    cores.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise ValueError(f"{CORES_VARIABLE} folder {self.folder} is missing")
        self.files = sorted(self.folder.glob("core*"))
        if not self.files:
            raise ValueError(f"{CORES_VARIABLE} folder {self.folder} holds no core files")

    def take(self, block=True):
        """A held core's file descriptor, or None where every core is held and block is false."""
        while True:
            for path in self.files:
                handle = os.open(path, os.O_RDWR)
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return handle
                except BlockingIOError:
                    os.close(handle)
            if not block:
                return None
            time.sleep(POLL_S)

    @staticmethod
    def give(handle):
        fcntl.flock(handle, fcntl.LOCK_UN)
        os.close(handle)


def core_pool(environ=None):
    """The pool named by AALSPUR_CORES, or None when it is unset."""
    environ = os.environ if environ is None else environ
    text = environ.get(CORES_VARIABLE, "").strip()
    return CorePool(text) if text else None


def hold_own_core(pool=None):
    """Takes the bench process's own core from the pool, waiting for it, and keeps it to the end."""
    pool = core_pool() if pool is None else pool
    if pool is not None and not _own_core:
        _own_core.append(pool.take(block=True))


def hold_cores(count, pool=None):
    """Holds count cores of the pool to the process's end, its own among them, waiting for each.

    For a tool whose thread count is fixed when it starts, such as the flow.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"core count {count!r} is not a whole number of at least 1")
    pool = core_pool() if pool is None else pool
    if pool is None:
        return
    hold_own_core(pool)
    while len(_own_core) < count:
        _own_core.append(pool.take(block=True))


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def run(jobs, workers, pool=None):
    """Calls every job of a dict, at most workers at a time, and returns their results by key.

    Threads are enough, because each job spends its time waiting on a
    simulator process. With a pool, one job at a time runs on the calling
    process's own core, which the caller does not use while it waits, and
    every other job first takes a free core of the pool. The results keep the
    order of jobs whatever order the jobs end in. Every job runs to its end
    before the failure of the first failed job in that order is raised, so
    the message does not depend on timing.
    """
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"worker count {workers!r} is not a whole number of at least 1")
    for key, job in jobs.items():
        if not callable(job):
            raise TypeError(f"job {key!r} is not callable")
    if pool is not None:
        own = threading.Semaphore(1)
        jobs = {key: _on_a_core(job, own, pool) for key, job in jobs.items()}

    with ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {key: executor.submit(job) for key, job in jobs.items()}

    results = {}
    for key, future in futures.items():
        error = future.exception()
        if error is not None:
            raise error
        results[key] = future.result()
    return results


def _on_a_core(job, own, pool):
    def call():
        while True:
            if own.acquire(blocking=False):
                try:
                    return job()
                finally:
                    own.release()
            handle = pool.take(block=False)
            if handle is not None:
                try:
                    return job()
                finally:
                    pool.give(handle)
            time.sleep(POLL_S)
    return call
