"""Register the Fascil PCells as a KLayout library (runs inside the klayout app).

KLayout's own ``pya`` is used; PDKMaster and c4m-pdk-ihpsg13g2 come from the venv that
KLAYOUT_PYTHONPATH points at (see the Makefile).
"""
from __future__ import annotations

import pya

from . import LIB_NAME, load_all

_TYPES = {
    "int": pya.PCellParameterDeclaration.TypeInt,
    "double": pya.PCellParameterDeclaration.TypeDouble,
    "string": pya.PCellParameterDeclaration.TypeString,
    "bool": pya.PCellParameterDeclaration.TypeBoolean,
}


def _make_class(pdef):
    class _PCell(pya.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            for p in pdef.params:
                kw = {"default": p.default}
                if p.choices:
                    kw["choices"] = [(str(c), c) for c in p.choices]
                self.param(p.name, _TYPES[p.kind], p.description, **kw)

        def display_text_impl(self):
            args = ", ".join(f"{p.name}={getattr(self, p.name)}" for p in pdef.params)
            return f"{pdef.name}({args})"

        def produce_impl(self):
            from pdkmaster.io.klayout import export2db
            from .. import tech as t
            from ..layout import insert_gds_extra, merge_cell_shapes

            values = {p.name: getattr(self, p.name) for p in pdef.params}
            cv = pdef.generator(**values)   # raises ValueError on a bad parameter
            export2db(cv.cell.layout, pya_cell=self.cell, gds_layers=t.gds_layers,
                      textgds_layers=t.textgds_layers, add_pin_label=True)
            insert_gds_extra(self.layout, self.cell, cv.cell)
            merge_cell_shapes(self.cell)

    _PCell.__name__ = f"PCell_{pdef.name}"
    return _PCell


class FascilLibrary(pya.Library):
    def __init__(self):
        self.description = "Fascil current-mode (SCFL/CML) cells for IHP SG13G2"
        for name, pdef in load_all().items():
            self.layout().register_pcell(name, _make_class(pdef)())
        self.register(LIB_NAME)


def register_library() -> "FascilLibrary":
    return FascilLibrary()
