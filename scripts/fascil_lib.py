"""Register the Fascil PCell library in KLayout.

    KLAYOUT_PYTHONPATH=.venvs/py313/lib/python3.13/site-packages:$PWD \
        klayout -zz -r scripts/fascil_lib.py          # batch: lists the PCells
    ... klayout -e -rm scripts/fascil_lib.py          # GUI: library "Fascil" appears
"""
import pya

from fascil.pcells.klayout_lib import register_library

lib = register_library()
names = [lib.layout().pcell_declaration(i).name() for i in lib.layout().pcell_ids()]
print(f"library {lib.name()}: {len(names)} PCells: {', '.join(sorted(names))}")
