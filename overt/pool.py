# Job pool and cache

import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import joblib

from .errors import SpiceError

NGSPICE = "ngspice"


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


def run(decks, build, jobs=1, progress=print, scheduler=None, keep_going=False):
    """Results in deck order. A failed deck raises after all have finished, or with keep_going stands as its SpiceError."""
    decks = list(decks)
    build = Path(build).resolve()
    stored = joblib.Memory(build / "cache", verbose=0).cache(_stored, ignore=["result"])
    keys = [_key(deck) for deck in decks]
    results = [None] * len(decks)
    problems = {}
    done = 0

    # Serve what the cache holds
    waiting = {}
    for index, (deck, key) in enumerate(zip(decks, keys)):
        if stored.check_call_in_cache(key):
            results[index] = dataclasses.replace(stored(key), name=deck.name, cached=True)
            done += 1
            progress(f"[{done}/{len(decks)}] {deck.name}  cached")
        else:
            waiting.setdefault(key, []).append(index)

    # Simulate each missing deck once
    if waiting:
        program = NGSPICE
        tasks = (joblib.delayed(_simulate)(decks[indices[0]], key, build, program) for key, indices in waiting.items())
        for key, result, problem in _pool(tasks, jobs, scheduler):
            indices = waiting[key]
            if problem is None:
                stored(key, result)
            else:
                problem = _keep_failure(decks[indices[0]], result.log, problem, build)
            for index in indices:
                done += 1
                if problem is None:
                    results[index] = dataclasses.replace(result, name=decks[index].name)
                    progress(f"[{done}/{len(decks)}] {decks[index].name}  {_summary(result)}")
                else:
                    problems[index] = problem
                    progress(f"[{done}/{len(decks)}] {decks[index].name}  failed")

    # Report the first failure in deck order
    if keep_going:
        for index, problem in problems.items():
            results[index] = SpiceError(f"{decks[index].name}: {problem}")
    elif problems:
        index = min(problems)
        raise SpiceError(f"{decks[index].name}: {problems[index]}")
    return results


def value(result, name):
    found = result.values.get(name.lower())
    if not found:
        raise SpiceError(f"{result.name}: ngspice printed no value for {name}")
    if not math.isfinite(found[-1]):
        raise SpiceError(f"{result.name}: {name} is {found[-1]}, so its measure failed")
    return found[-1]


def _stored(key, result=None):
    return result


def _key(deck):
    environment = [[str(name), str(setting)] for name, setting in deck.env]
    content = json.dumps([deck.text, deck.spiceinit, environment, [str(name) for name in deck.needs]])
    return hashlib.sha256(content.encode()).hexdigest()


def _pool(tasks, jobs, scheduler):
    if scheduler is None:
        return joblib.Parallel(n_jobs=jobs, return_as="generator_unordered")(tasks)
    try:
        import dask.distributed
    except ImportError:
        raise SpiceError(f"scheduler {scheduler} needs dask.distributed, which is not installed") from None

    # Let the cluster set the width, because n_jobs=1 would run every deck here.
    def spread():
        client = dask.distributed.Client(scheduler)
        try:
            with joblib.parallel_config(backend="dask"):
                yield from joblib.Parallel(n_jobs=-1, return_as="generator_unordered")(tasks)
        finally:
            client.close()

    return spread()


def _summary(result):
    plural = "" if result.transients == 1 else "s"
    return f"ran {result.cpu_seconds:.1f} s CPU, {result.transients} transient{plural}"


def _keep_failure(deck, log, problem, build):
    folder = build / "runs" / "failed"
    folder.mkdir(parents=True, exist_ok=True)
    stem = deck.name.replace("/", "__")
    (folder / f"{stem}.sp").write_text(deck.text)
    log_path = folder / f"{stem}.log"
    log_path.write_text(log)
    return f"{problem} (log {log_path})"


def _simulate(deck, key, build, program):
    """Run one deck in this worker's own folder; a worker keeps nothing between decks."""
    folder = Path(build) / "runs" / str(os.getpid())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    (folder / ".spiceinit").write_text(deck.spiceinit)
    log_path = folder / "deck.log"

    # Line-buffer stdout, because stderr lines would otherwise land inside printed numbers.
    command = [program, "-b", "deck.sp"]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    environment = dict(os.environ)
    environment.update((str(name), str(setting)) for name, setting in deck.env)

    # Reap the child with os.wait4 to get its own CPU time
    with open(log_path, "wb") as log:
        try:
            child = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            return key, Result(deck.name, {}, f"{error}\n", 0.0, 0, False), f"cannot start {program}: {error.strerror}"
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_bytes().decode(errors="replace")

    values, transients, problem = _read_log(text, deck)
    result = Result(deck.name, values, text, usage.ru_utime + usage.ru_stime, transients, False)
    problem = problem or _exit_problem(child.returncode, program) or _deck_problem(deck) or _missing(values, deck.needs)
    return key, result, problem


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

    values, transients, started, problem = {}, 0, False, None
    for index, line in enumerate(lines):
        match = VALUE.match(line)
        if index in failed:
            values.setdefault(failed[index], []).append(math.nan)
        elif match:
            values.setdefault(match[1].lower(), []).append(float(match[2]))

        # Count each transient as it finishes
        if "Initial Transient Solution" in line or "transient initial conditions" in line:
            started = True
        elif line.startswith("No. of Data Rows"):
            transients += started
            started = False

        # Find the first failing line, passing over titles, node tables and values
        if problem or index in excused or match or TABLE_ROW.match(line):
            continue
        stripped = line.strip()
        if stripped.lower() == title or stripped.startswith("Circuit:"):
            continue
        if PROBLEM.search(line):
            problem = _quote(lines, index)
    return values, transients, problem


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
