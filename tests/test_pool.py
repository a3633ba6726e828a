# Job pool and cache tests

import dataclasses
import errno
import json
import math
import os
import pickle
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

import overt.characterise
import overt.errors
from overt import pool
from overt.cli import main
from overt.errors import SpiceError, WriteError

CASES = Path(__file__).parent / "cases/pool"
CONFIG = Path(__file__).parent / "cases/config"
COMMAND = ["run", "--corners", str(CONFIG / "corners_ihp.toml"), "--cells", str(CONFIG / "cells_ihp.toml"), "--jobs", "1"]


@pytest.fixture(autouse=True)
def simulator(monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setattr(pool, "NGSPICE", "ngspice")


def deck(stem, **options):
    return pool.Deck(f"pool/{stem}", (CASES / f"{stem}.sp").read_text(), **options)


def step_deck(**options):
    return deck("rc_step", spiceinit="set overt_supply = 1.8\n", env=(("OVERT_CORNER_VALUE", "7"),), **options)


def run(decks, build, **options):
    """Run decks and return the results with the progress lines printed."""
    lines = []
    results = pool.run(decks, build, progress=lines.append, **options)
    for line in lines:
        print(line)
    return results, lines


def refused(decks, build, name, text, **options):
    """Run decks that must fail, and check the one-line message and its log copy."""
    lines = []
    with pytest.raises(SpiceError) as caught:
        pool.run(decks, build, progress=lines.append, **options)
    message = str(caught.value)
    print(message)
    assert "\n" not in message
    assert message.startswith(f"{name}: "), message
    assert text in message, message
    log = Path(re.search(r"\(log (\S+)\)$", message)[1])
    assert log.is_file(), message
    assert log.name == name.replace("/", "__") + ".log"
    assert log.with_suffix(".sp").read_text() == [one for one in decks if one.name == name][0].text
    return log, lines


# Good deck and the cache

def test_good_deck_gives_values_and_transients(tmp_path):
    (result,), lines = run([step_deck()], tmp_path)
    assert not result.cached
    assert result.transients == 2
    assert result.cpu_seconds > 0
    assert result.values["tcq"] == [pytest.approx(6.93109e-10, abs=0.01e-12)]
    assert result.values["ratio"] == [1.5e-3]
    assert result.values["plain"] == [2.5]
    assert pool.value(result, "TCQ") == result.values["tcq"][0]
    assert re.fullmatch(r"\[1/1\] pool/rc_step  ran \d+\.\d s CPU, 2 transients", lines[0])


def test_deck_runs_in_the_worker_folder(tmp_path):
    run([step_deck()], tmp_path)
    folder = tmp_path / "runs" / str(os.getpid())
    assert (folder / "deck.sp").read_text() == step_deck().text
    assert (folder / ".spiceinit").read_text() == step_deck().spiceinit


def test_spiceinit_and_environment_reach_ngspice(tmp_path):
    (result,), _ = run([step_deck()], tmp_path)
    assert result.values["supply"] == [1.8]
    assert result.values["corner"] == [7.0]


def test_second_run_is_served_from_the_cache(tmp_path, monkeypatch):
    (first,), _ = run([step_deck()], tmp_path)

    # Point at a stub of the same version that fails every deck, so that any simulation would fail
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "exit_3.sh"))
    (second,), lines = run([step_deck()], tmp_path)
    assert second.cached
    assert lines == ["[1/1] pool/rc_step  cached"]
    assert repr(second.values) == repr(first.values)
    assert (second.cpu_seconds, second.transients, second.log) == (first.cpu_seconds, first.transients, first.log)


def counted_deck(count):
    """The step deck run through the counting stub, which notes each simulation in count."""
    return pool.Deck("pool/rc_step", (CASES / "rc_step.sp").read_text(), spiceinit="set overt_supply = 1.8\n",
                     env=(("OVERT_CORNER_VALUE", "7"), ("OVERT_RUN_COUNT", str(count))))


# Files of an entry, in the order they are written
KEPT = [".sp", ".spiceinit", ".json"]


def entry(build, one, suffix=".json"):
    return build / "cache" / "decks" / f"{pool._key(one, pool.simulator_version())}{suffix}"


def kept_names(key):
    return sorted(f"{key}{suffix}" for suffix in KEPT)


