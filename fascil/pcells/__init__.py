"""Fascil PCells for KLayout.

Each PCell is a thin :class:`pya.PCellDeclarationHelper` around a *generator*: a plain
function ``params -> fascil.layout.Canvas`` drawn with PDKMaster.  The generator also
checks the parameters (raising ``ValueError`` naming parameter and rule) so the same
checks run in KLayout, in the build and in the tests.

Load the library in KLayout with ``klayout -zz -r scripts/fascil_lib.py`` (or run that
script as a macro in the GUI): it registers the library "Fascil".
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any, Callable

LIB_NAME = "Fascil"


@dataclass(frozen=True)
class Param:
    name: str
    kind: str            # "int" | "double" | "string" | "bool"
    default: Any
    description: str
    choices: tuple = ()


@dataclass(frozen=True)
class PCellDef:
    name: str
    description: str
    params: tuple[Param, ...]
    generator: Callable[..., Any]     # (**params) -> Canvas
    schematic: Callable[..., str] | None = None   # (**params) -> CDL text, from params
    tags: tuple[str, ...] = field(default=())


#: name -> PCellDef; filled by the modules that define PCells
REGISTRY: dict[str, PCellDef] = {}


def register(pdef: PCellDef) -> PCellDef:
    if pdef.name in REGISTRY:
        raise ValueError(f"PCell '{pdef.name}' defined twice")
    REGISTRY[pdef.name] = pdef
    return pdef


def load_all() -> dict[str, PCellDef]:
    """Import every module that registers PCells."""
    import importlib

    from . import frames  # noqa: F401
    for mod in ("diffpair", "mirror", "pmosload", "resload", "guardring"):
        importlib.import_module(f"fascil.primitives.{mod}")
    importlib.import_module("fascil.cells.cml")
    importlib.import_module("fascil.cells.demux")
    importlib.import_module("fascil.cells.conv")
    importlib.import_module("fascil.cells.clkctl")
    importlib.import_module("fascil.cells.replica_bias")
    importlib.import_module("fascil.cmos.pcells")
    return REGISTRY
