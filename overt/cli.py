# The overt command

import argparse
import os
import signal
import sys
import threading
import time
from pathlib import Path

from .errors import WRITE_ERRNOS, OvertError, SpiceError, WriteError, check_writable, reason, write_file


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run(arguments):
    from . import config, library, pool, report
    from .characterise import characterise

    root = Path(arguments.root).resolve()
    corners, cells = config.load(root, arguments.corners, arguments.cells)
    for corner in corners:
        library.check_earlier(root, corner, corner.cells or cells.get(corner.kit, []))
    check_writable(root / "build", ("cache", "runs", "report", *library.writable(root, corners)))
    say = lambda text: print(text, flush=True)
    with pool.hold(root / "build", "run", say):
        stamp = f"{time.strftime('%Y-%m-%d %H:%M:%S UTC', time.gmtime())}, {report.project_version(root)}"
        width = f"the workers of {arguments.scheduler}" if arguments.scheduler else f"{arguments.jobs} jobs"
        print(f"overt: {len(corners)} corners, {sum(len(names) for names in cells.values())} cells, {width}", flush=True)
        results = characterise(corners, cells, root, jobs=arguments.jobs, progress=say, scheduler=arguments.scheduler)

        # Write what passed where the pending list puts it, and merge each corner
        placed = {corner.label: library.place(root, corner, [result for result in results if result.corner == corner],
                                              stamp, say) for corner in corners}
        written = report.write(root / "build/report", corners, results, root=root, placed=placed, run=stamp)
    print(f"overt: report {written.relative_to(root)}", flush=True)
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"overt: {result.corner.kit}/{result.corner.name}/{result.cell.name} left out: {result.error}", file=sys.stderr)
    return 1 if failed else 0


def bench(arguments):
    import shutil

    from . import config, pool, report
    from .characterise import characterise

    root = Path(arguments.root).resolve()
    corners, cells = config.load(root, arguments.corners, arguments.cells)
    folder = root / "build/bench"
    check_writable(root / "build")
    say = lambda text: print(text, flush=True)
    with pool.hold(root / "build", "bench", say):
        shutil.rmtree(folder, ignore_errors=True)
        check_writable(folder, ("cache", "runs"))
        print(f"overt: benchmark of {sum(len(names) for names in cells.values())} cells from an empty cache in "
              f"{folder.relative_to(root)}, {arguments.jobs} jobs on {cores()} cores", flush=True)
        started = time.monotonic()
        results = characterise(corners, cells, root, jobs=arguments.jobs, progress=say, build=folder)
        wall = time.monotonic() - started
        failed = [result for result in results if result.error]
        spent = sum(sum(result.cpu.values()) for result in results)
        lines = ["", "CPU seconds and transients of each step", "", *report.cost_table(results), "",
                 f"wall time {wall:.0f} s with {arguments.jobs} jobs on {cores()} cores, {spent:.0f} CPU s in all"
                 + (f", failed runs included ({len(failed)} of {len(results)} cells failed)" if failed else "")]
        print("\n".join(lines), flush=True)

        # Keep the failures with the table, because a failed cell's figures are not those of a whole cell
        messages = [f"{result.corner.kit}/{result.corner.name}/{result.cell.name} failed: {result.error}" for result in failed]
        write_file(folder / "bench.md", "\n".join(lines[1:] + ([""] + messages if messages else [])) + "\n")
    for message in messages:
        print(f"overt: {message}", file=sys.stderr)
    return 1 if failed else 0


def merge(arguments):
    from . import config, library, pool, report

    root = Path(arguments.root).resolve()
    corners, _ = config.load(root, arguments.corners, arguments.cells)
    for corner in corners:
        library.check_earlier(root, corner, ())
    check_writable(root / "build", ("report", *library.writable(root, corners, extraction=False)))
    say = lambda text: print(text, flush=True)
    with pool.hold(root / "build", "merge", say):
        placed = {corner.label: library.place(root, corner, [], None, say) for corner in corners}
        report.write(root / "build/report", corners, [], root=root, placed=placed)
    return 0


