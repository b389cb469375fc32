# ==============================================================================
# test_jobs.py  Side-by-side job runner tests
# ==============================================================================

import threading

import pytest

from aalspur import jobs

# A broken barrier or an unset event fails the test instead of hanging it.
GUARD_S = 30


# ------------------------------------------------------------------------------
# Job builders
# ------------------------------------------------------------------------------

def reverse_chain(count):
    """Jobs that can only end last to first, each returning its own index squared."""
    events = [threading.Event() for _ in range(count + 1)]
    events[count].set()
    ended = []

    def job(index):
        def call():
            if not events[index + 1].wait(GUARD_S):
                raise RuntimeError(f"job {index} waited in vain")
            ended.append(index)
            events[index].set()
            return index * index
        return call

    return {f"job{index}": job(index) for index in range(count)}, ended


def counted(limit_seen, lock, running, barrier=None):
    def call():
        with lock:
            running[0] += 1
            limit_seen.append(running[0])
        if barrier is not None:
            barrier.wait(GUARD_S)
        with lock:
            running[0] -= 1
        return True
    return call


# ------------------------------------------------------------------------------
# Order and concurrency
# ------------------------------------------------------------------------------

def test_results_keep_the_order_of_the_jobs():
    chain, ended = reverse_chain(4)
    results = jobs.run(chain, 4)
    assert ended == [3, 2, 1, 0]
    assert list(results) == ["job0", "job1", "job2", "job3"]
    assert list(results.values()) == [0, 1, 4, 9]


def test_reordered_jobs_keep_their_own_order():
    chain, _ = reverse_chain(3)
    reordered = {key: chain[key] for key in ("job2", "job0", "job1")}
    results = jobs.run(reordered, 3)
    assert list(results.items()) == [("job2", 4), ("job0", 0), ("job1", 1)]


def test_workers_run_at_the_same_time():
    seen, lock, running = [], threading.Lock(), [0]
    barrier = threading.Barrier(3)
    results = jobs.run({index: counted(seen, lock, running, barrier) for index in range(3)}, 3)
    assert list(results) == [0, 1, 2]
    assert max(seen) == 3


def test_no_more_than_the_workers_at_once():
    seen, lock, running = [], threading.Lock(), [0]
    barrier = threading.Barrier(2)
    results = jobs.run({index: counted(seen, lock, running, barrier) for index in range(6)}, 2)
    assert len(results) == 6
    assert max(seen) == 2


def test_one_worker_runs_in_order():
    ended = []

    def job(index):
        return lambda: ended.append(index) or -index

    results = jobs.run({index: job(index) for index in range(5)}, 1)
    assert ended == [0, 1, 2, 3, 4]
    assert list(results.values()) == [0, -1, -2, -3, -4]


def test_no_jobs_give_no_results():
    assert jobs.run({}, 4) == {}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

class DeckError(RuntimeError):
    pass


def test_a_job_error_reaches_the_caller_after_every_job_ended():
    ended = []

    def good(index):
        return lambda: ended.append(index)

    def bad():
        raise DeckError("ngspice failed on step.sp (exit 1)")

    work = {"first": good(0), "broken": bad, "last": good(2), "later": good(3)}
    with pytest.raises(DeckError, match=r"ngspice failed on step\.sp \(exit 1\)"):
        jobs.run(work, 2)
    assert sorted(ended) == [0, 2, 3]


def test_the_first_failure_in_job_order_is_raised():
    # The later job fails first, the earlier one only after it.
    late_failed = threading.Event()

    def early():
        if not late_failed.wait(GUARD_S):
            raise RuntimeError("the later job never failed")
        raise DeckError("early deck")

    def late():
        late_failed.set()
        raise ValueError("late deck")

    with pytest.raises(DeckError, match="early deck"):
        jobs.run({"early": early, "late": late}, 2)
    with pytest.raises(ValueError, match="late deck"):
        jobs.run({"late": late, "early": lambda: 1}, 2)


def test_a_job_that_is_not_callable_is_refused():
    with pytest.raises(TypeError, match="job 'step'"):
        jobs.run({"deck": lambda: 1, "step": "step.sp"}, 2)


@pytest.mark.parametrize("workers", [0, -1, 2.0, True, None, "4"])
def test_a_bad_worker_count_is_refused(workers):
    with pytest.raises(ValueError, match="worker count"):
        jobs.run({"deck": lambda: 1}, workers)


