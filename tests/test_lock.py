# One run at a time on a project's build folder

import fcntl
import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from overt import pool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/config"


def held(build):
    """The lock of a build folder, taken by this test as another run would take it."""
    build.mkdir(parents=True, exist_ok=True)
    file = open(build / ".lock", "w")
    fcntl.flock(file, fcntl.LOCK_EX | fcntl.LOCK_NB)
    file.write("overt run of process 4242\n")
    file.flush()
    return file


def test_a_second_holder_waits_with_a_line_until_the_first_lets_go(tmp_path):
    first = held(tmp_path / "build")
    waiting, entered, said, failed = threading.Event(), threading.Event(), [], []

    # A second holder that fails or enters at once also ends the wait, so that the test never hangs on it
    def second():
        try:
            with pool.hold(tmp_path / "build", "bench", lambda text: said.append(text) or waiting.set()):
                entered.set()
        except BaseException as error:
            failed.append(error)
        finally:
            waiting.set()

    thread = threading.Thread(target=second)
    thread.start()
    waiting.wait()
    print(said, failed)
    assert not failed and not entered.is_set()
    assert said == [f"overt: waiting for overt run of process 4242, which holds {tmp_path / 'build/.lock'}"]
    assert not entered.is_set()
    first.close()
    thread.join()
    assert entered.is_set()


def test_a_free_lock_is_taken_without_a_word_and_names_its_holder(tmp_path):
    said = []
    with pool.hold(tmp_path, "run", said.append):
        assert (tmp_path / ".lock").read_text() == f"overt run of process {os.getpid()}\n"
    assert said == []
    with pool.hold(tmp_path, "run", said.append):
        pass
    assert said == []


@pytest.mark.parametrize("command", ["run", "bench"])
def test_a_second_command_on_the_project_runs_no_deck_while_the_first_holds_it(tmp_path, command):
    lock = held(tmp_path / "build")
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    started = subprocess.Popen([sys.executable, "-m", "overt.cli", "--root", str(tmp_path), command, "--corners",
                                str(CASES / "corners_ihp.toml"), "--cells", str(CASES / "cells_ihp.toml"), "--jobs", "1"],
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment)
    try:
        line = started.stdout.readline()
        print(line.strip())
        assert line.startswith("overt: waiting for overt run of process 4242, which holds ")
        assert started.poll() is None
        assert not any((tmp_path / "build").rglob("*.sp")) and not (tmp_path / "build/bench").exists()
    finally:
        started.send_signal(signal.SIGTERM)
        output, errors = started.communicate()
        lock.close()
    print(output, errors)
    assert started.returncode == 130 and "interrupted" in errors
