"""Run one of the kit's KLayout runners (run_drc.py / run_lvs.py) in a run folder."""
from __future__ import annotations

import subprocess
import time
from pathlib import Path


def run_kit(cmd: list[str], run_dir: Path, log_name: str, timeout: float):
    """Run ``cmd`` in ``run_dir`` with its output in ``log_name``.
    Returns (return code or None on time-out, seconds, the log plus every *.log the
    runner left)."""
    log = run_dir / log_name
    t0 = time.monotonic()
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT,
                                  timeout=timeout, cwd=run_dir)
    except subprocess.TimeoutExpired:
        return None, time.monotonic() - t0, ""
    text = log.read_text(errors="replace")
    text += "".join(p.read_text(errors="replace") for p in sorted(run_dir.glob("*.log")))
    return proc.returncode, time.monotonic() - t0, text
