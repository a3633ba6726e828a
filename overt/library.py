# Written libraries and where a flow finds them

import contextlib
import fnmatch
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import liberty
from .errors import ConfigError, remove_file, write_file
from .kits import adapter
from .kits.liberty_header import read_header

# A flow takes build/lib/KIT/CORNER.lib and the per-cell files beside it. What signoff/pending lists as missing
# (NAME:liberty:CORNER/present, NAME:liberty:CELL/CORNER/present) goes to build/missed in the same layout.
LIBRARY = "build/lib"
MISSED = "build/missed"
ROW = re.compile(r"^(\S+):liberty:(\S+)/present\s+(\S.*)$")


@dataclass
class Placed:
    cell: str
    path: Path       # the per-cell file
    run: str         # the run that wrote it
    carried: bool    # written by an earlier run, not characterised in this one
    missing: str     # the pending row that keeps it out of build/lib, or nothing


def folders(root, corner):
    """(folder in build/lib, folder in build/missed) of a corner's per-cell files."""
    return (Path(root) / LIBRARY / corner.kit / corner.name, Path(root) / MISSED / corner.kit / corner.name)


def configurations(root, name, kit):
    """The signoff configurations of the kit that a pending row's NAME covers: the file of that name, the files that
    NAME matches with *, or the file whose variant NAME names (NAME-VARIANT)."""
    paths = sorted((Path(root) / "signoff").glob("*.toml"))
    chosen = [path for path in paths if fnmatch.fnmatchcase(path.stem, name)]
    if not chosen and "*" not in name:
        chosen = [path for path in paths if name.startswith(path.stem + "-")]
        if not chosen:
            raise ConfigError(f"signoff/pending: the row of {name}:liberty names no configuration signoff/{name}.toml")
    found = []
    for path in chosen:
        try:
            content = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"signoff/pending: the row of {name}:liberty names {path.relative_to(root)}, which cannot "
                              f"be read ({error})") from None
        if content.get("kit") == kit:
            found.append(path.stem)
    return found


def missing(root, corner):
    """(row of the corner, {cell: row}) of the signoff/pending rows that list the corner or a cell at it as missing
    from a configuration of its kit. A row is (key, reason); the corner's is None where no row lists it."""
    pending = Path(root) / "signoff/pending"
    if not pending.is_file():
        return None, {}
    kit = adapter(corner.kit).signoff_kit
    whole, cells = None, {}
    for line in pending.read_text().splitlines():
        match = ROW.match(line)
        if not match or not configurations(root, match[1], kit):
            continue
        item, row = match[2], (f"{match[1]}:liberty:{match[2]}/present", match[3])
        if "/" not in item:
            if fnmatch.fnmatchcase(corner.name, item) and whole is None:
                whole = row
            continue
        cell, corner_name = item.rsplit("/", 1)
        if fnmatch.fnmatchcase(corner.name, corner_name):
            cells.setdefault(cell, row)
    return whole, cells


def row_of(rows, name):
    whole, cells = rows
    return whole or next((row for pattern, row in cells.items() if fnmatch.fnmatchcase(name, pattern)), None)


def note(row):
    key, why = row
    # The note stands in a Liberty comment, which a */ in the reason would close
    return f"signoff/pending lists it as missing ({key}): {why}".replace("*/", "* /")


def expected(corner):
    kit = adapter(corner.kit)
    return liberty.corner_attributes(corner, read_header(kit.reference_library()), kit.neighbour(corner))


def check_earlier(root, corner, names):
    """Refuse, before any deck, a per-cell file of a cell that this run does not characterise at the corner when it
    was written for another definition of the corner, since the merge would carry it."""
    wanted = expected(corner)
    for folder in folders(root, corner):
        for path in sorted(folder.glob("*.lib")):
            if path.stem in names:
                continue
            try:
                text = path.read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise ConfigError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error}), so it "
                                  f"cannot be merged into {corner.name}") from None
            liberty.check_corner(path.relative_to(root), text, wanted, corner.name)


