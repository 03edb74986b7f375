import os
import signal
import subprocess
import sys
import time

import pytest

from hanzet_bench import slot

PYTHON_PATH = os.path.join(os.path.dirname(__file__), "..", "python")


def environment(pool, size):
    path = os.pathsep.join(filter(None, [os.path.abspath(PYTHON_PATH), os.environ.get("PYTHONPATH")]))
    return dict(os.environ, PYTHONPATH=path, HANZET_SLOTS_DIR=str(pool), HANZET_SLOTS=str(size))


def stand_in(pool, size, log, seconds, loop=False, name="run"):
    # a run that notes its start and end in log, so overlaps can be counted
    script = (f"import time; open({str(log)!r}, 'a').write('start {name} %r\\n' % time.time()); "
              f"time.sleep({seconds}); open({str(log)!r}, 'a').write('end {name} %r\\n' % time.time())")
    return subprocess.Popen(slot.wrap([sys.executable, "-c", script], loop=loop), env=environment(pool, size))


def events(log):
    with open(log) as handle:
        return [(float(stamp), kind, name) for kind, name, stamp in (line.split() for line in handle)]


def most_at_once(log):
    running = most = 0
    for _, kind, _ in sorted(events(log)):
        running += 1 if kind == "start" else -1
        most = max(most, running)
    return most


def test_never_more_runs_than_slots(tmp_path):
    log = tmp_path / "log"
    runs = [stand_in(tmp_path / "pool", 2, log, 0.3, name=f"r{index}") for index in range(6)]
    assert all(run.wait(timeout=30) == 0 for run in runs)
    assert len(events(log)) == 12
    assert most_at_once(log) == 2


def test_a_killed_holder_frees_its_slot(tmp_path):
    log = tmp_path / "log"
    holder = stand_in(tmp_path / "pool", 1, log, 60, name="holder")
    deadline = time.time() + 20
    while not (log.exists() and "start holder" in log.read_text()):
        assert time.time() < deadline
        time.sleep(0.05)
    waiter = stand_in(tmp_path / "pool", 1, log, 0.1, name="waiter")
    time.sleep(0.5)
    assert "start waiter" not in log.read_text()
    holder.send_signal(signal.SIGKILL)
    holder.wait()
    assert waiter.wait(timeout=20) == 0
    assert "end waiter" in log.read_text()


def test_a_waiting_loop_run_goes_first(tmp_path):
    log = tmp_path / "log"
    holder = stand_in(tmp_path / "pool", 1, log, 1.0, name="holder")
    time.sleep(0.5)
    other = stand_in(tmp_path / "pool", 1, log, 0.1, name="other")
    time.sleep(0.2)
    loop = stand_in(tmp_path / "pool", 1, log, 0.1, loop=True, name="loop")
    for run in (holder, other, loop):
        assert run.wait(timeout=30) == 0
    order = [name for _, kind, name in sorted(events(log)) if kind == "start"]
    assert order == ["holder", "loop", "other"]


def test_the_loop_holds_at_most_its_share(tmp_path):
    log = tmp_path / "log"
    size = slot.LOOP_SHARE + 2
    runs = [stand_in(tmp_path / "pool", size, log, 0.5, loop=True, name=f"l{index}") for index in range(size)]
    assert all(run.wait(timeout=30) == 0 for run in runs)
    assert most_at_once(log) == slot.LOOP_SHARE


def test_a_pool_folder_that_cannot_be_made_fails_clearly(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    run = subprocess.run(slot.wrap(["true"]), env=environment(blocker / "pool", 2), capture_output=True, text=True)
    assert run.returncode != 0
    assert "cannot make the run slot folder" in run.stderr


def test_a_bad_slot_count_fails():
    with pytest.raises(slot.SlotError):
        slot.count({"HANZET_SLOTS": "eight"})
    with pytest.raises(slot.SlotError):
        slot.count({"HANZET_SLOTS": "0"})
    assert slot.count({"HANZET_SLOTS": "3"}) == 3


def test_a_missing_command_fails(tmp_path):
    run = subprocess.run(slot.wrap(["no-such-simulator-here"]), env=environment(tmp_path / "pool", 1),
                         capture_output=True, text=True)
    assert run.returncode == 127
    assert "cannot start" in run.stderr


def test_a_stopped_bench_takes_its_waiting_and_running_runs_with_it(tmp_path):
    log, pids = tmp_path / "log", tmp_path / "pids"
    # a stand-in bench that starts two runs on a pool of one slot, so one runs and one waits
    bench = (f"import subprocess, sys, time; sys.path.insert(0, {os.path.abspath(PYTHON_PATH)!r}); "
             f"from hanzet_bench import slot; "
             f"runs = [subprocess.Popen(slot.wrap([sys.executable, '-c', 'import time; time.sleep(60)'])) "
             f"for _ in range(2)]; "
             f"open({str(pids)!r}, 'w').write(' '.join(str(run.pid) for run in runs)); time.sleep(60)")
    started = subprocess.Popen([sys.executable, "-c", bench], env=environment(tmp_path / "pool", 1))
    deadline = time.time() + 20
    while not (pids.exists() and pids.read_text()):
        assert time.time() < deadline
        time.sleep(0.05)
    runs = [int(pid) for pid in pids.read_text().split()]
    time.sleep(1.0)
    assert all(os.path.exists(f"/proc/{pid}") for pid in runs)

    started.send_signal(signal.SIGTERM)
    started.wait()
    deadline = time.time() + 10
    while any(os.path.exists(f"/proc/{pid}") and "zombie" not in open(f"/proc/{pid}/status").read()
              for pid in runs):
        assert time.time() < deadline, "a run outlived its bench"
        time.sleep(0.05)

    follower = stand_in(tmp_path / "pool", 1, log, 0.1, name="follower")
    assert follower.wait(timeout=20) == 0
