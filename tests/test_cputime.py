import os
import resource
import signal
import subprocess
import sys
import time

import pytest

import cputime

WORK = "import sys, time\nstop = time.process_time() + float(sys.argv[1])\nwhile time.process_time() < stop:\n    pass\n"


def fake_ngspice(folder, seconds):
    """A process named ngspice that runs a deck in folder and spends the given CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("title\n.end\n")
    program = folder / "ngspice"
    program.symlink_to(sys.executable)
    return subprocess.Popen([str(program), "-c", WORK, str(seconds), "run.sp"], cwd=folder)


def watch(folder, *processes):
    watcher = subprocess.Popen([sys.executable, cputime.__file__, str(folder), "--interval", "0.05"],
                               stdout=subprocess.PIPE, text=True)
    time.sleep(0.3)
    spent = []
    for process in processes:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = status
        spent.append(usage.ru_utime + usage.ru_stime)
    watcher.send_signal(signal.SIGTERM)
    output, _ = watcher.communicate(timeout=10)
    rows = [line.split(",") for line in output.splitlines()[1:]]
    return {row[0]: float(row[1]) for row in rows}, spent


def test_each_run_gets_its_own_cpu_time(tmp_path):
    short = fake_ngspice(tmp_path / "runs" / "short", 0.6)
    long = fake_ngspice(tmp_path / "runs" / "long", 1.5)
    found, spent = watch(tmp_path / "runs", short, long)
    by_name = {os.path.basename(run): seconds for run, seconds in found.items()}
    assert by_name["short"] == pytest.approx(spent[0], abs=0.15)
    assert by_name["long"] == pytest.approx(spent[1], abs=0.15)
    assert by_name["long"] > 2 * by_name["short"] - 0.3


def test_runs_outside_the_folder_are_left_out(tmp_path):
    inside = fake_ngspice(tmp_path / "runs" / "inside", 0.4)
    outside = fake_ngspice(tmp_path / "elsewhere", 0.4)
    found, _ = watch(tmp_path / "runs", inside, outside)
    assert [os.path.basename(run) for run in found] == ["inside"]


def test_no_run_gives_only_the_header(tmp_path):
    found, _ = watch(tmp_path / "runs")
    assert found == {}
