# Job pool and cache

import contextlib
import ctypes
import dataclasses
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import signal
import socket
import subprocess
import sys
import threading
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

import joblib

from .errors import ConfigError, SpiceError, WriteError, reason, write_file

NGSPICE = "ngspice"
PROGRESS_SECONDS = 30      # report interval of a running deck, not a limit
MARKER = "running.json"    # left in a worker's run folder while its deck runs
VERSIONS = {}              # version line of each simulator program, read once per process

# Linux prctl, to have ngspice end with its worker
PR_SET_PDEATHSIG = 1
LIBC = ctypes.CDLL(None, use_errno=True) if sys.platform.startswith("linux") else None


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    spiceinit: str = ""
    env: tuple = ()
    needs: tuple = ()
    runs: int = 1          # transients of a batch deck, each with its own measures


@dataclass
class Result:
    name: str
    values: dict
    log: str
    cpu_seconds: float
    transients: int
    cached: bool


# Log lines that fail a run
PROBLEM = re.compile(
    "|".join(
        [
            r"\berror\b",
            r"\bfatal\b",
            r"simulation\(s\) aborted",
            r"simulation interrupted",
            r"no simulations run",
            r"timestep too small",
            r"no such command",
            r"too (?:few|many) parameters for subcircuit",
            r"undefined parameter",
            r"cannot compute substitute",
            r"expression err",
            r"could not find a valid modelname",
            r"can't find model",
            r"unknown (?:subckt|subcircuit|model|parameter)",
            r"device already exists",
            r"no such file or directory",
            r"\b(?:could not|couldn't|cannot|can't|unable to) (?:open|find|read|load|execute|parse)\b",
            r"redefinition of",
            r"overwriting",
            r"model issue",
            r"\bignored\b",
        ]
    ),
    re.I,
)

# Lines that close a failed measure, naming it
MEASURE_FAILED = [
    re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+).*\bfailed!\s*$", re.I),
    re.compile(r"^\s*(\S+)\s*=\s*failed\s*$", re.I),
]

