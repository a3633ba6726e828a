# Interrupted runs and their ngspice processes

import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest
from joblib.externals.loky.process_executor import TerminatedWorkerError

from overt import pool
from overt.errors import SpiceError

REPOSITORY = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
POLL_SECONDS = 0.25
DECK_POLLS = 1200          # 300 s for the first decks of the IHP cell, about 20 s each on one core
EXIT_POLLS = 40            # 10 s for the command to leave after its signal
LINE = re.compile(r"\[\d+/\d+\] (\S+)  (ran|cached|failed)")


@pytest.fixture(autouse=True)
def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def ngspice_under(root):
    """Process ids of every ngspice whose working folder lies under root."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
            folder = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if name == "ngspice" and folder.is_relative_to(root):
            found.append(int(entry.name))
    return found


def session_of(session):
    """Process ids of the processes of a session: the command, its workers, their ngspice runs and helpers."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except (OSError, IndexError):
                continue
            if int(fields[3]) == session and fields[0] != "Z":
                found.append(int(entry.name))
    return found


def poll(test, polls, what):
    for _ in range(polls):
        if test():
            return
        time.sleep(POLL_SECONDS)
    pytest.fail(f"no {what} after {polls * POLL_SECONDS:.0f} s")


def check_none_left(root):
    """Fail unless every ngspice under root ends within EXIT_POLLS, and kill those left so that none outlives the test."""
    for _ in range(EXIT_POLLS):
        left = ngspice_under(root)
        if not left:
            print(f"no ngspice left under {root}")
            return
        time.sleep(POLL_SECONDS)
    for number in left:
        os.kill(number, signal.SIGKILL)
    pytest.fail(f"ngspice processes {left} were left running under {root}")


# The command, stopped by a signal

