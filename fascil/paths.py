"""Where things are, found by one rule each: the repository, the build folder and the
process kit.  Standard library only, so that `.ci/run` and the tool check can use it
before any venv exists.

The kit is ``$PDK_ROOT/ihp-sg13g2`` (``PDK_ROOT`` defaults to ``/opt/pdk``).  Fascil
draws for this one kit; :func:`kit_dir` refuses any other name and a kit that is not
installed, naming what it looked for.
"""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
#: the one process kit Fascil draws for
KIT_NAME = "ihp-sg13g2"
DEFAULT_PDK_ROOT = Path("/opt/pdk")
#: files a usable kit install holds (relative to the kit folder)
KIT_MARKERS = ("libs.tech/klayout/tech/drc/run_drc.py",
               "libs.tech/klayout/tech/lvs/run_lvs.py",
               "libs.tech/ngspice/.spiceinit")


class KitError(RuntimeError):
    """The process kit asked for is not one Fascil supports, or is not installed."""


def pdk_root() -> Path:
    """``$PDK_ROOT``, else /opt/pdk."""
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_dir(name: str = KIT_NAME, root: Path | None = None) -> Path:
    """The folder of process kit ``name`` under ``root`` (default :func:`pdk_root`).
    Raises :class:`KitError` for a kit other than ``ihp-sg13g2`` or one that is missing
    or incomplete."""
    root = Path(root) if root is not None else pdk_root()
    if name != KIT_NAME:
        raise KitError(f"process kit {name!r} is not supported: Fascil draws for "
                       f"{KIT_NAME} only (looked under PDK_ROOT={root})")
    d = root / name
    if not d.is_dir():
        have = sorted(p.name for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
        raise KitError(f"process kit {name!r} not found: no folder {d} "
                       f"(PDK_ROOT={root} holds {have or 'nothing'}); set PDK_ROOT to the "
                       f"folder that holds {KIT_NAME}")
    missing = [m for m in KIT_MARKERS if not (d / m).is_file()]
    if missing:
        raise KitError(f"process kit {name!r} at {d} is incomplete: missing {missing}")
    return d


def klayout_env(env: dict | None = None) -> dict:
    """``env`` (default: this process's) with KLAYOUT_PYTHONPATH set for the klayout
    application: the py313 venv's site-packages (PDKMaster and the kit's tech package)
    and the repository (klayout ignores PYTHONPATH; the Makefile sets the same)."""
    site = ROOT / ".venvs" / "py313" / "lib" / "python3.13" / "site-packages"
    return dict(os.environ if env is None else env, KLAYOUT_PYTHONPATH=f"{site}:{ROOT}",
                PDK_ROOT=str(pdk_root()), PDK=KIT_NAME)


def build_dir() -> Path:
    """``$FASCIL_BUILD``, else <repo>/build."""
    return Path(os.environ.get("FASCIL_BUILD") or ROOT / "build")


def worker_id() -> str:
    """The pytest-xdist worker running this process ("gw0" ...), "main" outside
    xdist: run folders are keyed by it, so that no two workers write one folder."""
    return os.environ.get("PYTEST_XDIST_WORKER") or "main"
