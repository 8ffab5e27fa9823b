"""Fascil PCells for KLayout.

Each PCell is a thin :class:`pya.PCellDeclarationHelper` around a *generator*: a plain
function ``params -> fascil.layout.Canvas`` drawn with PDKMaster.  The generator also
checks the parameters (raising ``ValueError`` naming parameter and rule) so the same
checks run in KLayout, in the build and in the tests.

Every parameter is declared once, as a :class:`Param`: its type, default, unit and,
for a number, the range it may take (which may depend on the cell's other parameters,
e.g. the tail current on the load type) with the rule behind it.  :func:`validate`
checks a set of values against these declarations before anything is drawn: an
unknown name, a value of the wrong type or a value outside its range raises
:class:`ParamError`, naming the parameter, the range and the rule.  The KLayout dialog
shows the same unit, range and rule (``fascil.pcells.klayout_lib``).

Load the library in KLayout with ``klayout -zz -r scripts/fascil_lib.py`` (or run that
script as a macro in the GUI): it registers the library "Fascil".
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Any, Callable

LIB_NAME = "Fascil"
KINDS = ("int", "double", "string", "bool")


class ParamError(ValueError):
    """A parameter set a PCell refuses: unknown name, wrong type, outside its range."""


@dataclass(frozen=True)
class Limits:
    """The range of a numeric parameter for one set of the cell's other parameters."""
    lo: float | None
    hi: float | None
    rule: str
    #: the other parameters' values the range holds for, e.g. "res=rsil"
    given: str = ""

    def text(self, unit: str = "") -> str:
        u = f" {unit}" if unit else ""
        lo = "" if self.lo is None else f"{self.lo:g}"
        hi = "" if self.hi is None else f"{self.hi:g}"
        return f"{lo}..{hi}{u}"


@dataclass(frozen=True)
class Param:
    name: str
    kind: str            # "int" | "double" | "string" | "bool"
    default: Any
    description: str
    choices: tuple = ()
    unit: str = ""
    #: the range of a number given the cell's other values: values -> Limits
    limits: Callable[[dict], Limits] | None = None
    #: the widest range over every value of the other parameters (the dialog's
    #: minimum and maximum), and the text the dialog shows for it
    span: tuple[float, float] | None = None
    range_text: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"Param {self.name}: kind {self.kind!r} not one of {KINDS}")

    def label(self) -> str:
        """The dialog's text: description, range and unit."""
        extra = self.range_text or (" | ".join(map(str, self.choices)) if self.choices else "")
        unit = f", {self.unit}" if self.unit and not self.range_text else ""
        return f"{self.description} ({extra}{unit})" if extra else (
            f"{self.description} ({self.unit})" if self.unit else self.description)


@dataclass(frozen=True)
class PCellDef:
    name: str
    description: str
    params: tuple[Param, ...]
    generator: Callable[..., Any]     # (**params) -> Canvas
    schematic: Callable[..., str] | None = None   # (**params) -> CDL text, from params
    tags: tuple[str, ...] = field(default=())

    def param(self, name: str) -> Param:
        for p in self.params:
            if p.name == name:
                return p
        raise ParamError(self.unknown(name))

    def unknown(self, name: str) -> str:
        known = ", ".join(f"{p.name} ({p.kind}{', ' + p.unit if p.unit else ''})"
                          for p in self.params) or "none"
        return (f"{self.name}: unknown parameter {name!r}; its parameters: {known}")


#: name -> PCellDef; filled by the modules that define PCells
REGISTRY: dict[str, PCellDef] = {}


def register(pdef: PCellDef) -> PCellDef:
    if pdef.name in REGISTRY:
        raise ValueError(f"PCell '{pdef.name}' defined twice")
    REGISTRY[pdef.name] = pdef
    return pdef


_INT = re.compile(r"[+-]?\d+")
_TRUE, _FALSE = ("true", "yes", "1"), ("false", "no", "0")