class Command:
    """overt run on the IHP cell, in its own session, its output gathered as it comes."""

    def __init__(self, root):
        cases = CASES / "interrupt"
        command = [sys.executable, "-m", "overt.cli", "--root", str(root), "run", "--corners", str(cases / "corners.toml"),
                   "--cells", str(cases / "cells.toml"), "--jobs", "2"]
        self.process = subprocess.Popen(command, cwd=REPOSITORY, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True, start_new_session=True)
        self.lines, self.errors = [], []
        self.readers = [threading.Thread(target=self.read, args=(self.process.stdout, self.lines, "out")),
                        threading.Thread(target=self.read, args=(self.process.stderr, self.errors, "err"))]
        for reader in self.readers:
            reader.start()

    @staticmethod
    def read(stream, lines, label):
        for line in stream:
            print(f"  {label} | {line.rstrip()}")
            lines.append(line.rstrip("\n"))

    def decks(self, kind):
        return [match[1] for match in map(LINE.match, list(self.lines)) if match and match[2] == kind]

    def wait(self, test, polls, what):
        def ready():
            if self.process.poll() is not None:
                pytest.fail(f"overt ended with status {self.process.returncode} before {what}")
            return test()
        poll(ready, polls, what)

    def stop(self, number, group):
        """Send the signal, then wait for the command to leave with one line on stderr."""
        if group:
            os.killpg(self.process.pid, number)
        else:
            self.process.send_signal(number)
        print(f"sent {signal.Signals(number).name} to {'the process group' if group else 'overt alone'}")
        poll(lambda: self.process.poll() is not None, EXIT_POLLS, f"exit after {signal.Signals(number).name}")
        for reader in self.readers:
            reader.join()
        print(f"overt left with status {self.process.returncode} and {len(self.errors)} stderr lines")
        assert self.process.returncode != 0
        assert len(self.errors) == 1, self.errors
        assert "Traceback" not in self.errors[0] and self.errors[0].startswith("overt: interrupted")

        # Wait for the workers and helpers of the command to end as well
        poll(lambda: not session_of(self.process.pid), EXIT_POLLS, "end of every process of the command")
        print("no process of the command left")

    def kill(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()


@pytest.fixture
def commands(tmp_path):
    started = []

    def start():
        started.append(Command(tmp_path))
        return started[-1]

    yield start
    for command in started:
        command.kill()
    for number in ngspice_under(tmp_path):
        os.kill(number, signal.SIGKILL)


def test_interrupted_runs_leave_no_ngspice_and_resume(tmp_path, commands):
    # Ctrl-C at a terminal, once two decks have finished
    first = commands()
    first.wait(lambda: len(first.decks("ran")) >= 2, DECK_POLLS, "two finished decks")
    first.stop(signal.SIGINT, group=True)
    check_none_left(tmp_path)
    finished = set(first.decks("ran"))
    print(f"finished before the interrupt: {sorted(finished)}")

    # SIGTERM to overt alone, once its workers run ngspice again
    second = commands()
    second.wait(lambda: len(ngspice_under(tmp_path)) >= 2, DECK_POLLS, "two ngspice runs")
    print(f"served from the cache: {sorted(second.decks('cached'))}")
    assert set(second.decks("cached")) == finished
    assert not second.decks("ran") and not second.decks("failed")
    second.stop(signal.SIGTERM, group=False)
    check_none_left(tmp_path)

    # Ctrl-C again, which must find the same decks in the cache
    third = commands()
    third.wait(lambda: len(ngspice_under(tmp_path)) >= 2, DECK_POLLS, "two ngspice runs")
    print(f"served from the cache: {sorted(third.decks('cached'))}")
    assert set(third.decks("cached")) == finished
    third.stop(signal.SIGINT, group=True)
    check_none_left(tmp_path)


# The pool, stopped in this process

def short_and_endless():
    return [pool.Deck(f"pool/{stem}", (CASES / "pool" / f"{stem}.sp").read_text()) for stem in ("rc_slow", "rc_endless")]


def when_running(root, lines, act):
    """A thread that calls act once the short deck has finished and the endless one runs in ngspice.
    Past DECK_POLLS it kills the ngspice runs instead, so that the pool fails rather than runs on."""
    def watch():
        for _ in range(DECK_POLLS):
            if any("rc_slow  ran" in line for line in lines) and ngspice_under(root):
                act()
                return
            time.sleep(POLL_SECONDS / 5)
        print("the endless deck never ran beside a finished short deck")
        for number in ngspice_under(root):
            os.kill(number, signal.SIGKILL)

    thread = threading.Thread(target=watch, daemon=True)
    thread.start()
    return thread


@pytest.mark.parametrize("jobs", [1, 2])
def test_interrupted_pool_ends_ngspice_and_keeps_finished_decks(tmp_path, monkeypatch, jobs):
    lines, sent = [], []
    running = threading.Event()
    running.set()

    # Interrupt this process alone, as SIGTERM does through the command
    def interrupt():
        if running.is_set():
            sent.append(signal.SIGINT)
            os.kill(os.getpid(), signal.SIGINT)

    watch = when_running(tmp_path, lines, interrupt)
    try:
        with pytest.raises(KeyboardInterrupt):
            pool.run(short_and_endless(), tmp_path, jobs=jobs, progress=lines.append)
    finally:
        running.clear()
    watch.join()
    print("\n".join(lines))
    assert sent == [signal.SIGINT]
    check_none_left(tmp_path)

    # Run again with a stub that fails every deck: the short deck is cached, the interrupted one is not
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "pool/exit_3.sh"))
    results = pool.run(short_and_endless(), tmp_path, progress=print, keep_going=True)
    assert results[0].cached
    assert isinstance(results[1], SpiceError) and "exit_3.sh exited with status 3" in str(results[1])


def test_killed_worker_takes_its_ngspice_along(tmp_path):
    lines, killed = [], []

    # Kill the worker that runs the long deck, found by its run folder
    def kill_worker():
        for number in ngspice_under(tmp_path):
            worker = int(Path(os.readlink(f"/proc/{number}/cwd")).name)
            print(f"killing worker {worker} of ngspice {number}")
            os.kill(worker, signal.SIGKILL)
            killed.append(worker)

    watch = when_running(tmp_path, lines, kill_worker)
    with pytest.raises(TerminatedWorkerError) as caught:
        pool.run(short_and_endless(), tmp_path, jobs=2, progress=lines.append)
    watch.join()
    print(f"pool.run raised {type(caught.value).__name__}")
    assert killed and os.getpid() not in killed
    check_none_left(tmp_path)
