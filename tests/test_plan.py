"""The catalogue's stage plans (fascil.sizing.catalogue): every current-mode cell is
drawn from one plan whose sizes are its hand-written CDL's, sizing flows one way (the
cells import only the plan and the catalogue; the sizing imports no cell), and a
request outside the catalogue is refused with the limit named."""
from __future__ import annotations

import ast
import dataclasses
import re
from pathlib import Path

import pytest

from fascil.catalog import CELLS, ROOT
from fascil.cells import cml
from fascil.cells import replica_bias as rb
from fascil.sizing import catalogue, tailfit, tailtable
from fascil.sizing.errors import SizingError
from fascil.template.stage import FINGER_CAP, load_width

# --- (a) the plan's sizes are the CDL's --------------------------------------------------
#: CDL device name -> the plan field it is, per kind of stage
BUF_ROLES = {"M1": "m_switch", "M2": "m_switch", "MT": "m_tail", "RP": "load", "RN": "load"}
LATCH_ROLES = {"M1": "m_switch", "M2": "m_switch", "M3": "m_latch", "M4": "m_latch",
               "M5": "m_clk", "M6": "m_clk", "RP": "load", "RN": "load"}
#: selector / phase shifter / bit rotator: the latch row with a second input pair in
#: place of the latching pair, each pair on its own switched tail
TWO_PAIR_ROLES = {"M1": "m_switch", "M2": "m_switch", "M3": "m_switch", "M4": "m_switch",
                  "M5": "m_clk", "M6": "m_clk", "RP": "load", "RN": "load"}
MS = ("M", "S")
#: pcell -> (family, stage suffixes of the CDL's device names, roles)
PLANNED = {
    "cml_buf": ("buf", ("",), BUF_ROLES),
    "cmos2cml": ("buf", ("",), BUF_ROLES),
    "cml_dlatch": ("latch", ("",), LATCH_ROLES),
    "cml_dff": ("latch", MS, LATCH_ROLES),
    "cml_div2": ("latch", MS, LATCH_ROLES),
    "cml_div2_iq": ("latch", MS, LATCH_ROLES),
    "cml_demux12": ("latch", ("A1", "A2", "B1", "B2", "B3"), LATCH_ROLES),
    "cml_sel": ("latch", ("",), TWO_PAIR_ROLES),
    "cml_phase": ("latch", ("",), TWO_PAIR_ROLES),
    "cml_xor": ("latch", ("",), TWO_PAIR_ROLES),
    # the replica: the buffer's plan divided by k (test_replica_is_the_plan_over_k)
    "cml_replica_bias": ("buf", (), {}),
}
#: current-mode catalogue cells not drawn from a stage plan, and why
NOT_PLANNED = {
    "cml2cmos_da": "the converters' amplifier: fixed sizes (fascil.cells.conv.AMP), no tail "
                   "current parameter",
    "cml2cmos_sb": "the converters' amplifier: fixed sizes (fascil.cells.conv.AMP), no tail "
                   "current parameter",
}
CURRENT_MODE = [e for e in CELLS if e.pcell.startswith(("cml", "cmos2cml"))]
PLANNED_CELLS = [e for e in CURRENT_MODE if e.pcell in PLANNED]


def _cdl(path: Path) -> dict:
    """Device name -> ("mos", model, w, l, ng) or ("res", kind, w, l) of a CDL."""
    out = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"^(M\w+)\s.*\s(sg13_lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", ln)
        if m:
            out[m.group(1)] = ("mos", m.group(2), float(m.group(3)), float(m.group(4)),
                               int(m.group(5)))
        m = re.match(r"^(R\w+)\s.*\s(rppd|rsil)\s+w=([\d.]+)u\s+l=([\d.]+)u", ln)
        if m:
            out[m.group(1)] = ("res", m.group(2), float(m.group(3)), float(m.group(4)))
    return out


def _plan_of(entry):
    family = PLANNED[entry.pcell][0]
    return catalogue.plan(entry.params["i_tail_ua"] * 1e-6, entry.params.get("res", "rppd"),
                          family)


def _want(plan, field: str) -> tuple:
    if field == "load":
        ld = plan.load            # the CDL writes each load as one resistor of all segments
        return ("res", ld.kind, ld.w, round(ld.l * ld.segments, 6))
    m = getattr(plan, field)
    return ("mos", "sg13_lv_nmos", m.w, m.l, m.ng)


