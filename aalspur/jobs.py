# ==============================================================================
# jobs.py  Independent bench jobs run side by side
# ==============================================================================

import os
from concurrent.futures import ThreadPoolExecutor

WORKERS_VARIABLE = "AALSPUR_WORKERS"


def bench_workers(environ=None):
    """Decks one bench may run side by side, from AALSPUR_WORKERS, 1 when unset.

    The make targets set it so that the benches that signoff runs side by side,
    times this count, stay within the machine's cores.
    """
    environ = os.environ if environ is None else environ
    text = environ.get(WORKERS_VARIABLE, "").strip()
    if not text:
        return 1
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"{WORKERS_VARIABLE}={text!r} is not a whole number of at least 1")
    return int(text)


def run(jobs, workers):
    """Calls every job of a dict, at most workers at a time, and returns their results by key.

    Threads are enough, because each job spends its time waiting on a
    simulator process. The results keep the order of jobs whatever order the
    jobs end in. Every job runs to its end before the failure of the first
    failed job in that order is raised, so the message does not depend on
    timing.
    """
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"worker count {workers!r} is not a whole number of at least 1")
    for key, job in jobs.items():
        if not callable(job):
            raise TypeError(f"job {key!r} is not callable")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}

    results = {}
    for key, future in futures.items():
        error = future.exception()
        if error is not None:
            raise error
        results[key] = future.result()
    return results
