"""Kit DRC driver: IHP's run_drc.py with --no_density, every other rule on.

A cell passes only when the run finished normally, left its report, logged no
exception and the report holds zero violations.  A crashed run, a run that logged a
traceback or left no .lyrdb is a failure, whatever the kit's summary line said.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ._kit import run_kit

#: The only switches passed to run_drc.py besides path/run_dir/topcell.  Never add
#: --disable_extra_rules, --no_feol, --no_beol, --no_offgrid ... (they skip rules).
DRC_SWITCHES = ("--no_density",)

# Log lines that mean the run went wrong even if the process exited 0.
_BAD_LOG = re.compile(
    r"Traceback|\bERROR\b|[Ee]xception|Segmentation fault|signal 11|core dumped|"
    r"has died|Killed"
)
# ERROR lines the kit prints when it found rule violations (a normal outcome).
_VIOLATION_BANNER = re.compile(r"={20,}|DRC Check Failed: Violations were detected|Violated rules are")


@dataclass
class DrcResult:
    gds: Path
    topcell: str | None
    violations: Counter = field(default_factory=Counter)
    problems: list[str] = field(default_factory=list)  # run failures (not rule hits)
    run_dir: Path | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.problems and sum(self.violations.values()) == 0

    @property
    def count(self) -> int:
        return sum(self.violations.values())

    def summary(self) -> str:
        if self.problems:
            return "FAILED RUN: " + "; ".join(self.problems)
        if not self.violations:
            return "clean"
        return ", ".join(f"{r}:{n}" for r, n in sorted(self.violations.items()))


def parse_lyrdb(path: Path) -> Counter:
    """Violations by rule name from a KLayout report database."""
    root = ET.parse(path).getroot()
    found: Counter = Counter()
    items = root.find("items")
    if items is None:
        return found
    for item in items.findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        found[cat] += 1
    return found


#: KLayout threads per run.  run_drc.py takes them from --density_thr (not a rule
#: switch: it sets the deck's threads() for every table).  One thread: our runs go in
#: parallel anyway, and KLayout 0.30.8 has crashed (signal 11 in DeepShapeStore's
#: destructor at exit) on multi-threaded runs here.
DRC_THREADS = 1


def run_drc(gds: Path | str, *, run_dir: Path | str, topcell: str | None = None,
            mp: int = 1, timeout: float = 1800.0, threads: int = DRC_THREADS) -> DrcResult:
    """Run the kit DRC deck on ``gds`` and return violations by rule."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [tech.KIT_PYTHON, str(tech.RUN_DRC), f"--path={gds}", f"--run_dir={run_dir}",
           *DRC_SWITCHES]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    if mp > 1:
        cmd.append(f"--mp={mp}")
    cmd.append(f"--density_thr={threads}")
    res = DrcResult(gds=gds, topcell=topcell, run_dir=run_dir)
    rc, res.seconds, text = run_kit(cmd, run_dir, "run_drc.out", timeout)
    if rc is None:
        res.problems.append(f"timed out after {timeout:.0f} s")
        return res
    bad = [ln for ln in text.splitlines()
           if _BAD_LOG.search(ln) and not _VIOLATION_BANNER.search(ln)]
    if bad:
        res.problems.append(f"log says: {bad[0].strip()[:160]}")
    found_violations = "Violations were detected" in text
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        res.problems.append("no .lyrdb report written")
    for rep in reports:
        try:
            res.violations.update(parse_lyrdb(rep))
        except ET.ParseError as exc:
            res.problems.append(f"unreadable report {rep.name}: {exc}")
    # Exit code 1 is how the kit reports violations; anything else non-zero, or a
    # non-zero exit without violations in the report, is a broken run.
    if rc != 0 and not (rc == 1 and found_violations
                                     and res.count > 0):
        res.problems.append(f"run_drc.py exit code {rc}")
    if rc == 0 and res.count > 0:
        res.problems.append("kit reported success but its report holds violations")
    return res
