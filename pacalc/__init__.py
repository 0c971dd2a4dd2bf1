# ---------------------------------------------------------------------------
# __init__.py  Class-E network and coil calculator
# ---------------------------------------------------------------------------
"""Class-E network and coil calculator for anaverra."""

from pacalc.errors import InputError

__all__ = ["InputError"]
