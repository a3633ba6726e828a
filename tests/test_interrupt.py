# Interrupted runs and their ngspice processes

import ctypes
import os
import re
import select
import shutil
import signal
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import pytest
from joblib.externals.loky.process_executor import TerminatedWorkerError

from overt import pool
from overt.errors import SpiceError

REPOSITORY = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"\[\d+/\d+\] (\S+)  (ran|cached|failed)")
LONG_DECK = CASES / "pool/rc_rounds.sp"
LONG_END = "rc_rounds: every round finished"

# Linux prctl option that hands this process the orphans of its descendants
PR_SET_CHILD_SUBREAPER = 36
LIBC = ctypes.CDLL(None, use_errno=True)

# The stand-in names each ngspice run on a FIFO and then becomes ngspice. Exec keeps the process id and the
# parent-death signal that the pool sets, so the run is the one the pool started.
STAND_IN = """\
#!/bin/sh
# Stand-in for ngspice in the interrupt tests: name the run, then become ngspice
# The version query that the pool makes before any deck is not a run
if [ "$1" = "-v" ]; then
    exec '{ngspice}' -v
fi
for deck; do :; done
printf '%s\\t%s\\t%s\\n' "$$" "$PWD" "$(head -n 1 "$deck" 2>/dev/null)" > '{fifo}'
exec '{ngspice}' "$@"
"""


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


def check_none_left(root):
    """Fail if any ngspice still runs under root, and kill those so that none outlives the test."""
    left = ngspice_under(root)
    for number in left:
        os.kill(number, signal.SIGKILL)
    if left:
        pytest.fail(f"ngspice processes {left} were left running under {root}")
    print(f"no ngspice left under {root}")


