# Error kinds and guarded writes

import contextlib
import errno
import os
from pathlib import Path

# Errors of a full, read-only or forbidden file system, which end a run in one line wherever they arise
WRITE_ERRNOS = {errno.ENOSPC, errno.EDQUOT, errno.EROFS, errno.EACCES, errno.EPERM, errno.EFBIG}


class OvertError(Exception):
    """A one-line message for the user; no traceback is printed for it."""


class ConfigError(OvertError):
    """Bad corner list, cell list or kit file, found before any simulation."""


class HeaderError(ConfigError):
    """A shipped Liberty header that lacks or garbles a field the writer needs."""


class SpiceError(OvertError):
    """An ngspice run that cannot give a result. Never cached. A run that failed keeps what it cost."""

    def __init__(self, message, cpu_seconds=0.0, transients=0):
        super().__init__(message)
        self.cpu_seconds = cpu_seconds
        self.transients = transients


class MeasureError(OvertError):
    """A measurement whose data cannot give a value (a search whose bracket failed, say)."""


class WriteError(OvertError):
    """A file or folder of the build that cannot be written. Every file written before it stays whole."""


def reason(error):
    return error.strerror or str(error)


def write_file(path, text):
    """Write text to path by way of a temporary name in the same folder, so that no cut file is left under its name."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(temporary, "w") as file:
            file.write(text)
            file.flush()
            os.fsync(file.fileno())
        os.replace(temporary, path)
    except BaseException as error:
        with contextlib.suppress(OSError):
            temporary.unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise WriteError(f"cannot write {path}: {reason(error)}") from None
        raise
    return path


def remove_file(path):
    try:
        Path(path).unlink(missing_ok=True)
    except OSError as error:
        raise WriteError(f"cannot remove {path}: {reason(error)}") from None


def check_writable(build, folders=()):
    """Create build and the given folders in it, and write and remove a small file in each, before any simulation."""
    build = Path(build).absolute()
    for folder in [build, *(build / name for name in folders)]:
        # Name the file that stands in the place of a folder, since mkdir would only say that it exists
        existing = next(path for path in [folder, *folder.parents] if path.exists())
        if not existing.is_dir():
            raise WriteError(f"cannot write {folder}: {existing} is a file, not a folder")
        probe = folder / f".probe.{os.getpid()}"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            with open(probe, "w") as file:
                file.write("overt write probe\n")
            probe.unlink()
        except OSError as error:
            with contextlib.suppress(OSError):
                probe.unlink(missing_ok=True)
            raise WriteError(f"cannot write {folder}: {reason(error)}") from None