def kept_text(one, name):
    """The text that the kept deck file name must hold."""
    return {".sp": one.text, ".spiceinit": one.spiceinit}[Path(name).suffix]


def dropped(fields, name):
    del fields[name]
    return fields


def changed(fields, name, setting):
    fields[name] = setting
    return fields


# Each damage takes the text of a good entry and the result it holds
DAMAGES = [
    ("truncated", lambda text, result: text[: len(text) // 2]),
    ("empty", lambda text, result: ""),
    ("null", lambda text, result: "null"),
    ("list", lambda text, result: json.dumps([result.name, result.values])),
    ("field_missing", lambda text, result: json.dumps(dropped(json.loads(text), "log"))),
    ("field_extra", lambda text, result: json.dumps(changed(json.loads(text), "deck", "pool/rc_step"))),
    ("transients_text", lambda text, result: json.dumps(changed(json.loads(text), "transients", "2"))),
    ("transients_float", lambda text, result: json.dumps(changed(json.loads(text), "transients", 2.0))),
    ("cpu_seconds_null", lambda text, result: json.dumps(changed(json.loads(text), "cpu_seconds", None))),
    ("values_list", lambda text, result: json.dumps(changed(json.loads(text), "values", [["tcq", 6.9e-10]]))),
    ("value_text", lambda text, result: json.dumps(changed(json.loads(text), "values", {"tcq": ["6.9e-10"]}))),
    ("value_bare", lambda text, result: json.dumps(changed(json.loads(text), "values", {"tcq": 6.9e-10}))),
    ("pickled_result", lambda text, result: pickle.dumps(result)),
    ("pickled_none", lambda text, result: pickle.dumps(None)),
]


@pytest.mark.parametrize("damage", [damage for _, damage in DAMAGES], ids=[name for name, _ in DAMAGES])
def test_broken_entry_is_a_miss_and_is_replaced(tmp_path, monkeypatch, damage):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    count = tmp_path / "count.txt"
    (first,), _ = run([counted_deck(count)], tmp_path)
    stored = entry(tmp_path, counted_deck(count))
    good = stored.read_text()

    # Damage the entry, which must be simulated again and stored afresh
    broken = damage(good, first)
    if isinstance(broken, bytes):
        stored.write_bytes(broken)
    else:
        stored.write_text(broken)
    print(f"entry of {len(good)} characters replaced by {len(broken)}")
    (again,), lines = run([counted_deck(count)], tmp_path)
    print(f"runs counted: {count.read_text().count('run')}")
    assert count.read_text() == "run\nrun\n"
    assert not again.cached
    assert re.fullmatch(r"\[1/1\] pool/rc_step  ran \d+\.\d s CPU, 2 transients", lines[0])
    assert repr(again.values) == repr(first.values)
    assert repr(json.loads(stored.read_text())) == repr(dataclasses.asdict(again))
    assert sorted(path.name for path in stored.parent.iterdir()) == kept_names(stored.stem)

    # Serve the next run from the new entry
    (third,), lines = run([counted_deck(count)], tmp_path)
    assert lines == ["[1/1] pool/rc_step  cached"]
    assert third.cached and repr(third.values) == repr(first.values)
    assert count.read_text() == "run\nrun\n"


@pytest.mark.parametrize("suffix", KEPT)
def test_interrupted_write_leaves_no_entry(tmp_path, monkeypatch, suffix):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    count = tmp_path / "count.txt"
    replace = os.replace

    # Interrupt the move of one file of the finished entry into place
    def interrupted(source, target):
        if Path(target).parent.name == "decks" and Path(target).suffix == suffix:
            raise KeyboardInterrupt
        replace(source, target)

    monkeypatch.setattr(pool.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        run([counted_deck(count)], tmp_path)
    monkeypatch.setattr(pool.os, "replace", replace)
    stored = entry(tmp_path, counted_deck(count))
    left = sorted(path.name for path in stored.parent.iterdir())
    print(f"cache folder after the interrupt: {left}")
    assert left == sorted(f"{stored.stem}{before}" for before in KEPT[: KEPT.index(suffix)])
    assert all((stored.parent / name).read_text() == kept_text(counted_deck(count), name) for name in left)

    # Simulate the deck again and keep it
    (result,), lines = run([counted_deck(count)], tmp_path)
    assert not result.cached and count.read_text() == "run\nrun\n"
    (result,), lines = run([counted_deck(count)], tmp_path)
    assert lines == ["[1/1] pool/rc_step  cached"]


def test_cache_key_covers_the_spiceinit(tmp_path, monkeypatch):
    run([step_deck()], tmp_path)
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "exit_3.sh"))
    changed = pool.Deck("pool/rc_step", (CASES / "rc_step.sp").read_text(), spiceinit="set overt_supply = 3.3\n")
    refused([changed], tmp_path, "pool/rc_step", "exited with status 3")


def test_simulator_that_vanished_after_its_version_was_read_fails(tmp_path, monkeypatch):
    missing = str(tmp_path / "missing-ngspice")
    monkeypatch.setitem(pool.VERSIONS, missing, pool.simulator_version("ngspice"))
    monkeypatch.setattr(pool, "NGSPICE", missing)
    refused([deck("rc_slow")], tmp_path, "pool/rc_slow", "missing-ngspice")


# Decks kept beside the cache

def listing(build):
    folder = build / "cache" / "decks"
    return sorted(path.name for path in folder.iterdir()) if folder.exists() else []


def exact(path):
    with open(path, newline="") as file:
        return file.read()


def test_finished_deck_is_kept_beside_its_entry(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    count = tmp_path / "count.txt"
    stepped, plain = counted_deck(count), deck("rc_slow")
    run([stepped, plain], tmp_path)
    print(f"cache folder: {listing(tmp_path)}")
    assert listing(tmp_path) == sorted(kept_names(entry(tmp_path, stepped).stem) + kept_names(entry(tmp_path, plain).stem))

    # Keep the exact deck and start-up text, an empty start-up file included
    for one in (stepped, plain):
        assert exact(entry(tmp_path, one, ".sp")) == one.text
        assert exact(entry(tmp_path, one, ".spiceinit")) == one.spiceinit
    assert exact(entry(tmp_path, plain, ".spiceinit")) == ""
    assert exact(entry(tmp_path, stepped, ".sp")).splitlines()[0] == "RC step response"


def gone(path):
    path.unlink()


def replaced(path):
    path.write_text("* another deck\n.end\n")


# Changes to the kept files of a good entry: files missing, as in a cache written before decks were kept, and hand edits
CHANGES = [
    ("deck_missing", {".sp": gone}),
    ("spiceinit_missing", {".spiceinit": gone}),
    ("both_missing", {".sp": gone, ".spiceinit": gone}),
    ("deck_edited", {".sp": replaced}),
    ("spiceinit_edited", {".spiceinit": replaced}),
    ("deck_crlf", {".sp": lambda path: path.write_bytes(path.read_bytes().replace(b"\n", b"\r\n"))}),
    ("deck_cut", {".sp": lambda path: path.write_bytes(path.read_bytes()[:-1])}),
]


@pytest.mark.parametrize("change", [change for _, change in CHANGES], ids=[name for name, _ in CHANGES])
def test_served_entry_gets_its_deck_written_back(tmp_path, monkeypatch, change):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    count = tmp_path / "count.txt"
    one = counted_deck(count)
    run([one], tmp_path)
    stored = entry(tmp_path, one).read_bytes()
    for suffix, damage in change.items():
        damage(entry(tmp_path, one, suffix))

    # Serve the entry, which must write the deck files back without simulating
    (again,), lines = run([one], tmp_path)
    assert again.cached and lines == ["[1/1] pool/rc_step  cached"]
    assert count.read_text() == "run\n"
    assert exact(entry(tmp_path, one, ".sp")) == one.text
    assert exact(entry(tmp_path, one, ".spiceinit")) == one.spiceinit
    assert entry(tmp_path, one).read_bytes() == stored
    assert listing(tmp_path) == kept_names(entry(tmp_path, one).stem)


def test_whole_kept_deck_is_not_written_again(tmp_path, monkeypatch):
    run([step_deck()], tmp_path)

    # Serve from a cache that takes no write, as a read-only one would
    written = []
    monkeypatch.setattr(pool, "write_file", lambda path, text: written.append(path))
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "exit_3.sh"))
    (result,), lines = run([step_deck()], tmp_path)
    assert result.cached and written == []


