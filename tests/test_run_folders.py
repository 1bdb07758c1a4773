# ----------------------------------------------------------------------------
# test_run_folders.py  Run folders, their owners and the worker count
# ----------------------------------------------------------------------------

import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from postcorner import runner, spice
from postcorner.runner import RunnerError

ROOT = Path(__file__).resolve().parent.parent

# A stand-in owner that holds the lock of a run folder until its input closes.
HOLD = """
import fcntl, sys
from pathlib import Path
handle = open(Path(sys.argv[1]) / "owner.lock", "w")
fcntl.flock(handle, fcntl.LOCK_EX)
print("held", flush=True)
sys.stdin.read()
"""

# A step's pool that is killed while its folder holds a log.
KILLED = """
import sys, time
from pathlib import Path
from postcorner import runner
runner.RUNS = Path(sys.argv[1])
with runner.Pool(1, name="characterise") as pool:
    (pool.root / "w0" / "deck.log").write_text("log of a run that is killed\\n")
    print(pool.root, flush=True)
    time.sleep(600)
"""

# Two runs whose pools live at once; each waits for the other's before its decks.
TWIN = """
import sys, time
from pathlib import Path
from postcorner import runner, spice
base, me, other = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
runner.RUNS = base / "runs"
spice.CACHE = base / "cache"
DECK = ("* divider\\nv1 a 0 1.8\\nr1 a b 1k\\nr2 b 0 2k\\n.control\\nset wr_vecnames\\n"
        "set wr_singlescale\\nop\\nwrdata out.dat v(b)\\n.endc\\n.end\\n")

def divide(item, folder):
    return spice.run(DECK, folder / "divider", {"out.dat": None}, title="divider",
                     cache=False)["out.dat"][1].tolist()

with runner.Pool(2, name=me) as pool:
    (base / f"{me}.ready").write_text(str(pool.root))
    for _ in range(1200):
        if (base / f"{other}.ready").is_file():
            break
        time.sleep(0.05)
    else:
        sys.exit("the other run never started")
    results = pool.map(divide, range(4))
    if not pool.root.is_dir():
        sys.exit("the other run removed this run's folder")
    (base / f"{me}.out").write_text(repr(results))
"""


def folder_of(runs, name, lock=True):
    folder = runs / name
    (folder / "w0").mkdir(parents=True)
    (folder / "w0" / "deck.log").write_text("log of an earlier run\n")
    if lock:
        (folder / runner.OWNER).write_text("")
    return folder


def environment():
    return dict(os.environ, PYTHONPATH=str(ROOT))


# ---- Owners -------------------------------------------------------------------