def members(session):
    """(process id, parent id) of every process of a session, those that have ended but are not yet reaped included."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except (OSError, IndexError):
                continue
            if int(fields[3]) == session:
                found.append((int(entry.name), int(fields[1])))
    return found


def running(number, session):
    """Whether process number of the session runs, neither ended nor waiting to be reaped."""
    try:
        fields = Path(f"/proc/{number}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return False
    return int(fields[3]) == session and fields[0] not in "ZX"


def reap(session):
    """Wait for every process of a session to end, and give the wait status of those this process reaped.

    While the test is their reaper, the orphans of the session come to this process, so a process whose
    parent has ended is waited for here, and one whose parent still runs is waited for through it."""
    ended = {}
    while found := members(session):
        ours = [number for number, parent in found if parent == os.getpid()]
        if not ours:
            pytest.fail(f"processes {found} of the session (process id, parent) are left to parents outside the test")
        for number in ours:
            try:
                _, ended[number] = os.waitpid(number, 0)
            except ChildProcessError:
                continue
    return ended


def how(status):
    if os.WIFSIGNALED(status):
        return f"killed by {signal.Signals(os.WTERMSIG(status)).name}"
    return f"exited with status {os.waitstatus_to_exitcode(status)}"


# ngspice runs named as they start

@dataclass
class Start:
    pid: int
    folder: Path
    title: str

    @property
    def worker(self):
        """The process that started the run, by the name of its run folder."""
        return int(self.folder.name)


class Starts:
    """A stand-in for ngspice and the FIFO on which it names each run before it becomes ngspice.

    Both ends of the FIFO are held open here, so that a stand-in never waits for a reader and a read
    waits for the next run."""

    def __init__(self, folder):
        folder.mkdir(parents=True)
        self.folder = folder
        self.fifo = folder / "starts"
        os.mkfifo(self.fifo)
        self.descriptor = os.open(self.fifo, os.O_RDWR)
        self.program = folder / "ngspice"
        self.program.write_text(STAND_IN.format(fifo=self.fifo, ngspice=shutil.which("ngspice")))
        self.program.chmod(0o755)
        self.pending = b""
        self.seen = []

    def next(self, process=None):
        """The next Start, or None at the end marker or once process has ended with no start pending."""
        watched = [self.descriptor]
        if process is not None:
            watched.append(os.pidfd_open(process.pid))
        try:
            while b"\n" not in self.pending:
                ready, _, _ = select.select(watched, [], [])
                if self.descriptor in ready:
                    self.pending += os.read(self.descriptor, 4096)
                elif b"\n" not in self.pending:
                    return None
        finally:
            for descriptor in watched[1:]:
                os.close(descriptor)
        line, self.pending = self.pending.split(b"\n", 1)
        if line == b"end":
            return None
        pid, folder, title = line.decode().split("\t")
        self.seen.append(Start(int(pid), Path(folder), title))
        print(f"ngspice {pid} started {title!r} in {folder}")
        return self.seen[-1]

    def end(self):
        """Release a reader waiting in next()."""
        os.write(self.descriptor, b"end\n")

    def drain(self):
        """Every start named so far, once no stand-in can still write."""
        os.set_blocking(self.descriptor, False)
        try:
            while True:
                self.pending += os.read(self.descriptor, 4096)
        except BlockingIOError:
            pass
        os.set_blocking(self.descriptor, True)
        while b"\n" in self.pending:
            if self.next() is None:
                break
        return self.seen

    def close(self):
        os.close(self.descriptor)


# The command, stopped by a signal

class Command:
    """overt run on the IHP cell, in its own session, its output gathered as it comes."""

    def __init__(self, root, starts):
        cases = CASES / "interrupt"
        command = [sys.executable, "-m", "overt.cli", "--root", str(root), "run", "--corners", str(cases / "corners.toml"),
                   "--cells", str(cases / "cells.toml"), "--jobs", "2"]
        environment = {**os.environ, "PATH": f"{starts.folder}{os.pathsep}{os.environ['PATH']}"}
        self.starts = starts
        self.process = subprocess.Popen(command, cwd=REPOSITORY, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True, start_new_session=True)
        self.lines, self.errors = [], []
        self.changed = threading.Condition()
        self.closed = False
        self.readers = [threading.Thread(target=self.read, args=(self.process.stdout, self.lines, "out")),
                        threading.Thread(target=self.read, args=(self.process.stderr, self.errors, "err"))]
        for reader in self.readers:
            reader.start()

    def read(self, stream, lines, label):
        for line in stream:
            print(f"  {label} | {line.rstrip()}")
            with self.changed:
                lines.append(line.rstrip("\n"))
                self.changed.notify_all()
        if label == "out":
            with self.changed:
                self.closed = True
                self.changed.notify_all()

    def decks(self, kind):
        with self.changed:
            return [match[1] for match in map(LINE.match, self.lines) if match and match[2] == kind]

    def wait_for_output(self, test, what):
        """Block until test holds on the output so far; fail if overt closes its output first."""
        with self.changed:
            self.changed.wait_for(lambda: test() or self.closed)
            if not test():
                pytest.fail(f"overt closed its output before {what}, with status {self.process.wait()}")

    def wait_for_ngspice(self, count):
        """Block until count ngspice runs have started; fail if overt ends first."""
        for number in range(count):
            if self.starts.next(self.process) is None:
                pytest.fail(f"overt ended with status {self.process.wait()} after {number} of {count} ngspice runs started")

    def stop(self, number, group):
        """Send the signal and wait for overt, its workers and their ngspice runs to end, each in its own time."""
        if group:
            os.killpg(self.process.pid, number)
        else:
            self.process.send_signal(number)
        print(f"sent {signal.Signals(number).name} to {'the process group' if group else 'overt alone'}")
        self.process.wait()

        # The pool kills and joins its workers before it leaves, so a worker that still runs was left behind
        left = sorted({start.worker for start in self.starts.drain() if running(start.worker, self.process.pid)})
        if left:
            self.kill()
            pytest.fail(f"workers {left} of overt still ran after it left with status {self.process.returncode}")

        # Wait for the rest of the command, whose ngspice runs must end by the signal their workers' end sent
        ended = reap(self.process.pid)
        for reader in self.readers:
            reader.join()
        print(f"overt left with status {self.process.returncode} and {len(self.errors)} stderr lines")
        after = ", ".join(f"{pid} {how(status)}" for pid, status in ended.items())
        print(f"processes of overt that ended after it: {after or 'none'}")
        assert self.process.returncode != 0
        assert len(self.errors) == 1, self.errors
        assert "Traceback" not in self.errors[0] and self.errors[0].startswith("overt: interrupted")
        for start in self.starts.drain():
            if start.pid in ended and not os.WIFSIGNALED(ended[start.pid]):
                pytest.fail(f"ngspice {start.pid} ({start.title}) ran on after its worker ended and {how(ended[start.pid])}")
        print("no process of the command left")

    def kill(self):
        try:
            os.killpg(self.process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        self.process.wait()
        reap(self.process.pid)


@pytest.fixture
def commands(tmp_path):
    started = []
    if LIBC.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        pytest.fail(f"prctl(PR_SET_CHILD_SUBREAPER) failed: {os.strerror(ctypes.get_errno())}")

    def start():
        started.append(Command(tmp_path, Starts(tmp_path / "starts" / str(len(started)))))
        return started[-1]

    yield start
    for command in started:
        command.kill()
        command.starts.close()
    LIBC.prctl(PR_SET_CHILD_SUBREAPER, 0, 0, 0, 0)
    for number in ngspice_under(tmp_path):
        os.kill(number, signal.SIGKILL)


def test_interrupted_runs_leave_no_ngspice_and_resume(tmp_path, commands):
    # Ctrl-C at a terminal, once two decks have finished
    first = commands()
    first.wait_for_output(lambda: len(first.decks("ran")) >= 2, "two finished decks")
    first.stop(signal.SIGINT, group=True)
    check_none_left(tmp_path)
    finished = set(first.decks("ran"))
    print(f"finished before the interrupt: {sorted(finished)}")

    # SIGTERM to overt alone, once its workers run ngspice again
    second = commands()
    second.wait_for_ngspice(2)
    second.wait_for_output(lambda: len(second.decks("cached")) >= len(finished), f"{len(finished)} cached decks")
    print(f"served from the cache: {sorted(second.decks('cached'))}")
    assert set(second.decks("cached")) == finished
    assert not second.decks("ran") and not second.decks("failed")
    second.stop(signal.SIGTERM, group=False)
    check_none_left(tmp_path)

    # Ctrl-C again, which must find the same decks in the cache
    third = commands()
    third.wait_for_ngspice(2)
    third.wait_for_output(lambda: len(third.decks("cached")) >= len(finished), f"{len(finished)} cached decks")
    print(f"served from the cache: {sorted(third.decks('cached'))}")
    assert set(third.decks("cached")) == finished
    third.stop(signal.SIGINT, group=True)
    check_none_left(tmp_path)


# The pool, stopped in this process

def short_and_long():
    return [pool.Deck(f"pool/{stem}", (CASES / "pool" / f"{stem}.sp").read_text()) for stem in ("rc_slow", "rc_rounds")]


class Watch:
    """A thread that calls act once the short deck has finished and the long one runs in ngspice.

    The pool's progress sets finished. Both waits end when the pool leaves, so that the thread never
    outlives the run it watches."""

    def __init__(self, starts, act):
        self.starts, self.act = starts, act
        self.lines, self.long = [], None
        self.finished, self.running = threading.Event(), threading.Event()
        self.running.set()
        self.thread = threading.Thread(target=self.watch, daemon=True)
        self.thread.start()

    def progress(self, line):
        self.lines.append(line)
        if "rc_slow  ran" in line:
            self.finished.set()

    def watch(self):
        title = LONG_DECK.read_text().split("\n", 1)[0]
        while (start := self.starts.next()) is not None:
            if start.title == title:
                # Hold the run by its pidfd before anything can end it, so that its end is seen once it comes
                self.long = (start, os.pidfd_open(start.pid))
                self.finished.wait()
                if self.running.is_set():
                    self.act(start)
                return
        print("the long deck never ran beside a finished short deck")

    def leave(self):
        """Called as the pool leaves: release both waits of the thread and join it."""
        self.running.clear()
        self.finished.set()
        self.starts.end()
        self.thread.join()
        print("\n".join(self.lines))

    def check_long_deck_stopped(self):
        """Wait for the long deck's ngspice to end, and fail if it ran every round."""
        if self.long is None:
            pytest.fail("the long deck never started in ngspice")
        start, descriptor = self.long
        select.select([descriptor], [], [])
        os.close(descriptor)
        log = (start.folder / "deck.log").read_text(errors="replace")
        print(f"ngspice {start.pid} of the long deck has ended, {log.count('No. of Data Rows')} rounds in its log")
        assert LONG_END not in log, f"ngspice {start.pid} ran the long deck to its end"