FAILED = [
    ("ngspice_error", deck("unknown_command")),
    ("need_missing", step_deck(needs=("absent",))),
]


@pytest.mark.parametrize("failing", [failing for _, failing in FAILED], ids=[name for name, _ in FAILED])
def test_failed_deck_is_kept_only_under_failed(tmp_path, failing):
    good = deck("rc_slow")
    results, _ = run([failing, good], tmp_path, keep_going=True)
    assert isinstance(results[0], SpiceError) and not isinstance(results[1], SpiceError)
    print(f"cache folder: {listing(tmp_path)}")
    assert listing(tmp_path) == kept_names(entry(tmp_path, good).stem)
    stem = failing.name.replace("/", "__")
    assert (tmp_path / "runs" / "failed" / f"{stem}.sp").read_text() == failing.text


FULL = os.strerror(errno.ENOSPC)
DENIED = os.strerror(errno.EACCES)


def faulty_writes(monkeypatch, named, fault):
    """Fail every guarded write to a file whose name holds named, by a full disk or a read-only folder."""
    real = open

    def guarded(path, mode="r", *arguments, **options):
        if "w" not in mode or named not in Path(path).name:
            return real(path, mode, *arguments, **options)
        if fault == "read_only":
            raise PermissionError(errno.EACCES, DENIED, str(path))

        # Leave a cut temporary file behind, as a write stopped by a full disk does
        with real(path, mode, *arguments, **options) as file:
            file.write("* cut")
        raise OSError(errno.ENOSPC, FULL)

    monkeypatch.setattr(overt.errors, "open", guarded, raising=False)