def _same(got: tuple, want: tuple) -> bool:
    return len(got) == len(want) and all(
        g == pytest.approx(w, abs=1e-6) if isinstance(w, float) else g == w
        for g, w in zip(got, want))


def test_every_current_mode_cell_is_planned_or_says_why():
    """A new current-mode cell must name its plan (PLANNED) or why it has none."""
    names = {e.pcell for e in CURRENT_MODE}
    assert names == set(PLANNED) | set(NOT_PLANNED), names ^ (set(PLANNED) | set(NOT_PLANNED))
    assert not set(PLANNED) & set(NOT_PLANNED)


@pytest.mark.parametrize("entry", [e for e in PLANNED_CELLS if PLANNED[e.pcell][2]],
                         ids=lambda e: e.name)
def test_plan_sizes_are_the_cdl_sizes(entry):
    """Pair(s), tail(s) and loads of every stage of the cell's CDL are the plan's."""
    plan = _plan_of(entry)
    _family, stages, roles = PLANNED[entry.pcell]
    got = _cdl(entry.cdl_path)
    want = {f"{dev}{s}": _want(plan, field) for s in stages for dev, field in roles.items()}
    missing = sorted(set(want) - set(got))
    assert not missing, f"{entry.cdl}: no device {missing}"
    wrong = {k: (got[k], want[k]) for k in want if not _same(got[k], want[k])}
    assert not wrong, f"{entry.cdl}: (CDL, plan) differ: {wrong}"