@pytest.fixture
def starts(tmp_path, monkeypatch):
    found = Starts(tmp_path / "starts")
    monkeypatch.setattr(pool, "NGSPICE", str(found.program))
    yield found
    found.close()


@pytest.mark.parametrize("jobs", [1, 2])
def test_interrupted_pool_ends_ngspice_and_keeps_finished_decks(tmp_path, monkeypatch, starts, jobs):
    sent = []

    # Interrupt this process alone, as SIGTERM does through the command
    def interrupt(start):
        sent.append(signal.SIGINT)
        os.kill(os.getpid(), signal.SIGINT)

    watch = Watch(starts, interrupt)
    try:
        with pytest.raises(KeyboardInterrupt):
            pool.run(short_and_long(), tmp_path, jobs=jobs, progress=watch.progress)
    finally:
        watch.leave()
    assert sent == [signal.SIGINT]
    watch.check_long_deck_stopped()
    check_none_left(tmp_path)

    # Run again with a stub that fails every deck: the short deck is cached, the interrupted one is not
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "pool/exit_3.sh"))
    results = pool.run(short_and_long(), tmp_path, progress=print, keep_going=True)
    assert results[0].cached
    assert isinstance(results[1], SpiceError) and "exit_3.sh exited with status 3" in str(results[1])


def test_killed_worker_takes_its_ngspice_along(tmp_path, starts):
    killed = []

    # Kill the worker that runs the long deck, named by its run folder
    def kill_worker(start):
        print(f"killing worker {start.worker} of ngspice {start.pid}")
        os.kill(start.worker, signal.SIGKILL)
        killed.append(start.worker)

    watch = Watch(starts, kill_worker)
    try:
        with pytest.raises(TerminatedWorkerError) as caught:
            pool.run(short_and_long(), tmp_path, jobs=2, progress=watch.progress)
    finally:
        watch.leave()
    print(f"pool.run raised {type(caught.value).__name__}")
    assert killed and os.getpid() not in killed
    watch.check_long_deck_stopped()
    check_none_left(tmp_path)