def temporaries(build):
    return sorted(str(path) for path in build.rglob("*.tmp"))


@pytest.mark.parametrize("fault, reason", [("full", FULL), ("read_only", DENIED)])
@pytest.mark.parametrize("suffix", KEPT)
def test_failed_write_of_a_new_entry_is_one_line(tmp_path, monkeypatch, suffix, fault, reason):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    count = tmp_path / "count.txt"
    one = counted_deck(count)
    target = entry(tmp_path, one, suffix)
    faulty_writes(monkeypatch, target.name, fault)
    with pytest.raises(WriteError) as caught:
        run([one], tmp_path)
    message = str(caught.value)
    print(message)
    assert message == f"cannot write {target}: {reason}"

    # Leave no entry and no temporary file, only the deck files written before the fault
    assert listing(tmp_path) == sorted(f"{target.stem}{before}" for before in KEPT[: KEPT.index(suffix)])
    assert temporaries(tmp_path) == []

    # Simulate again once the disk takes writes
    monkeypatch.undo()
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    (result,), _ = run([one], tmp_path)
    assert not result.cached and count.read_text() == "run\nrun\n"
    assert listing(tmp_path) == kept_names(target.stem)


@pytest.mark.parametrize("fault, reason", [("full", FULL), ("read_only", DENIED)])
@pytest.mark.parametrize("suffix", [".sp", ".spiceinit"])
def test_failed_write_of_a_served_deck_is_one_line(tmp_path, monkeypatch, suffix, fault, reason):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    count = tmp_path / "count.txt"
    one = counted_deck(count)
    run([one], tmp_path)
    stored = entry(tmp_path, one).read_bytes()
    target = entry(tmp_path, one, suffix)
    target.unlink()

    # Stop before any deck is simulated, and keep the entry
    faulty_writes(monkeypatch, target.name, fault)
    lines = []
    with pytest.raises(WriteError) as caught:
        pool.run([one], tmp_path, progress=lines.append)
    message = str(caught.value)
    print(message)
    assert message == f"cannot write {target}: {reason}"
    assert lines == [] and count.read_text() == "run\n"
    assert entry(tmp_path, one).read_bytes() == stored
    assert not target.exists() and temporaries(tmp_path) == []


def test_full_disk_at_a_kept_deck_ends_the_command_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    one = counted_deck(tmp_path / "count.txt")
    target = entry(tmp_path / "build", one, ".sp")

    # Give the command the one deck in place of the settling run, which comes first
    monkeypatch.setattr(overt.characterise, "context_of", lambda *arguments: SimpleNamespace(label="ihp"))
    monkeypatch.setattr(overt.characterise.settle, "deck", lambda context: one)
    faulty_writes(monkeypatch, target.name, "full")
    assert main(["--root", str(tmp_path), *COMMAND]) == 1
    error = capsys.readouterr().err.strip()
    print(error)
    assert error == f"overt: cannot write {target}: {FULL}"
    assert temporaries(tmp_path) == []