def move(source, target, text):
    """Write text under target and remove source, so that a file changes place whole."""
    write_file(target, text)
    if source != target:
        remove_file(source)


def place(root, corner, results, run, progress=print):
    """Write the corner's per-cell files of this run where they belong, keep the earlier ones of other cells in
    their right place, and merge each folder. Returns [Placed] of every cell that a library now holds."""
    root = Path(root)
    rows = missing(root, corner)
    wanted = expected(corner)
    shown = lambda path: path.relative_to(root)
    placed, names = [], set()

    # This run's cells
    for result in results:
        name = result.cell.name
        names.add(name)
        row = row_of(rows, name)
        homes = [folder / f"{name}.lib" for folder in folders(root, corner)]
        target = homes[1] if row else homes[0]
        if result.error:
            for path in homes:
                if path.exists():
                    remove_file(path)
                    progress(f"overt: removed {shown(path)}, written by an earlier run")
            continue
        text = liberty.render(corner, [result], run=run, note=note(row) if row else None)

        # Keep a file whose tables this run wrote again unchanged, with the run that first wrote them
        earlier = target.read_text() if target.is_file() else None
        if earlier is not None and liberty.same_but_run(text, earlier):
            written_by = liberty.written_for(earlier)[1] or run
            progress(f"overt: kept {shown(target)}, unchanged since the run of {written_by}")
        else:
            write_file(target, text)
            written_by = run
            progress(f"overt: wrote {shown(target)}" + (f", outside build/lib, because signoff/pending lists it as missing "
                                                         f"({row[0]})" if row else ""))
        for path in homes:
            if path != target and path.exists():
                remove_file(path)
        placed.append(Placed(name, target, written_by, False, row[0] if row else ""))

    # Earlier runs' cells, each moved to where the pending list puts it now
    carried = {}
    for folder in folders(root, corner):
        for path in sorted(folder.glob("*.lib")):
            if path.stem not in names:
                carried.setdefault(path.stem, []).append(path)
    for name, paths in sorted(carried.items()):
        row = row_of(rows, name)
        target = folders(root, corner)[1 if row else 0] / f"{name}.lib"

        # A move cut short leaves the file in both folders, and the one at its place is taken
        source = target if target in paths else paths[0]
        text = source.read_text()
        run_of = liberty.written_for(text)[1] or "not named"
        noted = liberty.with_note(text, note(row) if row else None)
        if source != target or noted != text:
            move(source, target, noted)
        for path in paths:
            if path != target and path.exists():
                remove_file(path)
        verb = f"moved {shown(source)} to" if source != target else "kept"
        progress(f"overt: {verb} {shown(target)}, written by the run of {run_of}")
        placed.append(Placed(name, target, run_of, True, row[0] if row else ""))

    # One merged library a folder
    for number, folder in enumerate(folders(root, corner)):
        target, paths = folder.with_suffix(".lib"), sorted(folder.glob("*.lib"))
        if paths:
            why = None if number == 0 else note(rows[0]) if rows[0] else (
                f"it holds the cells that signoff/pending lists as missing at {corner.name}")
            liberty.merge(paths, target, wanted, corner.name, note=why)
            progress(f"overt: merged {shown(target)}")
        else:
            if target.exists():
                remove_file(target)
                progress(f"overt: removed {shown(target)}, since no cell of {corner.label} is in it now")

            # Leave no empty corner folder where a flow looks for libraries
            with contextlib.suppress(OSError):
                folder.rmdir()
    return sorted(placed, key=lambda entry: entry.cell)


def writable(root, corners, extraction=True):
    """Every folder under build/ that a run of these corners fills, to be probed before the first deck; the
    extraction's folders only where the netlists are extracted, which a merge does not do."""
    found = {f"lib/{corner.kit}/{corner.name}" for corner in corners} | {f"report/{corner.kit}" for corner in corners}
    for corner in corners:
        whole, cells = missing(root, corner)
        if whole or cells:
            found.add(f"missed/{corner.kit}/{corner.name}")
        if extraction:
            found.update(adapter(corner.kit).extraction)
    return sorted(found)
