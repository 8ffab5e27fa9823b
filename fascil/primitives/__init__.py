"""Fascil primitive PCells: single devices (or matched pairs), each drawn alone inside
its own contacted guard ring (:mod:`.guardring`), with a schematic written from the
parameters for the kit LVS.

Import a module to register its PCell(s) in :data:`fascil.pcells.REGISTRY`:
``fascil.primitives.guardring`` (``guardring``), ``fascil.primitives.resload``
(``resload``).
"""