def test_kept_deck_reruns_by_hand(tmp_path):
    one = step_deck()
    (result,), _ = run([one], tmp_path)

    # Copy the kept files into an empty folder, and run ngspice there with the deck's environment
    folder = tmp_path / "by_hand"
    folder.mkdir()
    shutil.copy(entry(tmp_path, one, ".sp"), folder / "deck.sp")
    shutil.copy(entry(tmp_path, one, ".spiceinit"), folder / ".spiceinit")
    environment = dict(os.environ, **dict(one.env))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stderr

    # Require the measure of the pool run, and the supply that only the start-up file sets
    found = re.search(r"(?m)^\s*tcq\s*=\s*(\S+)", done.stdout)
    assert found, "ngspice printed no tcq"
    print(f"tcq by hand {float(found[1]) * 1e12:.4f} ps, by the pool {result.values['tcq'][0] * 1e12:.4f} ps")
    assert float(found[1]) == pytest.approx(result.values["tcq"][0], abs=0.01e-12)
    assert re.search(r"(?m)^supply = 1\.8\s*$", done.stdout)


# Simulator version in the cache key

NGSPICE_45 = "ngspice-45 : Circuit level simulation program"
NGSPICE_46 = "ngspice-46 : Circuit level simulation program"


def versioned(monkeypatch, text, status=0):
    """Point at the version stub, answering -v with text and status, as a new process would read it."""
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "version.sh"))
    monkeypatch.setattr(pool, "VERSIONS", {})
    monkeypatch.setenv("OVERT_VERSION_TEXT", text)
    monkeypatch.setenv("OVERT_VERSION_STATUS", str(status))


def test_simulator_version_is_the_banner_line_of_ngspice():
    line = pool.simulator_version("ngspice")
    print(f"ngspice -v: {line}")
    assert re.fullmatch(r"ngspice-\d+\S* : .+", line)


def test_same_deck_under_two_versions_has_two_keys(monkeypatch):
    keys = []
    for line in (NGSPICE_45, NGSPICE_46):
        monkeypatch.setattr(pool, "VERSIONS", {})
        monkeypatch.setattr(pool, "_read_version", lambda program, line=line: line)
        keys.append(pool._key(step_deck(), pool.simulator_version()))
    print(f"keys {keys}")
    assert keys[0] != keys[1]
    assert pool._key(step_deck(), NGSPICE_45) == keys[0]


def test_entry_of_one_version_is_not_served_under_another(tmp_path, monkeypatch):
    count = tmp_path / "count.txt"

    # Simulate under one version, then serve the same version from the cache
    versioned(monkeypatch, f"******\n** {NGSPICE_45}\n** Compiled with KLU Direct Linear Solver\n******\n")
    (first,), _ = run([counted_deck(count)], tmp_path)
    (again,), _ = run([counted_deck(count)], tmp_path)
    assert not first.cached and again.cached and count.read_text() == "run\n"

    # Simulate afresh under the next version, and keep both entries
    versioned(monkeypatch, f"** {NGSPICE_46}\n")
    (other,), lines = run([counted_deck(count)], tmp_path)
    print(lines)
    assert not other.cached and count.read_text() == "run\nrun\n"
    assert repr(other.values) == repr(first.values)
    stored = sorted(path.name for path in (tmp_path / "cache/decks").iterdir())
    assert stored == sorted(kept_names(pool._key(counted_deck(count), NGSPICE_45)) + kept_names(pool._key(counted_deck(count), NGSPICE_46)))

    # Serve the first version from its own entry
    versioned(monkeypatch, f"** {NGSPICE_45}\n")
    (back,), lines = run([counted_deck(count)], tmp_path)
    assert back.cached and lines == ["[1/1] pool/rc_step  cached"] and count.read_text() == "run\nrun\n"


UNREADABLE = [
    ("exit_status", f"** {NGSPICE_45}\n", 1, "version.sh -v exited with status 1"),
    ("no_version_line", "** Circuit level simulation program\n", 0, "printed no version line"),
    ("no_version_number", "** ngspice- : Circuit level simulation program\n", 0, "printed no version line"),
    ("empty", "", 0, "printed no version line"),
]