# ------------------------------------------------------------------------------
# Worker count from the environment
# ------------------------------------------------------------------------------

def test_workers_default_to_one_when_unset():
    assert jobs.bench_workers({}) == 1
    assert jobs.bench_workers({"AALSPUR_WORKERS": " "}) == 1


def test_workers_read_from_the_environment():
    assert jobs.bench_workers({"AALSPUR_WORKERS": "2"}) == 2
    assert jobs.bench_workers({"AALSPUR_WORKERS": "8"}) == 8


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5", "4 4"])
def test_garbled_worker_count_fails(text):
    with pytest.raises(ValueError, match="AALSPUR_WORKERS"):
        jobs.bench_workers({"AALSPUR_WORKERS": text})


# ------------------------------------------------------------------------------
# Shared pool of cores
# ------------------------------------------------------------------------------

def make_pool(tmp_path, count):
    folder = tmp_path / "cores"
    folder.mkdir()
    for index in range(count):
        (folder / f"core{index}").touch()
    return jobs.CorePool(folder)


def test_a_pool_gives_each_core_once(tmp_path):
    pool = make_pool(tmp_path, 2)
    first, second = pool.take(block=False), pool.take(block=False)
    assert first is not None and second is not None
    assert pool.take(block=False) is None
    pool.give(first)
    third = pool.take(block=False)
    assert third is not None
    assert pool.take(block=False) is None
    pool.give(second)
    pool.give(third)


def test_pool_jobs_never_exceed_own_core_and_free_cores(tmp_path):
    # One core of three is held elsewhere, so the caller's own and two free cores run jobs.
    pool = make_pool(tmp_path, 3)
    held = pool.take(block=False)
    seen, lock, running = [], threading.Lock(), [0]
    barrier = threading.Barrier(3)
    results = jobs.run({index: counted(seen, lock, running, barrier) for index in range(6)}, 6, pool)
    assert len(results) == 6
    assert max(seen) == 3
    pool.give(held)


def test_pool_jobs_run_one_at_a_time_with_every_core_held(tmp_path):
    pool = make_pool(tmp_path, 2)
    held = [pool.take(block=False), pool.take(block=False)]
    seen, lock, running = [], threading.Lock(), [0]
    results = jobs.run({index: counted(seen, lock, running) for index in range(4)}, 4, pool)
    assert list(results) == [0, 1, 2, 3]
    assert max(seen) == 1
    for handle in held:
        pool.give(handle)


def test_a_failed_pool_job_gives_its_core_back(tmp_path):
    pool = make_pool(tmp_path, 1)

    def bad():
        raise DeckError("ngspice failed on aggressor.sp (exit 1)")

    with pytest.raises(DeckError, match="aggressor"):
        jobs.run({"good": lambda: 1, "bad": bad, "late": lambda: 2}, 3, pool)
    handle = pool.take(block=False)
    assert handle is not None
    pool.give(handle)


def test_pool_from_the_environment(tmp_path):
    make_pool(tmp_path, 2)
    assert jobs.core_pool({}) is None
    assert len(jobs.core_pool({"AALSPUR_CORES": str(tmp_path / "cores")}).files) == 2
    with pytest.raises(ValueError, match="missing"):
        jobs.core_pool({"AALSPUR_CORES": str(tmp_path / "none")})
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError, match="no core files"):
        jobs.core_pool({"AALSPUR_CORES": str(tmp_path / "empty")})


def test_process_cpu_counts_waited_children():
    import subprocess
    import sys
    before = jobs.process_cpu()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    after = jobs.process_cpu()
    assert after - before > 0.05


def test_hold_cores_takes_own_and_further_cores(tmp_path, monkeypatch):
    pool = make_pool(tmp_path, 4)
    monkeypatch.setattr(jobs, "_own_core", [])
    jobs.hold_cores(3, pool)
    assert len(jobs._own_core) == 3
    spare = pool.take(block=False)
    assert spare is not None
    assert pool.take(block=False) is None
    pool.give(spare)
    for handle in jobs._own_core:
        pool.give(handle)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_hold_cores_refuses_a_bad_count(count, tmp_path):
    with pytest.raises(ValueError, match="core count"):
        jobs.hold_cores(count, make_pool(tmp_path, 1))