def test_a_dead_run_folder_is_removed_and_a_live_one_kept(tmp_path, monkeypatch, capsys):
    runs = tmp_path / "runs"
    monkeypatch.setattr(runner, "RUNS", runs)
    dead = folder_of(runs, f"{runner.HOST}-999999")
    unlocked = folder_of(runs, f"{runner.HOST}-999997", lock=False)
    other_host = folder_of(runs, "otherhost-12")
    bare = folder_of(runs, "12345")
    (runs / "validate_tt.lock").write_text("")
    live = folder_of(runs, f"{runner.HOST}-1")
    holder = subprocess.Popen([sys.executable, "-c", HOLD, str(live)], stdin=subprocess.PIPE,
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        with runner.Pool(1, name="test") as pool:
            assert "earlier form PID (12345)" in capsys.readouterr().err
            assert pool.root == runs / f"{runner.HOST}-{os.getpid()}"
            for removed in (dead, unlocked):
                assert not removed.exists(), f"{removed.name} was kept"
            assert live.is_dir(), "a folder whose owner holds its lock was removed"
            for kept in (other_host, bare, runs / "validate_tt.lock"):
                assert kept.exists(), f"{kept.name} was removed"
        assert not pool.root.exists()
    finally:
        holder.stdin.close()
        holder.wait(timeout=30)

    # once its owner has ended, the folder is dead too
    assert runner.remove_dead(runs) == [live]
    assert sorted(path.name for path in runs.iterdir()) == sorted(
        [".claims", other_host.name, bare.name, "validate_tt.lock"])
    assert f"holds run folders of the earlier form PID (12345)" in capsys.readouterr().err


def test_the_folder_of_a_killed_step_is_removed_by_the_next(tmp_path):
    runs = tmp_path / "runs"
    step = subprocess.Popen([sys.executable, "-c", KILLED, str(runs)], env=environment(),
                            stdout=subprocess.PIPE, text=True)
    try:
        root = Path(step.stdout.readline().strip())
        assert (root / "w0" / "deck.log").is_file()
        assert runner.remove_dead(runs) == [], "a live step's folder was removed"
        step.send_signal(signal.SIGKILL)
        step.wait(timeout=30)
    finally:
        if step.poll() is None:
            step.kill()
    assert root.is_dir(), "a killed step removed its own folder"
    assert runner.remove_dead(runs) == [root]
    assert not root.exists()


def test_two_runs_at_once_keep_their_folders_and_agree(tmp_path):
    runs = [subprocess.Popen([sys.executable, "-c", TWIN, str(tmp_path), me, other],
                             env=environment(), stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True)
            for me, other in (("first", "second"), ("second", "first"))]
    for run in runs:
        out, err = run.communicate(timeout=120)
        assert run.returncode == 0, err
    first, second = ((tmp_path / f"{name}.out").read_text() for name in ("first", "second"))
    assert first == second and "0.6" not in first and "1.2" in first
    roots = {(tmp_path / f"{name}.ready").read_text() for name in ("first", "second")}
    assert len(roots) == 2
    assert [path.name for path in (tmp_path / "runs").iterdir()] == [".claims"]


# Claims that each leave their folder as a killed run would, four processes at once.
CLAIMS = """
import sys
from pathlib import Path
from postcorner import runner
failures = []
for number in range(int(sys.argv[2])):
    try:
        folder, handle = runner.claim(Path(sys.argv[1]))
        handle.close()
    except Exception as error:
        failures.append(repr(error))
print(len(failures), failures[:3])
"""


def test_claims_at_once_never_take_each_other_down(tmp_path):
    runs = [subprocess.Popen([sys.executable, "-c", CLAIMS, str(tmp_path / "runs"), "100"],
                             env=environment(), stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True) for _ in range(4)]
    for run in runs:
        out, err = run.communicate(timeout=120)
        assert run.returncode == 0, err
        assert out.startswith("0 "), out


# ---- Failed steps ---------------------------------------------------------------

def failed_run(pool, name="idvg"):
    named = pool.root / "w0" / name
    named.mkdir()
    (named / f"{name}.log").write_text("ngspice log\n")
    (pool.root / "w1" / "other.log").write_text("a log the error does not name\n")
    raise spice.SpiceError(f"{named / f'{name}.sp'}: ngspice exited 1, see {named / f'{name}.log'}")


def test_a_failed_step_keeps_the_folders_its_error_names(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    earlier = tmp_path / "failed" / "sweep" / "otherhost-7" / "w1"
    earlier.mkdir(parents=True)
    with pytest.raises(spice.SpiceError) as raised:
        with runner.Pool(2, name="sweep") as pool:
            failed_run(pool)
    kept = tmp_path / "failed" / "sweep" / pool.root.name / "w0" / "idvg"
    assert str(raised.value) == f"{kept / 'idvg.sp'}: ngspice exited 1, see {kept / 'idvg.log'}"
    assert (kept / "idvg.log").read_text() == "ngspice log\n"
    assert not (kept.parent.parent / "w1").exists()
    assert not earlier.exists(), "the step's earlier failure was not replaced"
    assert [path.name for path in (tmp_path / "runs").iterdir()] == [".claims"]


def test_a_failure_kept_by_a_run_of_the_same_step_meanwhile_stays(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    with pytest.raises(spice.SpiceError) as raised:
        with runner.Pool(2, name="characterise") as pool:
            # a run that started at once kept its failure after this one began
            meanwhile = tmp_path / "failed" / "characterise" / "otherhost-8" / "w0"
            meanwhile.mkdir(parents=True)
            (meanwhile / "truth.log").write_text("the other run's log\n")
            failed_run(pool, "truth")
    assert (meanwhile / "truth.log").is_file(), "a failure kept meanwhile was removed"
    assert "failed/characterise/" in str(raised.value)


@pytest.mark.parametrize("kind", ["file", "link"])
def test_a_failure_that_cannot_be_kept_keeps_its_own_message(tmp_path, monkeypatch, kind):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    if kind == "file":
        (tmp_path / "failed").write_text("a file where the failed folders belong\n")
    else:
        (tmp_path / "failed").symlink_to(tmp_path / "nowhere")
    with pytest.raises(spice.SpiceError) as raised:
        with runner.Pool(2, name="sweep") as pool:
            failed_run(pool)
    text = str(raised.value)
    assert text.startswith(f"{pool.root}/w0/idvg/idvg.sp: ngspice exited 1, see "
                           f"{pool.root}/w0/idvg/idvg.log (its run folder could not be kept in "
                           f"{tmp_path / 'failed' / 'sweep'}: "), text


def test_a_failed_step_whose_error_names_no_folder_keeps_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    with pytest.raises(spice.SpiceError, match="^ngspice is not on PATH$"):
        with runner.Pool(1, name="sweep") as pool:
            (pool.root / "w0" / "deck.log").write_text("log\n")
            raise spice.SpiceError("ngspice is not on PATH")
    assert not (tmp_path / "failed").exists()
    assert [path.name for path in (tmp_path / "runs").iterdir()] == [".claims"]


# ---- Worker count -------------------------------------------------------------

@pytest.mark.parametrize("requested", [0, -3, True, 1.5, "2"])
def test_a_worker_count_below_one_or_of_no_whole_number_is_refused(requested):
    with pytest.raises(RunnerError, match=f"-j {requested}: the worker count must be"):
        runner.workers(requested)


@pytest.mark.parametrize("requested, cores, count", [(1, 1, 1), (1, 8, 1), (2, 2, 2), (3, 2, 2),
                                                     (None, 3, 3)])
def test_a_worker_count_is_cut_to_the_cores(monkeypatch, requested, cores, count):
    monkeypatch.setattr(runner, "cores", lambda: cores)
    assert runner.workers(requested) == count


def test_the_cores_are_those_this_process_may_use():
    assert runner.cores() == len(os.sched_getaffinity(0))


def test_owner_of_a_folder_name():
    assert runner._owner("build-node-7-1234") == ("build-node-7", 1234)
    for name in ("1234", "node-", "node-12a", "-12"):
        assert runner._owner(name) is None


def test_a_run_folder_of_a_live_run_of_the_same_name_is_refused(tmp_path, monkeypatch):
    runs = tmp_path / "runs"
    own = folder_of(runs, f"{runner.HOST}-{os.getpid()}")
    holder = subprocess.Popen([sys.executable, "-c", HOLD, str(own)], stdin=subprocess.PIPE,
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        with pytest.raises(RunnerError, match="belongs to a run that still holds its lock"):
            runner.claim(runs)
        assert (own / "w0" / "deck.log").is_file()
        assert sorted(path.name for path in runs.iterdir()) == [".claims", own.name]
    finally:
        holder.stdin.close()
        holder.wait(timeout=30)
