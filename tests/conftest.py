import os
import sys
import uuid
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"
BUILD = Path(os.environ.get("FASCIL_BUILD", ROOT / "build"))

import pytest  # noqa: E402

# One id per pytest session, the same in every xdist worker (xdist sets it for them):
# batch DRC runs are shared within a session and never taken from an earlier one.
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex
BATCHES = BUILD / "ci" / "batches" / RUN_ID


def drc_batch(key: str, makers: dict) -> dict:
    """One kit DRC run over many layouts, once per session (file lock: parallel
    workers wait for the first), results by member.

    ``makers``: {member name: f(dir) -> fascil.verify.drc.Member} (each writes its
    layout into ``dir``, or returns a member for a GDS that exists).  Returns {member:
    {"clean", "summary", "violations", "problems", "markers", "gds", "topcell"}}; a
    member whose layout could not be made gets {"clean": False, "error": ...}.
    Layouts are under ``BATCHES/<key>/<member>/``, the run in ``BATCHES/<key>/run``."""
    import fcntl
    import json
    import traceback

    from fascil.verify.drc import run_drc_batch

    d = BATCHES / key
    d.mkdir(parents=True, exist_ok=True)
    out = d / "results.json"
    with open(d / "lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not out.is_file():
            members, res = [], {}
            for name, make in makers.items():
                try:
                    members.append(make(d / name))
                except Exception as exc:
                    res[name] = {"clean": False, "summary": f"layout not made: {exc!r}",
                                 "error": traceback.format_exc()}
            names = [m.name for m in members]
            if names != [n for n in makers if n not in res]:
                raise ValueError(f"member names {names} differ from the makers' keys")
            if members:
                print(f"\n[drc batch {key}: {len(members)} layouts, one kit run]",
                      flush=True)
                for name, r in run_drc_batch(members, run_dir=d / "run").items():
                    res[name] = {"clean": r.clean, "summary": r.summary(),
                                 "violations": dict(r.violations),
                                 "problems": r.problems, "markers": r.markers,
                                 "gds": str(next(m.gds for m in members if m.name == name)),
                                 "topcell": next(m.topcell for m in members
                                                 if m.name == name)}
            tmp = out.with_suffix(".tmp")
            tmp.write_text(json.dumps(res, indent=1))
            tmp.replace(out)
        return json.loads(out.read_text())


def in_batch(key: str):
    """Mark: the test reads batch ``key`` (pytest -n with --dist loadgroup keeps the
    tests of one batch on one worker, so none waits for another's kit run)."""
    return pytest.mark.xdist_group(f"drc_{key}")


def sim_group(cell: str, corner: str) -> str:
    """The xdist group of a cell's benches at a corner: the extracted bench
    (tests/test_cml_extracted.py) and the datasheet's regeneration of the same cell
    (tests/test_datasheet.py), which reads its waveform, run on one worker, in this
    order (test files in name order)."""
    return f"sim_{cell}_{corner}"


# ------------------------------------------------------------------ test order (pytest -n)
#: Rough seconds of the long tests on one quiet core (from `make test`'s --durations),
#: for ordering only: longest first, so that with `-n 2 --dist loadgroup
#: --no-loadscope-reorder` both workers stay busy to the end.  A batch group counts as
#: one unit (its tests run on one worker).  Unlisted tests count DEFAULT_WEIGHT.
WEIGHTS = [
    (r"^drc_cells$", 330),
    (r"^drc_res_ring$", 60),
    (r"^drc_primitives$", 50),
    (r"^drc_rowcells$", 35),
    # sim_<cell>_<corner>: the extracted bench (kpex at tt) and the datasheet row
    # (sim_group); from a `make test` on 8 cores
    # the one-cell command (tests/test_signoff.py): kpex RC and the functional bench
    # at tt and ss of the 750 uA rsil divider, one job
    (r"^signoff_div$", 440),
    (r"^signoff_sweep$", 200),
    (r"^signoff_buf$", 95),
    (r"^signoff_plant$", 75),
    (r"^sim_cml_div2_2000u_tt$", 450),
    (r"^sim_cml_(dff_1000u_rsil|demux12_500u)_tt$", 320),
    (r"^sim_cml_(dff_1000u_rsil|div2_iq_1000u|dff_1000u)_ss$", 260),
    (r"^sim_cml_(div2_iq_1000u|div2_1000u|dff_1000u)_tt$", 240),
    (r"^sim_cml_demux12_500u_ss$", 160),
    (r"^sim_.*_tt$", 80),
    (r"^sim_", 40),
    (r"test_template\.py::test_every_pcell_draws_in_klayout", 105),
    (r"test_damage_sim\.py::", 70),
    (r"test_block\.py::test_block_flow", 70),
    (r"test_gate_views\.py::test_arc_resimulated", 30),
]
DEFAULT_WEIGHT = 5


def _weight(key: str) -> float:
    import re
    for pat, w in WEIGHTS:
        if re.search(pat, key):
            return w
    return DEFAULT_WEIGHT


def pytest_collection_modifyitems(config, items):
    """Longest first; the tests of one batch group stay together, in their order."""
    units: dict = {}
    for it in items:
        m = it.get_closest_marker("xdist_group")
        key = (m.args[0] if m and m.args else m.kwargs.get("name")) if m else it.nodeid
        units.setdefault(key, []).append(it)
    order = sorted(units.items(), key=lambda kv: -_weight(kv[0]))
    items[:] = [it for _, group in order for it in group]


# ------------------------------------------------------------------ nothing skipped
#: tests reported skipped or xfailed in this session (seen by the controller process
#: under xdist): any such report fails the session.  "Not yet" lives in the unmet list
#: (spec/targets.toml, make unmet), never in a skip.
_SKIPPED: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped or hasattr(report, "wasxfail"):
        kind = "xfail" if hasattr(report, "wasxfail") else "skipped"
        _SKIPPED.append(f"{report.nodeid} ({kind})")


def pytest_sessionfinish(session, exitstatus):
    if _SKIPPED and os.environ.get("PYTEST_XDIST_WORKER") is None:
        print(f"\nFAILED: {len(_SKIPPED)} test(s) skipped or xfailed; nothing may be "
              "skipped (the unmet list holds what is not yet):", *_SKIPPED, sep="\n  ")
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
