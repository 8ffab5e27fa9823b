"""Numbered progress lines of long runs whose simulations go on in parallel threads
(`make datasheet`, `make eye`): one line per finished simulation, never interleaved."""
from __future__ import annotations

import threading


class Progress:
    """``progress(msg)`` prints ``[  n] msg`` with a running count ``n`` (``width``
    digits), one whole line at a time whatever thread calls it."""

    def __init__(self, width: int = 4):
        self.width = width
        self.count = 0
        self._lock = threading.Lock()

    def __call__(self, msg: str) -> None:
        with self._lock:
            self.count += 1
            print(f"[{self.count:{self.width}d}] {msg}", flush=True)
