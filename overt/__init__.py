"""OVERT: flip-flop characterisation at corners the open kits do not ship."""

__version__ = "0.1.0"
