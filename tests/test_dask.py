# Job pool on a dask.distributed scheduler

import dataclasses
import json
import os
import re
import shutil
import socket
import time
from pathlib import Path

import dask.distributed
import pytest

from overt import pool
from overt.cli import main
from overt.errors import ConfigError, SpiceError

CASES = Path(__file__).parent / "cases"

# Resource lines that ngspice prints at the end of a run without .control, which differ between runs
RESOURCES = re.compile(r"(?m)^\s*(?:Total (?:analysis|elapsed) time \(seconds\)|Total DRAM available|DRAM currently available|"
                       r"Maximum ngspice program size|Current ngspice program size|Shared ngspice pages|Text \(code\) pages|"
                       r"Stack|Library pages)\s*=.*$")


@pytest.fixture(autouse=True)
def simulator(monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setattr(pool, "NGSPICE", "ngspice")


@pytest.fixture(scope="module")
def cluster():
    started = time.monotonic()
    with dask.distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=":0") as local:
        with dask.distributed.Client(local.scheduler_address) as client:
            workers = sorted(client.run(os.getpid).values())
        print(f"cluster {local.scheduler_address} with workers {workers} started in {time.monotonic() - started:.1f} s")
        yield local.scheduler_address, workers


def decks():
    """Three small decks, one of them twice under another name."""
    step = (CASES / "pool/rc_step.sp").read_text()
    slow = (CASES / "pool/rc_slow.sp").read_text()
    return [
        pool.Deck("pool/rc_step", step, spiceinit="set overt_supply = 1.8\n", env=(("OVERT_CORNER_VALUE", "7"),)),
        pool.Deck("pool/rc_slow", slow),
        pool.Deck("pool/netlist_measures", (CASES / "pool/netlist_measures.sp").read_text()),
        pool.Deck("pool/rc_slow_again", slow),
    ]


def steady(log):
    return RESOURCES.sub("", log)


def entries(build):
    """Cache entries by file name, without the CPU seconds and resource lines, which differ between runs."""
    found = {}
    for path in sorted((build / "cache/decks").glob("*.json")):
        fields = json.loads(path.read_text())
        del fields["cpu_seconds"]
        fields["log"] = steady(fields["log"])
        found[path.name] = repr(fields)
    return found


def unreachable():
    """An address on this machine where nothing listens."""
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        port = probe.getsockname()[1]
    return f"tcp://127.0.0.1:{port}"


def test_scheduler_gives_the_results_and_entries_of_the_local_pool(tmp_path, cluster):
    address, workers = cluster
    local = pool.run(decks(), tmp_path / "local", jobs=2, progress=print)
    spread = pool.run(decks(), tmp_path / "dask", scheduler=address, progress=print)

    # Compare values, transients and logs deck by deck
    for one, other in zip(local, spread):
        print(f"{one.name}: local {one.values}, dask {other.values}")
        assert (other.name, other.cached, other.transients) == (one.name, False, one.transients)
        assert repr(other.values) == repr(one.values)
        assert steady(other.log) == steady(one.log)
    assert entries(tmp_path / "dask") == entries(tmp_path / "local")
    assert len(entries(tmp_path / "dask")) == 3
    assert sum(len(RESOURCES.findall(one.log)) for one in spread) == 10

    # Check that the decks ran in the cluster's workers, each in the folder of its worker thread
    folders = sorted(path.name for path in (tmp_path / "dask/runs").iterdir() if path.name != "failed")
    print(f"run folders {folders}")
    assert folders and all(re.fullmatch(r"(\d+)-\d+", name) and int(name.split("-")[0]) in workers for name in folders)

    # Serve the scheduler's entries to the local pool
    lines = []
    again = pool.run(decks(), tmp_path / "dask", jobs=2, progress=lines.append)
    assert all(result.cached for result in again)
    assert lines == [f"[{index}/4] {one.name}  cached" for index, one in enumerate(decks(), 1)]


