# Kit adapters

from ..errors import ConfigError

KNOWN = ("sky130", "ihp-sg13g2", "asap7")
_BUILT = {}


def adapter(name, field="kit"):
    """The adapter of a kit, by the name used in corner lists."""
    if name not in KNOWN:
        raise ConfigError(f"{field} = {name!r} is no kit; the kits are {', '.join(KNOWN)}")
    if name not in _BUILT:
        if name == "sky130":
            from .sky130 import Sky130
            _BUILT[name] = Sky130()
        elif name == "ihp-sg13g2":
            from .ihp import Ihp
            _BUILT[name] = Ihp()
        else:
            from .asap7 import Asap7
            _BUILT[name] = Asap7()
    return _BUILT[name]