def errors(arguments):
    from . import config, report

    root = Path(arguments.root).resolve()
    corners, cells = config.load(root, arguments.corners, arguments.cells)
    report.write_errors(root / "build/report", corners, cells, root)
    for corner in corners:
        print(f"overt: errors against the kit in build/report/{corner.kit}/{corner.name}.md", flush=True)
    return 0


def corners(arguments):
    from . import config
    from .kits import adapter

    kit = adapter(arguments.kit, "KIT")
    kit.require_install("KIT")
    listed = [corner for corner in config.load_corners(Path(arguments.root), arguments.corners) if corner.kit == kit.name]
    print(f"{'corner':<24} {'process':<8} {'vdd':>6} {'temp':>6}  {'grids of':<24} status")
    for shipped in kit.shipped:
        print(f"{shipped.name:<24} {shipped.process:<8} {shipped.vdd:>6.3g} {shipped.temp:>6.4g}  {shipped.name:<24} shipped")
    for corner in listed:
        match, grid = kit.shipped_match(corner), kit.neighbour(corner)
        status = f"listed, shipped as {match.name}" if match else "listed, absent from the kit"
        print(f"{corner.name:<24} {corner.process:<8} {corner.vdd:>6.3g} {corner.temp:>6.4g}  {grid.name:<24} {status}")
    return 0


class Parser(argparse.ArgumentParser):
    """Argument errors in the one-line form of every other refusal."""

    def error(self, message):
        self.exit(2, f"overt: error: {message}; see {self.prog} --help\n")


def jobs(text):
    """A --jobs value: a whole number of ngspice runs at once, at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is not a positive number of ngspice runs")
    return count


def scheduler(text):
    """A --scheduler value whose form is that of a dask.distributed address; whether it listens is found later."""
    from . import pool

    try:
        pool.address(text)
    except OvertError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def main(argv=None):
    parser = Parser(prog="overt", description="Re-characterise flip-flops of the open kits with ngspice.")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="characterise the listed cells at the listed corners and write Liberty")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.add_argument("--jobs", type=jobs, default=cores(), help="ngspice runs at once (default: the cores this process may use)")
    command.add_argument("--scheduler", metavar="ADDRESS", type=scheduler,
                         help="run the decks on the workers of this dask.distributed scheduler (tcp://HOST:PORT) in place of --jobs")
    command.set_defaults(action=run)

    command = commands.add_parser("bench", help="characterise from an empty cache and print the CPU seconds of each step")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.add_argument("--jobs", type=jobs, default=cores(), help="ngspice runs at once (default: the cores this process may use)")
    command.set_defaults(action=bench)

    command = commands.add_parser("merge", help="merge the per-cell files of every listed corner again, in build/lib or, "
                                  "where signoff/pending lists them as missing, in build/missed, and rewrite its report")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.set_defaults(action=merge)

    command = commands.add_parser("report", help="add the errors against the kit to the corner reports, after signoff run")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.set_defaults(action=errors)

    command = commands.add_parser("corners", help="list a kit's shipped corners and mark those of the corner list")
    command.add_argument("kit")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.set_defaults(action=corners)

    arguments = parser.parse_args(argv)
    previous = signal.signal(signal.SIGTERM, _interrupted) if threading.current_thread() is threading.main_thread() else None
    try:
        return arguments.action(arguments)
    except WriteError as error:
        print(f"overt: {error}", file=sys.stderr)
        return 1
    except SpiceError as error:
        print(f"overt: error: {error}", file=sys.stderr)
        return 1
    except OvertError as error:
        print(f"overt: error: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        # A full or read-only disk can also stop a write inside the pool (cache entries, run folders, kept logs)
        if error.errno not in WRITE_ERRNOS:
            raise
        print(f"overt: {error.filename}: {reason(error)}" if error.filename else f"overt: {reason(error)}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("overt: interrupted; every finished deck is in the cache, and the next run resumes from it", file=sys.stderr)
        return 130
    finally:
        if previous is not None:
            signal.signal(signal.SIGTERM, previous)


def _interrupted(number, frame):
    """Treat SIGTERM as Ctrl-C, so that the same clean-up runs."""
    raise KeyboardInterrupt


if __name__ == "__main__":
    sys.exit(main())
