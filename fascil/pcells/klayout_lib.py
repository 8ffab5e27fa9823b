"""Register the Fascil PCells as a KLayout library (runs inside the klayout app).

KLayout's own ``pya`` is used; PDKMaster and c4m-pdk-ihpsg13g2 come from the venv that
KLAYOUT_PYTHONPATH points at (see the Makefile).

The dialog shows each parameter as declared in :class:`fascil.pcells.Param`: its
description with its range (per load type where the range depends on it) or its
choices, its unit, the widest range as the field's minimum and maximum, and the rule
behind the range as the tooltip.  A value outside the range for the other parameters'
values gets the error icon and the message as its tooltip; producing the cell then
raises the same :class:`fascil.pcells.ParamError` (KLayout shows it in place of the
cell, which stays empty).
"""
from __future__ import annotations

import pya

from . import LIB_NAME, load_all, range_states, validate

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
                kw = {"default": p.default, "tooltip": p.label()}
                if p.unit:
                    kw["unit"] = p.unit
                if p.choices:
                    kw["choices"] = [(str(c), c) for c in p.choices]
                elif p.span:
                    kw["min_value"], kw["max_value"] = p.span
                if p.limits is not None:
                    kw["tooltip"] = f"{p.label()}: {p.limits(self._defaults()).rule}"
                self.param(p.name, _TYPES[p.kind], p.label(), **kw)

        @staticmethod
        def _defaults() -> dict:
            return {p.name: p.default for p in pdef.params}

        def callback_impl(self, name):
            values = {p.name: getattr(self, p.name).value for p in pdef.params}
            for pname, (bad, tip) in range_states(pdef, values).items():
                st = getattr(self, pname)
                st.icon = pya.PCellParameterState.ErrorIcon if bad else \
                    pya.PCellParameterState.NoIcon
                st.tooltip = tip

        def display_text_impl(self):
            args = ", ".join(f"{p.name}={getattr(self, p.name)}" for p in pdef.params)
            return f"{pdef.name}({args})"

        def produce_impl(self):
            from pdkmaster.io.klayout import export2db
            from .. import tech as t
            from ..layout import insert_gds_extra, merge_cell_shapes

            # ParamError / ValueError on a bad parameter: nothing is drawn
            values = validate(pdef, {p.name: getattr(self, p.name) for p in pdef.params})
            cv = pdef.generator(**values)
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