# Lines ngspice prints just ahead of a failed measure
MEASURE_NOISE = re.compile(
    r"^(?:\s|Error: measure\b|Error: RHS |Warning from checkvalid|Netlist line no\.|Undefined parameter \[|Cannot compute substitute)"
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
VALUE = re.compile(rf"^\s*([A-Za-z_][^\s=]*)\s*=\s*({NUMBER})(?:\s*$|\s+\w+\s*=)", re.I)
TABLE_ROW = re.compile(rf"^\s*\S+\s+(?:{NUMBER})\s*$", re.I)
NOINIT = re.compile(r"(?im)^[ \t]*[^*\s].*\bnoinit\b")
VERSION_LINE = re.compile(r"ngspice-\d\S*(?:\s.*)?")


def run(decks, build, jobs=1, progress=print, scheduler=None, keep_going=False):
    """Results in deck order. A failed deck raises after all have finished, or with keep_going stands as its SpiceError."""
    decks = list(decks)
    build = Path(build).resolve()
    store = build / "cache" / "decks"

    # Check the simulator and the scheduler before any deck is served or run
    version = simulator_version()
    if scheduler is not None:
        _reach(scheduler)
    keys = [_key(deck, version) for deck in decks]
    results = [None] * len(decks)
    problems, spent = {}, {}
    done = 0

    # Serve what the cache holds
    waiting = {}
    for index, (deck, key) in enumerate(zip(decks, keys)):
        found = _load(store, key)
        if found is not None:
            _keep_deck(store, key, deck)
            results[index] = dataclasses.replace(found, name=deck.name, cached=True)
            done += 1
            progress(f"[{done}/{len(decks)}] {deck.name}  cached")
        else:
            waiting.setdefault(key, []).append(index)

    # Simulate each missing deck once
    if waiting:
        program = NGSPICE
        token = f"{os.getpid()}-{time.time_ns()}"
        stop = threading.Event()
        watch = threading.Thread(target=_watch, args=(build / "runs", token, progress, stop), daemon=True)
        watch.start()
        threads = set(threading.enumerate())
        tasks = (joblib.delayed(_simulate)(decks[indices[0]], key, build, program, version, token)
                 for key, indices in waiting.items())
        outputs = _pool(tasks, jobs, scheduler)
        try:
            for key, result, problem in outputs:
                indices = waiting[key]
                if problem is None:
                    _save(store, key, decks[indices[0]], result)
                else:
                    problem = _keep_failure(decks[indices[0]], result.log, problem, build)
                for index in indices:
                    done += 1
                    if problem is None:
                        results[index] = dataclasses.replace(result, name=decks[index].name)
                        progress(f"[{done}/{len(decks)}] {decks[index].name}  {_summary(result)}")
                    else:
                        problems[index] = problem
                        spent[index] = result.cpu_seconds, result.transients
                        progress(f"[{done}/{len(decks)}] {decks[index].name}  failed")

        # Kill the workers, and with them their ngspice runs, before an interrupt or error leaves. Joblib's
        # warning of cancelled decks is muted, and the pool's threads are awaited, because loky's resource
        # tracker warns of a leaked semaphore when this process exits while its queue thread still runs.
        except BaseException:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                outputs.close()
            _join(set(threading.enumerate()) - threads)
            raise
        finally:
            stop.set()
            watch.join()

    # Report the first failure in deck order
    if keep_going:
        for index, problem in problems.items():
            results[index] = SpiceError(f"{decks[index].name}: {problem}", *spent[index])
    elif problems:
        index = min(problems)
        raise SpiceError(f"{decks[index].name}: {problems[index]}")
    return results


def simulator_version(program=None):
    """The version line that `ngspice -v` prints (ngspice-45 : Circuit level simulation program), read once per process."""
    program = program or NGSPICE
    if program not in VERSIONS:
        VERSIONS[program] = _read_version(program)
    return VERSIONS[program]


def value(result, name):
    found = result.values.get(name.lower())
    if not found:
        raise SpiceError(f"{result.name}: ngspice printed no value for {name}")
    if not math.isfinite(found[-1]):
        raise SpiceError(f"{result.name}: {name} is {found[-1]}, so its measure failed")
    return found[-1]


def _join(threads, seconds=5.0):
    deadline = time.monotonic() + seconds
    for thread in threads:
        thread.join(max(0.0, deadline - time.monotonic()))


def _load(store, key):
    """The stored result of a deck, or None when its entry is missing, unreadable or holds anything else."""
    try:
        fields = json.loads((store / f"{key}.json").read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(fields, dict) or sorted(fields) != sorted(field.name for field in dataclasses.fields(Result)):
        return None
    if any(type(fields[field.name]) is not field.type for field in dataclasses.fields(Result)):
        return None
    if not all(type(found) is list and all(type(number) is float for number in found) for found in fields["values"].values()):
        return None
    return Result(**fields)


def _save(store, key, deck, result):
    _keep_deck(store, key, deck)
    write_file(store / f"{key}.json", json.dumps(dataclasses.asdict(result)))


def _keep_deck(store, key, deck):
    """Write the deck and its start-up file beside the entry of key, where either is missing or differs."""
    for path, text in ((store / f"{key}.sp", deck.text), (store / f"{key}.spiceinit", deck.spiceinit)):
        # Read without newline translation, so that only the exact text counts as kept
        try:
            with open(path, newline="") as file:
                if file.read() == text:
                    continue
        except (OSError, ValueError):
            pass
        write_file(path, text)


def _key(deck, version):
    environment = [[str(name), str(setting)] for name, setting in deck.env]
    content = json.dumps([deck.text, deck.spiceinit, environment, [str(name) for name in deck.needs], version])
    return hashlib.sha256(content.encode()).hexdigest()


def _read_version(program):
    """The first version line of `program -v`. Raises SpiceError when the program is missing, fails or prints none."""
    try:
        done = subprocess.run([program, "-v"], stdin=subprocess.DEVNULL, capture_output=True)
    except OSError as error:
        raise SpiceError(f"cannot read the simulator version: {program} -v: {error.strerror}") from None
    problem = _exit_problem(done.returncode, f"{program} -v")
    if problem:
        raise SpiceError(f"cannot read the simulator version: {problem}")
    for line in done.stdout.decode(errors="replace").splitlines():
        match = VERSION_LINE.fullmatch(line.strip(" \t*"))
        if match:
            return match[0]
    raise SpiceError(f"cannot read the simulator version: {program} -v printed no version line (ngspice-N)")


def _pool(tasks, jobs, scheduler):
    # Start the workers with SIGINT ignored, so that Ctrl-C reaches this process alone and it kills them.
    # A worker that took the signal would print a traceback, and their ngspice runs inherit the setting.
    if scheduler is None:
        with _interrupts_ignored(), joblib.parallel_config(backend="loky", initializer=_ignore_interrupts):
            return joblib.Parallel(n_jobs=jobs, return_as="generator_unordered")(tasks)
    import dask.distributed

    # Let the cluster set the width, because n_jobs=1 would run every deck here.
    def spread():
        try:
            client = dask.distributed.Client(scheduler)
        except (OSError, ValueError) as error:
            raise SpiceError(f"scheduler {scheduler}: {_first_line(error)}") from None
        try:
            with joblib.parallel_config(backend="dask"):
                yield from joblib.Parallel(n_jobs=-1, return_as="generator_unordered")(tasks)
        finally:
            client.close()

    return spread()


def address(scheduler):
    """(host, port) of a scheduler address of the form tcp://HOST:PORT or tls://HOST:PORT, else a one-line refusal."""
    try:
        from distributed.comm import parse_address
        from distributed.comm.addressing import parse_host_port
    except ImportError:
        raise ConfigError(f"scheduler {scheduler} needs dask.distributed, which is not installed; install the "
                          "project with its dask extra (pip install -e '.[dask]')") from None
    try:
        scheme, location = parse_address(scheduler)
        if scheme not in ("tcp", "tls"):
            raise ConfigError(f"scheduler {scheduler}: the scheme must be tcp or tls, not {scheme}")
        return parse_host_port(location)
    except (TypeError, ValueError) as error:
        raise ConfigError(f"scheduler {scheduler}: not an address of the form tcp://HOST:PORT ({error})") from None


def _reach(scheduler):
    """Fail at once, with one line, when nothing listens at a scheduler address."""
    host, port = address(scheduler)

    # Open one plain TCP connection first, so that a refused port fails at once. The dask Client would retry
    # for distributed.comm.timeouts.connect seconds, and a limit in seconds must not decide whether a run fails.
    try:
        with socket.create_connection((host, port)):
            pass
    except OSError as error:
        raise SpiceError(f"scheduler {scheduler}: cannot connect ({error.strerror or error})") from None


@contextlib.contextmanager
def hold(build, command, progress=print):
    """Hold build/.lock while a run or a benchmark works on the project, so that a second one waits for it rather
    than simulating every missing deck a second time."""
    path = Path(build) / ".lock"
    try:
        descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    except OSError as error:
        raise WriteError(f"cannot write {path}: {reason(error)}") from None
    with os.fdopen(descriptor, "r+") as file:
        try:
            fcntl.flock(file, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = file.read().strip() or "another overt command"
            progress(f"overt: waiting for {holder}, which holds {path}")
            fcntl.flock(file, fcntl.LOCK_EX)
        file.seek(0)
        file.truncate()
        file.write(f"overt {command} of process {os.getpid()}\n")
        file.flush()
        try:
            yield
        finally:
            file.seek(0)
            file.truncate()
            fcntl.flock(file, fcntl.LOCK_UN)


def _first_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


@contextlib.contextmanager
def _interrupts_ignored():
    """Ignore SIGINT here while the workers start, so that they inherit it. A Ctrl-C in those milliseconds is lost."""
    previous = signal.getsignal(signal.SIGINT)
    if threading.current_thread() is not threading.main_thread() or previous is None:
        yield
        return
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


def _ignore_interrupts():
    """Worker initializer, for a worker that loky starts again later."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def _summary(result):
    plural = "" if result.transients == 1 else "s"
    return f"ran {result.cpu_seconds:.1f} s CPU, {result.transients} transient{plural}"


def _keep_failure(deck, log, problem, build):
    folder = build / "runs" / "failed"
    stem = deck.name.replace("/", "__")
    write_file(folder / f"{stem}.sp", deck.text)
    log_path = write_file(folder / f"{stem}.log", log)
    return f"{problem} (log {log_path})"


def _watch(runs, token, progress, stop):
    """Report each deck of this run that has gone on longer than PROGRESS_SECONDS, once every PROGRESS_SECONDS."""
    while not stop.wait(PROGRESS_SECONDS):
        for marker in sorted(runs.glob(f"*/{MARKER}")):
            try:
                note = json.loads(marker.read_text())
                name, seconds = note["name"], time.time() - note["started"]
                if note["token"] != token or seconds < PROGRESS_SECONDS:
                    continue
                log = (marker.parent / "deck.log").read_bytes().decode(errors="replace")
            except (OSError, ValueError, KeyError, TypeError):
                continue
            count = _transients(log.splitlines())
            plural = "" if count == 1 else "s"
            progress(f"{name}  running {seconds:.0f} s, {count} transient{plural} finished")


def _simulate(deck, key, build, program, version, token):
    """Run one deck in this worker's own folder; a worker keeps nothing between decks."""

    # Refuse a worker whose simulator is not the one of the cache key, as on another machine of a cluster
    try:
        found = simulator_version(program)
    except SpiceError as error:
        return key, Result(deck.name, {}, f"{error}\n", 0.0, 0, False), str(error)
    if found != version:
        problem = f"{program} of this worker is {found}, not {version} of the cache key"
        return key, Result(deck.name, {}, f"{problem}\n", 0.0, 0, False), problem

    folder = _run_folder(build)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    (folder / ".spiceinit").write_text(deck.spiceinit)
    log_path = folder / "deck.log"
    marker = folder / MARKER

    # Line-buffer stdout, because stderr lines would otherwise land inside printed numbers.
    command = [program, "-b", "deck.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    environment = dict(os.environ)
    environment.update((str(name), str(setting)) for name, setting in deck.env)

    # Mark the deck as running
    temporary = folder / f".{MARKER}"
    temporary.write_text(json.dumps({"token": token, "name": deck.name, "started": time.time()}))
    os.replace(temporary, marker)

    # Reap the child with os.wait4 to get its own CPU time. Kill it on any exception, since it would outlive the run.
    try:
        with open(log_path, "wb") as log:
            try:
                child = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=log,
                                         stderr=subprocess.STDOUT, preexec_fn=_end_with_parent(os.getpid()))
            except OSError as error:
                return key, Result(deck.name, {}, f"{error}\n", 0.0, 0, False), f"cannot start {program}: {error.strerror}"
            try:
                _, status, usage = os.wait4(child.pid, 0)
            except BaseException:
                child.kill()
                child.wait()
                raise
            child.returncode = os.waitstatus_to_exitcode(status)
    finally:
        marker.unlink(missing_ok=True)
    text = log_path.read_bytes().decode(errors="replace")

    values, transients, problem = _read_log(text, deck)
    result = Result(deck.name, values, text, usage.ru_utime + usage.ru_stime, transients, False)
    problem = problem or _exit_problem(child.returncode, program) or _deck_problem(deck) or _missing(values, deck.needs)
    return key, result, problem


def _run_folder(build):
    """This worker's run folder, named by its process id."""
    name = str(os.getpid())

    # Give each thread of a dask worker a folder of its own, because a worker of several threads runs several decks
    # at once, and decks that shared a folder would read each other's deck and log
    if threading.current_thread() is not threading.main_thread():
        name += f"-{threading.get_native_id()}"
    return Path(build) / "runs" / name


def _end_with_parent(parent):
    """A preexec_fn that has the kernel kill ngspice once the worker that started it ends, however it ends (Linux only)."""
    if LIBC is None:
        return None

    # Check the parent after the request, because a worker killed during the fork is no longer there to signal it
    number = ctypes.c_ulong(signal.SIGKILL)

    def arrange():
        LIBC.prctl(PR_SET_PDEATHSIG, number)
        if os.getppid() != parent:
            os._exit(1)

    return arrange


def _transients(lines):
    """Transients finished so far in a log, whole or still growing."""
    count, started = 0, False
    for line in lines:
        if "Initial Transient Solution" in line or "transient initial conditions" in line:
            started = True
        elif line.startswith("No. of Data Rows"):
            count += started
            started = False
    return count


def _read_log(text, deck):
    """Values, finished transients and the first failing line of one ngspice log."""
    lines = text.splitlines()
    title = deck.text.lstrip("\n").split("\n", 1)[0].strip().lower()

    # Excuse the lines of a failed measure, which only gives nan
    excused = set()
    failed = {}
    for index, line in enumerate(lines):
        for pattern in MEASURE_FAILED:
            match = pattern.match(line)
            if match:
                failed[index] = match[1].lower()
                excused.add(index)
                back = index - 1
                while back >= 0 and back not in failed and (not lines[back].strip() or MEASURE_NOISE.match(lines[back])):
                    excused.add(back)
                    back -= 1
                break

    values, problem = {}, None
    for index, line in enumerate(lines):
        match = VALUE.match(line)
        if index in failed:
            values.setdefault(failed[index], []).append(math.nan)
        elif match:
            values.setdefault(match[1].lower(), []).append(float(match[2]))

        # Find the first failing line, passing over titles, node tables and values
        if problem or index in excused or match or TABLE_ROW.match(line):
            continue
        stripped = line.strip()
        if stripped.lower() == title or stripped.startswith("Circuit:"):
            continue
        if PROBLEM.search(line):
            problem = _quote(lines, index)
    return values, _transients(lines), problem


def _quote(lines, index):
    """The failing line, with the two lines after it when it only introduces them."""
    quoted = [lines[index]]
    if lines[index].rstrip().endswith(":"):
        quoted += [line for line in lines[index + 1 :] if line.strip()][:2]
    words = " ".join(" ".join(quoted).split())
    return f'ngspice printed "{words[:200]}"'


def _exit_problem(code, program):
    if code < 0:
        return f"{program} was killed by signal {-code}"
    if code > 0:
        return f"{program} exited with status {code}"
    return None


def _deck_problem(deck):
    """Deck faults that ngspice 45 lets pass without a word."""
    if NOINIT.search(deck.text) or NOINIT.search(deck.spiceinit):
        return "option noinit hides the transient count from the log"
    scope, seen = [], set()
    for line in deck.text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            scope.append(words[1])
        elif words[0] == ".ends" and scope:
            scope.pop()
        elif words[0] == ".model" and len(words) > 1:
            model = (tuple(scope), words[1])
            if model in seen:
                return f".model {words[1]} is defined twice, and ngspice keeps the first without a warning"
            seen.add(model)
    return None


def _missing(values, needs):
    for name in needs:
        found = values.get(name.lower())
        if not found:
            return f"ngspice printed no value for {name}"
        if not math.isfinite(found[-1]):
            return f"measure {name} failed"
    return None
