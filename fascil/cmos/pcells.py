"""Registered PCells of the CMOS row cells (generators in :mod:`fascil.cmos.rowcells`)."""
from __future__ import annotations

from pathlib import Path

from ..pcells import Param, PCellDef, register
from .rowcells import rowcell

CDL_DIR = Path(__file__).resolve().parents[2] / "cdl"


def _check(kind: str, value: int, allowed: tuple[int, ...]):
    if value not in allowed:
        raise ValueError(f"{kind}={value}: row cells exist for {kind} in {allowed}")


def inv(drive: int = 1, name: str | None = None):
    _check("drive", drive, (1, 4))
    return rowcell(f"fascil_inv_x{drive}", name)


def buf(drive: int = 1, name: str | None = None):
    _check("drive", drive, (1, 4))
    return rowcell(f"fascil_buf_x{drive}", name)


def tiehi(name: str | None = None):
    return rowcell("fascil_tiehi", name)


def tielo(name: str | None = None):
    return rowcell("fascil_tielo", name)


def tap(name: str | None = None):
    return rowcell("fascil_tap", name)


def fill(sites: int = 1, name: str | None = None):
    _check("sites", sites, (1, 2, 4, 8))
    return rowcell(f"fascil_fill{sites}", name)


def dlatch(drive: int = 1, name: str | None = None):
    _check("drive", drive, (1,))
    return rowcell(f"fascil_dlatch_x{drive}", name)


def dff(drive: int = 1, name: str | None = None):
    _check("drive", drive, (1,))
    return rowcell(f"fascil_dff_x{drive}", name)


def _cdl(cell: str):
    def schematic(name: str | None = None, **_):
        return (CDL_DIR / f"{cell}.cdl").read_text()
    return schematic


def _cdl_drive(prefix: str, drives: tuple[int, ...] = (1, 4)):
    def schematic(drive: int = 1, name: str | None = None):
        _check("drive", drive, drives)
        return (CDL_DIR / f"{prefix}_x{drive}.cdl").read_text()
    return schematic


DRIVE = (Param("drive", "int", 1, "Drive strength (1 or 4)", choices=(1, 4)),)

register(PCellDef("inv", "CMOS row inverter (x1/x4) on the Fascil site", DRIVE, inv,
                  schematic=_cdl_drive("fascil_inv"),
                  tags=("rowcell",)))
register(PCellDef("buf", "CMOS row buffer (x1/x4) on the Fascil site", DRIVE, buf,
                  schematic=_cdl_drive("fascil_buf"),
                  tags=("rowcell",)))
register(PCellDef("dlatch", "CMOS row D-latch, transparent while CLK is high (Q follows D)",
                  (Param("drive", "int", 1, "Drive strength (1)", choices=(1,)),), dlatch,
                  schematic=_cdl_drive("fascil_dlatch", (1,)), tags=("rowcell",)))
register(PCellDef("dff", "CMOS row D flip-flop, positive edge (Q takes D as CLK rises)",
                  (Param("drive", "int", 1, "Drive strength (1)", choices=(1,)),), dff,
                  schematic=_cdl_drive("fascil_dff", (1,)), tags=("rowcell",)))
register(PCellDef("tiehi", "CMOS row tie-high cell", (), tiehi,
                  schematic=_cdl("fascil_tiehi"), tags=("rowcell",)))
register(PCellDef("tielo", "CMOS row tie-low cell", (), tielo,
                  schematic=_cdl("fascil_tielo"), tags=("rowcell",)))
register(PCellDef("tap", "Row tap cell: ptap to VSS, ntap to VDD", (), tap,
                  tags=("rowcell",)))
register(PCellDef("fill", "Row fill cell (1, 2, 4, 8 sites)",
                  (Param("sites", "int", 1, "Width in sites", choices=(1, 2, 4, 8)),), fill,
                  tags=("rowcell",)))
