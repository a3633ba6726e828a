# The overt command

import argparse
import os
import sys
from pathlib import Path

from .errors import OvertError


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def run(arguments):
    from . import config, liberty, report
    from .characterise import characterise

    root = Path(arguments.root).resolve()
    corners, cells = config.load(root, arguments.corners, arguments.cells)
    print(f"overt: {len(corners)} corners, {sum(len(names) for names in cells.values())} cells, {arguments.jobs} jobs", flush=True)
    results = characterise(corners, cells, root, jobs=arguments.jobs, progress=lambda text: print(text, flush=True))

    # write what passed, then report every cell
    for result in results:
        if not result.error:
            path = root / "build/lib" / result.corner.kit / result.corner.name / f"{result.cell.name}.lib"
            liberty.write(path, result.corner, [result])
            print(f"overt: wrote {path.relative_to(root)}", flush=True)
    written = report.write(root / "build/report", corners, results)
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
    print(f"overt: benchmark of {sum(len(names) for names in cells.values())} cells from an empty cache in {folder.relative_to(root)}, "
          f"{arguments.jobs} jobs on {cores()} cores", flush=True)
    started = time.monotonic()
    results = characterise(corners, cells, root, jobs=arguments.jobs, progress=lambda text: print(text, flush=True), build=folder)
    wall = time.monotonic() - started
    lines = ["", "CPU seconds and transients of each step", "", *report.cost_table(results), "",
             f"wall time {wall:.0f} s with {arguments.jobs} jobs on {cores()} cores, "
             f"{sum(sum(result.cpu.values()) for result in results):.0f} CPU s in all"]
    print("\n".join(lines), flush=True)
    (folder / "bench.md").write_text("\n".join(lines[1:]) + "\n")
    failed = [result for result in results if result.error]
    for result in failed:
        print(f"overt: {result.corner.kit}/{result.corner.name}/{result.cell.name} failed: {result.error}", file=sys.stderr)
    return 1 if failed else 0


def merge(arguments):
    from . import liberty

    folder = Path(arguments.folder)
    target = folder.with_suffix(".lib")
    liberty.merge(sorted(folder.glob("*.lib")), target)
    print(f"overt: merged {target}")
    return 0


def corners(arguments):
    from . import config
    from .kits import adapter

    kit = adapter(arguments.kit, "KIT")
    listed = [corner for corner in config.load_corners(Path(arguments.root), arguments.corners) if corner.kit == kit.name]
    print(f"{'corner':<24} {'process':<8} {'vdd':>6} {'temp':>6}  status")
    for shipped in kit.shipped:
        print(f"{shipped.name:<24} {shipped.process:<8} {shipped.vdd:>6.3g} {shipped.temp:>6.4g}  shipped")
    for corner in listed:
        match = kit.shipped_match(corner)
        status = f"listed, shipped as {match.name}" if match else "listed, absent from the kit"
        print(f"{corner.name:<24} {corner.process:<8} {corner.vdd:>6.3g} {corner.temp:>6.4g}  {status}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="overt", description="Re-characterise flip-flops of the open kits with ngspice.")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("run", help="characterise the listed cells at the listed corners and write Liberty")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.add_argument("--jobs", type=int, default=cores(), help="ngspice runs at once (default: the cores this process may use)")
    command.set_defaults(action=run)

    command = commands.add_parser("bench", help="characterise from an empty cache and print the CPU seconds of each step")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.add_argument("--cells", help="cell list (default config/cells.toml)")
    command.add_argument("--jobs", type=int, default=cores(), help="ngspice runs at once (default: the cores this process may use)")
    command.set_defaults(action=bench)

    command = commands.add_parser("merge", help="merge the per-cell files of build/lib/KIT/CORNER into build/lib/KIT/CORNER.lib")
    command.add_argument("folder")
    command.set_defaults(action=merge)

    command = commands.add_parser("corners", help="list a kit's shipped corners and mark those of the corner list")
    command.add_argument("kit")
    command.add_argument("--corners", help="corner list (default config/corners.toml)")
    command.set_defaults(action=corners)

    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except OvertError as error:
        print(f"overt: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
