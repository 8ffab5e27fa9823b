"""ngspice helpers: batch runner (:mod:`.ngspice`) and deck generators
(:mod:`.decks`) for the IHP SG13G2 kit models."""

from .ngspice import CORNERS, Corner, NgspiceError, run, run_many

__all__ = ["CORNERS", "Corner", "NgspiceError", "run", "run_many"]