def test_worker_of_two_threads_runs_each_deck_in_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "NGSPICE", str(CASES / "pool/paired.sh"))

    # Hold each deck at its start until the other has started too
    def paired(name):
        (tmp_path / name).mkdir()
        return [dataclasses.replace(one, env=one.env + (("OVERT_PAIR_FOLDER", str(tmp_path / name)),)) for one in decks()[:2]]

    local = pool.run(paired("pair-local"), tmp_path / "local", jobs=2, progress=print)
    with dask.distributed.LocalCluster(n_workers=1, threads_per_worker=2, processes=True, dashboard_address=":0") as two:
        with dask.distributed.Client(two.scheduler_address) as client:
            [worker] = client.run(os.getpid).values()
        spread = pool.run(paired("pair-dask"), tmp_path / "dask", scheduler=two.scheduler_address, progress=print)

    # Compare with the local pool, and find one folder for each thread
    for one, other in zip(local, spread):
        print(f"{one.name}: local {one.values}, dask {other.values}")
        assert "waited alone" not in one.log + other.log
        assert (other.name, other.transients, repr(other.values)) == (one.name, one.transients, repr(one.values))
        assert steady(other.log) == steady(one.log)
    folders = sorted(path.name for path in (tmp_path / "dask/runs").iterdir())
    print(f"run folders {folders}")
    assert len(folders) == 2 and all(re.fullmatch(rf"{worker}-\d+", name) for name in folders)


def test_failed_deck_on_the_scheduler_is_kept_and_not_cached(tmp_path, cluster):
    address, _ = cluster
    failing = pool.Deck("pool/unknown_command", (CASES / "pool/unknown_command.sp").read_text())
    with pytest.raises(SpiceError) as caught:
        pool.run([failing, decks()[1]], tmp_path, scheduler=address, progress=print)
    print(caught.value)
    assert str(caught.value).startswith("pool/unknown_command: ") and "no such command" in str(caught.value)
    assert (tmp_path / "runs/failed/pool__unknown_command.log").is_file()
    assert len(entries(tmp_path)) == 1


def test_unreachable_scheduler_fails_with_one_line(tmp_path):
    address = unreachable()
    started = time.monotonic()
    with pytest.raises(SpiceError) as caught:
        pool.run(decks(), tmp_path, scheduler=address, progress=print)
    message = str(caught.value)
    print(f"{message} (after {time.monotonic() - started:.2f} s)")
    assert "\n" not in message
    assert message.startswith(f"scheduler {address}: cannot connect")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("address, problem", [
    ("tcp://127.0.0.1", "not an address"),
    ("tcp://127.0.0.1:port", "not an address"),
    ("inproc://127.0.0.1/1/2", "the scheme must be tcp or tls, not inproc"),
], ids=["no_port", "port_not_a_number", "scheme"])
def test_garbled_scheduler_address_fails_with_one_line(tmp_path, address, problem):
    with pytest.raises(ConfigError) as caught:
        pool.run(decks(), tmp_path, scheduler=address, progress=print)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(f"scheduler {address}: ") and problem in message


def test_run_names_the_scheduler_option(capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["run", "--help"])
    assert stopped.value.code == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "--scheduler ADDRESS" in printed


def test_run_with_an_unreachable_scheduler_exits_with_status_1(capsys, tmp_path):
    address = unreachable()
    status = main(["--root", str(tmp_path), "run", "--corners", str(CASES / "config/corners_ihp.toml"),
                   "--cells", str(CASES / "config/cells_ihp.toml"), "--scheduler", address])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 1
    assert f"1 cells, the workers of {address}" in printed.out
    assert printed.err.startswith(f"overt: error: scheduler {address}: cannot connect")
    assert printed.err.count("\n") == 1
    assert not any((tmp_path / "build/runs").iterdir()), "a deck was run"


@pytest.mark.parametrize("address, problem", [
    ("garbage", "not an address"), ("tcp://127.0.0.1", "not an address"), ("inproc://127.0.0.1/1/2", "not inproc"),
], ids=["word", "no_port", "scheme"])
def test_run_refuses_a_garbled_scheduler_address_before_the_extraction(capsys, tmp_path, address, problem):
    # a sky130 cell would be extracted by Magic first, so an empty build folder shows that no work was done
    with pytest.raises(SystemExit) as stopped:
        main(["--root", str(tmp_path), "run", "--corners", str(CASES / "config/corners_sky130.toml"),
              "--cells", str(CASES / "config/cells_sky130.toml"), "--scheduler", address])
    error = capsys.readouterr().err.strip()
    print(error)
    assert stopped.value.code == 2
    assert "\n" not in error and error.startswith("overt: error: argument --scheduler: ") and problem in error
    assert not (tmp_path / "build").exists()