def test_replica_is_the_plan_over_k():
    """The replica bias: its tail and switches are the buffer plan's fingers divided by
    k, each of its loads k strips of the plan's load."""
    e = next(e for e in PLANNED_CELLS if e.pcell == "cml_replica_bias")
    plan = _plan_of(e)
    k, _dev = rb.replica_ratio(e.params["i_tail_ua"])
    got = _cdl(e.cdl_path)
    sw, tail, ld = plan.m_switch, plan.m_tail, plan.load
    assert ld.segments == 1
    want = {"MRT": ("mos", "sg13_lv_nmos", round(tail.wf * tail.ng / k, 6), tail.l, tail.ng // k),
            "MSN": ("mos", "sg13_lv_nmos", round(sw.wf * sw.ng / k, 6), sw.l, sw.ng // k),
            "MSF": ("mos", "sg13_lv_nmos", round(sw.wf * sw.ng / k, 6), sw.l, sw.ng // k)}
    want.update({f"R{ab}{j}": ("res", ld.kind, ld.w, ld.l) for ab in "AB"
                 for j in range(1, k + 1)})
    wrong = {n: (got.get(n), w) for n, w in want.items()
             if n not in got or not _same(got[n], w)}
    assert not wrong, wrong
    assert not [n for n in got if re.fullmatch(r"R[AB]\d+", n) and n not in want]


def test_comparison_fails_on_a_changed_size():
    """The CDL comparison is not blind: one finger more in the plan's tail is caught."""
    e = next(e for e in PLANNED_CELLS if e.name == "cml_buf_1000u")
    plan = _plan_of(e)
    t = plan.m_tail
    other = dataclasses.replace(plan, m_tail=dataclasses.replace(t, w=t.w + t.wf, ng=t.ng + 1))
    got = _cdl(e.cdl_path)["MT"]
    assert _same(got, _want(plan, "m_tail"))
    assert not _same(got, _want(other, "m_tail"))


@pytest.mark.parametrize("entry", PLANNED_CELLS, ids=lambda e: e.name)
def test_cells_draw_the_catalogue_plan(entry):
    """The plan a cell's entry point asks for (fascil.cells.cml.stage_plan: the
    template-checked finger cap and the load width as inputs) is the catalogue's."""
    family = PLANNED[entry.pcell][0]
    i, res = entry.params["i_tail_ua"] * 1e-6, entry.params.get("res", "rppd")
    assert cml.stage_plan(i, res, family) == catalogue.plan(i, res, family)


def test_drawn_cell_carries_its_plan():
    """The buffer's PCell draws from the plan and keeps it on the cell."""
    cv = cml.cml_buf(500)
    assert cv.cell.plan == catalogue.plan(500e-6, "rppd", "buf")
    assert cv.cell.devices == cml.Devices.of(cv.cell.plan)


# --- the plans' own consistency ----------------------------------------------------------
@pytest.mark.parametrize("res", catalogue.RES_KINDS)
@pytest.mark.parametrize("family", catalogue.FAMILIES)
def test_plan_is_one_row_of_one_finger_width(res, family):
    """Every device of a row at one finger width within the family's cap; the load
    gives the load type's swing at I_tail; levels and bias from the one sizing."""
    p = catalogue.plan(1e-3, res, family)
    clocked = family == "latch"
    tail = p.m_clk if clocked else p.m_tail
    assert p.topology == ("clocked_tail" if clocked else "buffer")
    if clocked:
        assert p.m_latch == p.m_switch and p.m_tail is None
    else:
        assert p.m_latch is None and p.m_clk is None
    assert tail.wf == pytest.approx(p.m_switch.wf, abs=1e-9)
    assert p.m_switch.wf <= FINGER_CAP[family] + 1e-9
    assert p.load.r * p.i_tail == pytest.approx(catalogue.SWING[res][0], rel=0.01)
    lv = p.levels["tt"]
    assert lv.data_high - lv.data_low == pytest.approx(p.v_sw)
    if clocked:
        v_clk = catalogue.SWING[res][1] or p.v_sw
        assert lv.clock_high == p.bias.vbias_tt
        assert lv.clock_high - lv.clock_low == pytest.approx(v_clk)
    else:
        assert lv.clock_high is None and lv.clock_low is None
    assert p.branch.i_ma == pytest.approx(1.0)
    s = catalogue.sized(1e-3, res, family)
    assert (s.bias, s.load, s.levels) == (p.bias, p.load, p.levels)
    assert p.m_switch.w >= s.m_switch.w - 1e-9       # re-fingering keeps W or more


def test_catalogue_range_is_the_fit_and_holds_the_pcells():
    """One tail range per load type: the fit grid's ends, the fit table's, and the
    PCells' ranges (the layout's limits) inside it."""
    for res, (lo, hi) in catalogue.TAIL_UA.items():
        assert (tailfit.GRID_UA[res][0], tailfit.GRID_UA[res][-1]) == (lo, hi)
        ua, _k = tailtable.load()[res]
        assert (ua[0], ua[-1]) == (lo, hi)
        plo, phi = cml.tail_range(res)
        assert lo <= plo and phi <= hi, (res, plo, phi)


# --- (c) requests outside the catalogue ----------------------------------------------------
def test_bad_load_type_is_refused():
    with pytest.raises(SizingError, match=r"res='rhigh': must be one of rppd \| rsil"):
        catalogue.plan(1e-3, "rhigh")
    with pytest.raises(SizingError, match=r"res='rhigh': must be one of rppd \| rsil"):
        catalogue.stage_plan(1e-3, "rhigh", clocked=False, max_wf=2.4, load_w=1.0)


def test_bad_family_is_refused():
    with pytest.raises(SizingError, match=r"family='mux': one of buf, latch"):
        catalogue.plan(1e-3, "rppd", "mux")


@pytest.mark.parametrize("family", catalogue.FAMILIES)
@pytest.mark.parametrize("res", catalogue.RES_KINDS)
def test_tail_range_ends_accepted_one_ua_past_refused(res, family):
    lo, hi = catalogue.TAIL_UA[res]
    for ua in (lo, hi):
        assert catalogue.plan(ua * 1e-6, res, family).i_tail == pytest.approx(ua * 1e-6)
    with pytest.raises(SizingError, match=rf"i_tail={lo - 1:g} uA: below {lo} uA, the lower "
                                          rf"end of the catalogue's {res} tail range"):
        catalogue.plan((lo - 1) * 1e-6, res, family)
    with pytest.raises(SizingError, match=rf"i_tail={hi + 1:g} uA: above {hi} uA, the upper "
                                          rf"end of the catalogue's {res} tail range"):
        catalogue.plan((hi + 1) * 1e-6, res, family)


def test_stage_plan_refuses_past_the_range_with_its_own_inputs():
    """The entry the cells use, with the layout limits as inputs, keeps the same range."""
    def at(ua):
        return catalogue.stage_plan(ua * 1e-6, "rppd", clocked=True, max_wf=0.95,
                                    load_w=load_width(ua * 1e-6, "rppd"))

    assert at(2000).m_switch.wf <= 0.95 and at(200).m_switch.wf <= 0.95
    with pytest.raises(SizingError, match="above 2000 uA"):
        at(2001)
    with pytest.raises(SizingError, match="below 200 uA"):
        at(199)


# --- (b) sizing flows one way --------------------------------------------------------------
PKG = ROOT / "fascil"
#: what the drawing code may import of the sizing
CELLS_MAY = {"fascil.sizing.plan", "fascil.sizing.catalogue"}


def _module_of(path: Path) -> str:
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(source: str, module: str, is_package: bool = False) -> set[str]:
    """Every module (or ``module:name`` for a name taken from a package) ``source``
    imports, at any depth (function-level imports and ``importlib.import_module``
    of a literal too), relative imports resolved against ``module``."""
    pkg = module.split(".") if is_package else module.split(".")[:-1]
    out = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = ".".join(pkg[:len(pkg) - node.level + 1]
                                + ([node.module] if node.module else []))
            else:
                base = node.module
            for a in node.names:
                sub = PKG.parent / Path(*f"{base}.{a.name}".split("."))
                if sub.with_suffix(".py").is_file() or (sub / "__init__.py").is_file():
                    out.add(f"{base}.{a.name}")
                else:
                    out.add(f"{base}:{a.name}")
        elif (isinstance(node, ast.Call) and node.args
              and isinstance(node.args[0], ast.Constant) and isinstance(node.args[0].value, str)
              and (getattr(node.func, "attr", None) == "import_module"
                   or getattr(node.func, "id", None) in ("import_module", "__import__"))):
            out.add(node.args[0].value)
    return out


def cells_violations(source: str, module: str, is_package: bool = False) -> list[str]:
    """Sizing imports of a module under fascil/cells other than the plan and the
    catalogue (size_cml, fascil.sizing.method, fascil.sizing.tailfit, ...)."""
    return sorted(m for m in imports(source, module, is_package)
                  if m.split(":")[0].startswith("fascil.sizing")
                  and m.split(":")[0] not in CELLS_MAY)


def sizing_violations(source: str, module: str, is_package: bool = False) -> list[str]:
    """Imports of the drawing code (fascil.cells) by a module under fascil/sizing."""
    return sorted(m for m in imports(source, module, is_package)
                  if m.split(":")[0] == "fascil.cells" or m.startswith("fascil.cells."))


def _sources(folder: str):
    for p in sorted((PKG / folder).rglob("*.py")):
        yield p, p.read_text(), _module_of(p), p.name == "__init__.py"


def test_cells_import_only_the_plan_and_the_catalogue():
    bad = {str(p.relative_to(ROOT)): v for p, src, mod, pkg in _sources("cells")
           if (v := cells_violations(src, mod, pkg))}
    assert not bad, f"fascil/cells sizes itself: {bad}"


def test_sizing_imports_no_cells():
    bad = {str(p.relative_to(ROOT)): v for p, src, mod, pkg in _sources("sizing")
           if (v := sizing_violations(src, mod, pkg))}
    assert not bad, f"fascil/sizing imports the drawing code: {bad}"


@pytest.mark.parametrize("line, bad", [
    ("from ..sizing import size_cml", True),
    ("from ..sizing.method import MosSize", True),
    ("from ..sizing.tailfit import tail_fingers", True),
    ("def f():\n    from ..sizing import tailtable\n", True),
    ("import fascil.sizing.method", True),
    ("from ..sizing import catalogue", False),
    ("from ..sizing.plan import MosSize, StagePlan", False),
    ("from ..sizing.catalogue import SWING", False),
    ("from ..template.stage import load_width", False),
])
def test_cells_check_catches_what_it_should(line, bad):
    """The check itself: each forbidden import, at module or function level, is named;
    the plan, the catalogue and the template facts pass."""
    assert bool(cells_violations(line, "fascil.cells.x")) is bad, line


@pytest.mark.parametrize("line, bad", [
    ("from ..cells import cml", True),
    ("def f():\n    from ..cells.cml import load_width\n", True),
    ("import fascil.cells.cml", True),
    ("from fascil import cells", True),
    ("importlib.import_module('fascil.cells.cml')", True),
    ("from ..template.stage import FINGER_CAP, load_width", False),
    ("from . import catalogue", False),
])
def test_sizing_check_catches_what_it_should(line, bad):
    assert bool(sizing_violations(line, "fascil.sizing.x")) is bad, line