@pytest.mark.parametrize("text, status, problem", [case[1:] for case in UNREADABLE], ids=[case[0] for case in UNREADABLE])
def test_unreadable_version_fails_before_any_deck(tmp_path, monkeypatch, text, status, problem):
    count = tmp_path / "count.txt"
    versioned(monkeypatch, f"** {NGSPICE_45}\n")
    run([counted_deck(count)], tmp_path)

    # Neither simulate nor serve the cached deck
    versioned(monkeypatch, text, status)
    lines = []
    with pytest.raises(SpiceError) as caught:
        pool.run([counted_deck(count), step_deck()], tmp_path, progress=lines.append)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith("cannot read the simulator version: ")
    assert problem in message
    assert lines == [] and count.read_text() == "run\n"
    assert not (tmp_path / "runs" / "failed").exists()


def test_missing_simulator_fails_before_any_deck(tmp_path, monkeypatch):
    run([step_deck()], tmp_path)
    monkeypatch.setattr(pool, "NGSPICE", str(tmp_path / "missing-ngspice"))
    lines = []
    with pytest.raises(SpiceError) as caught:
        pool.run([step_deck(), deck("rc_slow")], tmp_path, progress=lines.append)
    print(caught.value)
    assert str(caught.value) == f"cannot read the simulator version: {tmp_path}/missing-ngspice -v: No such file or directory"
    assert lines == []


def test_worker_of_another_version_fails_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "VERSIONS", {})
    monkeypatch.setattr(pool, "_read_version", lambda program: NGSPICE_46)

    # The workers read the version of the real ngspice themselves
    log, lines = refused([deck("rc_slow"), step_deck()], tmp_path, "pool/rc_slow", f"not {NGSPICE_46} of the cache key", jobs=2)
    print(log.read_text())
    assert len(lines) == 2 and all(line.endswith("  failed") for line in lines)
    assert not list(tmp_path.glob("cache/decks/*"))


def test_simulate_refuses_a_version_other_than_the_key(tmp_path):
    real = pool.simulator_version("ngspice")
    key, result, problem = pool._simulate(step_deck(), "key", tmp_path, "ngspice", NGSPICE_46 + " (made up)", "token")
    print(problem)
    assert problem == f"ngspice of this worker is {real}, not {NGSPICE_46} (made up) of the cache key"
    assert result.values == {} and not (tmp_path / "runs").exists()


# Values

def test_failed_measure_outside_needs_gives_nan(tmp_path):
    (result,), _ = run([step_deck()], tmp_path)
    assert len(result.values["late"]) == 1 and math.isnan(result.values["late"][0])
    with pytest.raises(SpiceError, match=r"^pool/rc_step: late "):
        pool.value(result, "late")
    with pytest.raises(SpiceError, match=r"^pool/rc_step: .*absent"):
        pool.value(result, "absent")


def test_failed_measure_in_needs_fails(tmp_path):
    refused([step_deck(needs=("late",))], tmp_path, "pool/rc_step", "measure late failed")


def test_missing_measure_in_needs_fails(tmp_path):
    refused([step_deck(needs=("tcq", "absent"))], tmp_path, "pool/rc_step", "no value for absent")


def test_present_measure_in_needs_passes(tmp_path):
    (result,), _ = run([step_deck(needs=("tcq", "ratio"))], tmp_path)
    assert pool.value(result, "tcq") > 0


def test_garbled_value_is_not_a_number(tmp_path):
    (result,), _ = run([step_deck()], tmp_path)
    assert "garbled = 1.2.3" in result.log
    assert "garbled" not in result.values


def test_netlist_measures_fail_quietly_outside_needs(tmp_path):
    (result,), _ = run([deck("netlist_measures")], tmp_path)
    assert result.transients == 1
    assert result.values["tcq"] == [pytest.approx(6.93109e-10, abs=0.01e-12)]
    assert math.isnan(result.values["late"][0])
    assert math.isnan(result.values["double"][0])


# Failure kinds, each with the text ngspice 45 prints for it

