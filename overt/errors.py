# Error kinds


class OvertError(Exception):
    """A one-line message for the user; no traceback is printed for it."""


class ConfigError(OvertError):
    """Bad corner list, cell list or kit file, found before any simulation."""


class HeaderError(ConfigError):
    """A shipped Liberty header that lacks or garbles a field the writer needs."""


class SpiceError(OvertError):
    """An ngspice run that cannot give a result. Never cached."""


class MeasureError(OvertError):
    """A measurement whose data cannot give a value (a search whose bracket failed, say)."""
