"""Fascil's command line.

    python -m fascil cell PCELL [name=value ...] [--name N] [--no-sweep] [--jobs N]

``cell``: build one current-mode cell at any size, sign it off and extract it
(:mod:`fascil.signoff`; ``make cell PCELL=... PARAMS="..."``).
"""
from __future__ import annotations

import sys

COMMANDS = {"cell": "fascil.signoff"}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(__doc__.strip(), file=sys.stderr)
        print(f"\ncommands: {', '.join(COMMANDS)}", file=sys.stderr)
        return 2
    import importlib
    return importlib.import_module(COMMANDS[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