FAILURES = [
    ("subckt_twice", "Warning: redefinition of .subckt load, ignored"),
    ("model_twice", ".model dx is defined twice"),
    ("model_parameter", "unrecognized parameter (rhs) - ignored"),
    ("instance_parameter", "unknown parameter (tcx)"),
    ("instance_line", "is not a valid resistor instance line, ignored!"),
    ("unknown_command", "frobnicate: no such command available in ngspice"),
    ("missing_include", "Error: Could not find include file nowhere/models.sp"),
    ("missing_output_folder", "nowhere/out.txt: No such file or directory"),
    ("subckt_nodes", 'Too many parameters for subcircuit type "load"'),
    ("undefined_parameter", "Undefined parameter [rload]"),
    ("unknown_model", "can't find model 'dmissing'"),
    ("unknown_subckt", "Error: unknown subckt: x1 in loadmissing"),
    ("step_collapse", "TRAN: Timestep too small"),
    ("bsim4_oxide", "Fatal: Toxe = -3e-09 is not positive."),
    ("noinit", "option noinit"),
]


@pytest.mark.parametrize("stem, text", FAILURES, ids=[stem for stem, _ in FAILURES])
def test_failure_is_reported_and_not_cached(tmp_path, stem, text):
    log, lines = refused([deck(stem)], tmp_path, f"pool/{stem}", text)
    assert lines == [f"[1/1] pool/{stem}  failed"]

    # Run again, which must simulate and fail afresh
    log.unlink()
    log, lines = refused([deck(stem)], tmp_path, f"pool/{stem}", text)
    assert lines == [f"[1/1] pool/{stem}  failed"]


def test_aborted_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "replay.sh"))
    replayed = pool.Deck("pool/aborted", "Replayed log\n.end\n", env=(("OVERT_REPLAY_LOG", str(CASES / "aborted_log.txt")),))
    refused([replayed], tmp_path, "pool/aborted", "tran simulation(s) aborted")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    stub = CASES / "exit_3.sh"
    assert os.access(stub, os.X_OK), f"{stub} is not executable"
    monkeypatch.setattr(pool, "NGSPICE", str(stub))
    log, _ = refused([deck("rc_slow")], tmp_path, "pool/rc_slow", "exited with status 3")
    assert log.read_text() == "stub simulator started\n"


# Several decks

def test_two_decks_in_parallel_keep_deck_order(tmp_path):
    decks = [deck("rc_slow"), step_deck()]
    results, lines = run(decks, tmp_path, jobs=2)
    assert [result.name for result in results] == ["pool/rc_slow", "pool/rc_step"]
    assert results[0].values["tcq"] == [pytest.approx(1.386246e-09, abs=0.01e-12)]
    assert results[1].values["tcq"] == [pytest.approx(6.93109e-10, abs=0.01e-12)]
    assert sorted(line.split()[0] for line in lines) == ["[1/2]", "[2/2]"]


def test_first_failure_in_deck_order_is_raised_after_all_finish(tmp_path, monkeypatch):
    decks = [deck("unknown_command"), step_deck(), deck("subckt_twice")]
    log, lines = refused(decks, tmp_path, "pool/unknown_command", "no such command")
    assert len(lines) == 3
    assert (log.parent / "pool__subckt_twice.log").is_file()

    # The good deck was kept although the call failed
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "exit_3.sh"))
    (result,), lines = run([step_deck()], tmp_path)
    assert result.cached


def test_same_deck_twice_is_simulated_once(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "counting.sh"))
    count = tmp_path / "count.txt"
    text = (CASES / "rc_slow.sp").read_text()
    decks = [pool.Deck(name, text, env=(("OVERT_RUN_COUNT", str(count)),)) for name in ("pool/rc_slow", "pool/rc_slow_again")]
    results, lines = run(decks, tmp_path, jobs=2)
    assert [result.name for result in results] == ["pool/rc_slow", "pool/rc_slow_again"]
    assert results[0].values == results[1].values
    assert count.read_text() == "run\n"


def test_keep_going_leaves_each_failure_in_its_place(tmp_path):
    decks = [deck("unknown_command"), step_deck(), deck("subckt_twice")]
    results, lines = run(decks, tmp_path, keep_going=True)
    assert isinstance(results[0], SpiceError) and "no such command" in str(results[0])
    assert isinstance(results[2], SpiceError) and "redefinition" in str(results[2])
    assert not isinstance(results[1], SpiceError) and results[1].transients == 2