def coerce(p: Param, value: Any, cell: str = "") -> Any:
    """``value`` as ``p``'s type (an int from ``750`` or ``"750"``, ...), else ParamError
    naming the parameter and the type."""
    where = f"{cell}: " if cell else ""
    unit = f" ({p.unit})" if p.unit else ""
    bad = ParamError(f"{where}{p.name}={value!r}: must be {'an' if p.kind == 'int' else 'a'} "
                     f"{dict(int='integer', double='number', string='text', bool='true/false')[p.kind]}"
                     f"{unit}")
    if p.kind == "int":
        if isinstance(value, bool):
            raise bad
        if isinstance(value, int):
            out = value
        elif isinstance(value, float) and value.is_integer():
            out = int(value)
        elif isinstance(value, str) and _INT.fullmatch(value.strip()):
            out = int(value.strip())
        else:
            raise bad
    elif p.kind == "double":
        if isinstance(value, bool):
            raise bad
        try:
            out = float(value)
        except (TypeError, ValueError):
            raise bad from None
        if out != out or out in (float("inf"), float("-inf")):
            raise bad
    elif p.kind == "bool":
        if isinstance(value, bool):
            out = value
        elif str(value).strip().lower() in _TRUE:
            out = True
        elif str(value).strip().lower() in _FALSE:
            out = False
        else:
            raise bad
    else:
        if not isinstance(value, str):
            raise bad
        out = value
    if p.choices and out not in p.choices:
        raise ParamError(f"{where}{p.name}={out!r}: must be one of "
                         f"{' | '.join(map(str, p.choices))}")
    return out


def out_of_range(p: Param, v: float, lim: Limits) -> str:
    """'' if ``v`` lies in ``lim``, else the message: which end, the range, the rule."""
    u = f" {p.unit}" if p.unit else ""
    if lim.lo is not None and v < lim.lo:
        side = f"below {lim.lo:g}{u}"
    elif lim.hi is not None and v > lim.hi:
        side = f"above {lim.hi:g}{u}"
    else:
        return ""
    given = f" for {lim.given}" if lim.given else ""
    return f"{p.name}={v:g}: {side}, outside its range {lim.text(p.unit)}{given}: {lim.rule}"


def range_states(pdef: PCellDef, values: dict) -> dict[str, tuple[bool, str]]:
    """Per ranged parameter: (outside its range?, the dialog's tooltip -- the message
    when outside, else the range's rule) for ``values`` as the dialog holds them."""
    out = {}
    for p in pdef.params:
        if p.limits is None:
            continue
        try:
            lim = p.limits(values)
            msg = out_of_range(p, float(values[p.name]), lim)
            out[p.name] = (bool(msg), msg or f"{p.label()}: {lim.rule}")
        except (TypeError, ValueError, KeyError) as exc:
            out[p.name] = (True, str(exc))
    return out


def validate(pdef: PCellDef | str, values: dict) -> dict:
    """Every parameter of ``pdef`` (defaults filled in), each checked and converted to
    its type; ParamError on an unknown name, a wrong type or a value outside the
    parameter's range (naming the parameter, the range and the rule).  Nothing is
    drawn: the generator's own checks follow when it runs."""
    if isinstance(pdef, str):
        reg = load_all()
        if pdef not in reg:
            raise ParamError(f"no PCell {pdef!r} in library {LIB_NAME}; PCells: "
                             f"{', '.join(sorted(reg))}")
        pdef = reg[pdef]
    names = {p.name for p in pdef.params}
    for k in values:
        if k not in names:
            raise ParamError(pdef.unknown(k))
    out = {p.name: coerce(p, values.get(p.name, p.default), pdef.name) for p in pdef.params}
    for p in pdef.params:
        if p.limits is None:
            continue
        lim = p.limits(out)
        v = out[p.name]
        msg = out_of_range(p, v, lim)
        if msg:
            raise ParamError(f"{pdef.name}: {msg}")
    return out


def parse_params(text: str) -> dict[str, str]:
    """``"i_tail_ua=750 res=rsil"`` (spaces or commas between) as a dict of strings;
    ParamError on a word without ``=`` or a name given twice.  :func:`validate` then
    checks names, types and ranges."""
    out: dict[str, str] = {}
    for word in re.split(r"[\s,]+", text.strip()):
        if not word:
            continue
        k, eq, v = word.partition("=")
        if not eq or not k:
            raise ParamError(f"{word!r}: parameters are written name=value "
                             f"(e.g. i_tail_ua=750 res=rsil)")
        if k in out:
            raise ParamError(f"parameter {k!r} given twice")
        out[k] = v
    return out


def load_all() -> dict[str, PCellDef]:
    """Import every module that registers PCells."""
    import importlib

    from . import frames  # noqa: F401
    for mod in ("diffpair", "mirror", "pmosload", "resload", "guardring"):
        importlib.import_module(f"fascil.primitives.{mod}")
    importlib.import_module("fascil.cells.cml")
    importlib.import_module("fascil.cells.demux")
    importlib.import_module("fascil.cells.conv")
    importlib.import_module("fascil.cells.clkctl")
    importlib.import_module("fascil.cells.replica_bias")
    importlib.import_module("fascil.cmos.pcells")
    return REGISTRY
