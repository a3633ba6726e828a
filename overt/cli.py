# The overt command

import argparse
import os
import signal
import sys
import threading
from pathlib import Path

from .errors import WRITE_ERRNOS, ConfigError, OvertError, SpiceError, WriteError, check_writable, reason, remove_file, write_file


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run(arguments):
    from . import config, liberty, report
    from .characterise import characterise

    root = Path(arguments.root).resolve()
    corners, cells = config.load(root, arguments.corners, arguments.cells)
    check_writable(root / "build", ("cache", "runs", "lib", "report"))
    width = f"the workers of {arguments.scheduler}" if arguments.scheduler else f"{arguments.jobs} jobs"
    print(f"overt: {len(corners)} corners, {sum(len(names) for names in cells.values())} cells, {width}", flush=True)
    results = characterise(corners, cells, root, jobs=arguments.jobs, progress=lambda text: print(text, flush=True),
                           scheduler=arguments.scheduler)

    # Write what passed, and remove an earlier file of a cell that failed now
    for result in results:
        path = root / "build/lib" / result.corner.kit / result.corner.name / f"{result.cell.name}.lib"
        if not result.error:
            liberty.write(path, result.corner, [result])
            print(f"overt: wrote {path.relative_to(root)}", flush=True)
        elif path.exists():
            remove_file(path)
            print(f"overt: removed {path.relative_to(root)}, written by an earlier run", flush=True)

    # Merge one library per corner from every per-cell file in its folder
    for corner in corners:
        folder = root / "build/lib" / corner.kit / corner.name
        target, paths = folder.with_suffix(".lib"), sorted(folder.glob("*.lib"))
        if paths:
            liberty.merge(paths, target)
            print(f"overt: merged {target.relative_to(root)}", flush=True)
        elif target.exists():
            remove_file(target)
            print(f"overt: removed {target.relative_to(root)}, since no cell of {corner.label} was written", flush=True)

    written = report.write(root / "build/report", corners, results, root=root)
    print(f"overt: report {written.relative_to(root)}", flush=True)
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"overt: {result.corner.kit}/{result.corner.name}/{result.cell.name} left out: {result.error}", file=sys.stderr)
    return 1 if failed else 0


def bench(arguments):
    import shutil
    import time

    from . import config, report
    from .characterise import characterise

    root = Path(arguments.root).resolve()
    corners, cells = config.load(root, arguments.corners, arguments.cells)
    folder = root / "build/bench"
    shutil.rmtree(folder, ignore_errors=True)
    check_writable(folder, ("cache", "runs"))
    print(f"overt: benchmark of {sum(len(names) for names in cells.values())} cells from an empty cache in {folder.relative_to(root)}, "
          f"{arguments.jobs} jobs on {cores()} cores", flush=True)
    started = time.monotonic()
    results = characterise(corners, cells, root, jobs=arguments.jobs, progress=lambda text: print(text, flush=True), build=folder)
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
    from . import liberty

    folder = Path(arguments.folder)
    if not folder.is_dir():
        raise ConfigError(f"FOLDER = {folder}: no such folder; give build/lib/KIT/CORNER")
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise ConfigError(f"FOLDER = {folder}: holds no per-cell Liberty file (*.lib); run overt run first")
    target = folder.with_suffix(".lib")
    liberty.merge(paths, target)
    print(f"overt: merged {target}")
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


def main(argv=None):
    parser = Parser(prog="overt", description="Re-characterise flip-flops of the open kits with ngspice.")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="characterise the listed cells at the listed corners and write Liberty")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.add_argument("--jobs", type=jobs, default=cores(), help="ngspice runs at once (default: the cores this process may use)")
    command.add_argument("--scheduler", metavar="ADDRESS",
                         help="run the decks on the workers of this dask.distributed scheduler (tcp://HOST:PORT) in place of --jobs")
    command.set_defaults(action=run)

    command = commands.add_parser("bench", help="characterise from an empty cache and print the CPU seconds of each step")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.add_argument("--jobs", type=jobs, default=cores(), help="ngspice runs at once (default: the cores this process may use)")
    command.set_defaults(action=bench)

    command = commands.add_parser("merge", help="merge the per-cell files of build/lib/KIT/CORNER into build/lib/KIT/CORNER.lib")
    command.add_argument("folder")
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