def test_failed_run_keeps_its_cost(tmp_path):
    # The deck runs both transients and then lacks a measure that its tables need
    decks = [step_deck(needs=("absent_measure",))]
    (failed,), lines = run(decks, tmp_path, keep_going=True)
    print(f"failed run: {failed.cpu_seconds:.3f} CPU s, {failed.transients} transients")
    assert isinstance(failed, SpiceError) and "absent_measure" in str(failed)
    assert failed.transients == 2 and failed.cpu_seconds > 0


# Progress of long decks

PROGRESS = re.compile(r"pool/rc_long  running (\d+) s, (\d+) transients? finished")


@pytest.mark.parametrize("jobs", [1, 2])
def test_long_deck_reports_its_progress(tmp_path, monkeypatch, jobs):
    monkeypatch.setattr(pool, "PROGRESS_SECONDS", 0.4)

    # Leave the marker of a deck of another run, long started, which must not be reported
    stale = tmp_path / "runs" / "1"
    stale.mkdir(parents=True)
    (stale / pool.MARKER).write_text(json.dumps({"token": "1-1", "name": "pool/stale", "started": 0.0}))
    shutil.copy(CASES / "aborted_log.txt", stale / "deck.log")

    results, lines = run([deck("rc_long"), step_deck()], tmp_path, jobs=jobs)
    reports = [PROGRESS.fullmatch(line) for line in lines if "running" in line]
    print(f"{len(reports)} progress lines, transients {[int(report[2]) for report in reports]}")
    assert all(reports), lines
    assert len(reports) >= 2
    seconds = [int(report[1]) for report in reports]
    counts = [int(report[2]) for report in reports]
    assert seconds == sorted(seconds)
    assert counts == sorted(counts) and counts[-1] > counts[0] and counts[-1] <= 8
    assert not any("stale" in line or "rc_step  running" in line for line in lines)
    assert results[0].transients == 8 and len(results[0].values["tcq"]) == 8

    # Remove the marker of each finished deck
    markers = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.glob(f"runs/*/{pool.MARKER}"))
    assert markers == [f"runs/1/{pool.MARKER}"]


class OneLook:
    """A stop event that lets the monitor look once, without waiting."""

    def __init__(self):
        self.looks = 0

    def wait(self, seconds):
        self.looks += 1
        return self.looks > 1


def test_monitor_reports_only_decks_past_the_interval(tmp_path, monkeypatch):
    # Stop the monitor's clock, so that the ages of the markers are exact
    started = 1.7e9
    monkeypatch.setattr(pool, "time", SimpleNamespace(time=lambda: started))
    log = "Initial Transient Solution\nNo. of Data Rows : 10\n" * 3 + "Initial Transient Solution\n"

    # Mark decks just past and just short of the interval, of another run, garbled and without a log
    def mark(folder, note, with_log=True):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / pool.MARKER).write_text(note if isinstance(note, str) else json.dumps(note))
        if with_log:
            (tmp_path / folder / "deck.log").write_text(log)

    mark("1", {"token": "this", "name": "pool/past", "started": started - pool.PROGRESS_SECONDS - 1})
    mark("2", {"token": "this", "name": "pool/short", "started": started - pool.PROGRESS_SECONDS + 1})
    mark("3", {"token": "other", "name": "pool/other", "started": started - 1000})
    mark("4", '{"token": "this", "name": "pool/garbled", "started": ')
    mark("5", {"token": "this", "name": "pool/started", "started": "yesterday"})
    mark("6", {"token": "this", "name": "pool/unlogged", "started": started - 1000}, with_log=False)
    lines = []
    pool._watch(tmp_path, "this", lines.append, OneLook())
    print(lines)
    assert lines == [f"pool/past  running {pool.PROGRESS_SECONDS + 1} s, 3 transients finished"]


def test_short_deck_reports_no_progress(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "PROGRESS_SECONDS", 0.4)
    (result,), lines = run([step_deck()], tmp_path)
    assert len(lines) == 1 and " ran " in lines[0]


def test_transients_are_counted_as_the_log_grows():
    log = "\n".join(["Initial Transient Solution", "No. of Data Rows : 10", "Initial Transient Solution", "No. of Da"])
    print(f"growing log: {pool._transients(log.splitlines())} transient")
    assert pool._transients(log.splitlines()) == 1
    assert pool._transients((log + "ta Rows : 12").splitlines()) == 2
    assert pool._transients(["No. of Data Rows : 10"]) == 0
