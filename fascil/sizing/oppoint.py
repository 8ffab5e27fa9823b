"""DC operating points of the sized cells from fresh ngspice runs, the
saturation check, and the report ``reports/op_point.md`` (``make op``).

Cells (pre-layout, kit models, pre_layout=1):

* CML buffer (DUT ``B``), driven by an identical buffer (``D``) so its input
  levels are those a real previous stage delivers at the corner; states
  IN=1 and IN=0.
* Clocked-tail SCFL D-latch (``L``), data driven by a buffer (``D``),
  clock high = V(nbias) and clock low = V(nbias) - V_clk; states
  track (CLK=1, D=1) and hold (CLK=0, D=0, Q held at 1 by ``.nodeset``).
* Reference three-level latch (``T``, data pair on clock pair on tail) swept
  over the clock high level, to show why it was not chosen.

Every conducting device (I_D > 10 % of I_tail) and the mirror reference
must be saturated (VDS > VDSAT, PSP ``vdss``); a device that is not is
flagged in the report and by :func:`violations`.
"""

from __future__ import annotations

import sys
import time
from dataclasses import dataclass, field

import numpy as np

from ..sim import decks
from ..sim.ngspice import CORNERS, REPO, Corner, run_many
from . import nmos_table
from .errors import SizingError
from .method import CmlSizes, size_cml

REPORT = REPO / "reports" / "op_point.md"
MUST_SAT_FRACTION = 0.10     # conducting devices: I_D > 10 % of I_tail
OFF_FRACTION = 1e-3          # below this fraction of I_tail a device is "off"

#: Variants in the report: size_cml arguments.  rsil runs at a lower swing:
#: its +3100 ppm/K and the res_wcs sheet push the ss swing up by ~1.5x, and
#: 0.3 V is then beyond the ss headroom (SizingError, see docs/sizing.md).
VARIANTS = (
    dict(i_tail=0.5e-3, v_sw=0.30, gain=1.5, res_type="rppd"),
    dict(i_tail=1.0e-3, v_sw=0.30, gain=1.5, res_type="rppd"),
    dict(i_tail=2.0e-3, v_sw=0.30, gain=1.5, res_type="rppd"),
    dict(i_tail=1.0e-3, v_sw=0.25, gain=1.5, res_type="rsil", v_clk=0.30),
)

#: Requests shown as rejected in the report (the rsil variant above uses 0.25 V).
REJECTED = (
    dict(i_tail=1.0e-3, v_sw=0.30, gain=1.5, res_type="rsil"),
)

ROLES = {
    "XMB1": "input pair +", "XMB2": "input pair -", "XMB3": "tail",
    "XML1": "sampling pair (D)", "XML2": "sampling pair (DB)",
    "XML3": "latching pair (Q)", "XML4": "latching pair (QB)",
    "XML5": "clocked tail (CLK)", "XML6": "clocked tail (CLKB)",
    "XMREF": "mirror reference",
}


@dataclass
class DevOp:
    name: str
    role: str
    vgs: float
    vds: float
    vsb: float
    vdsat: float
    vth: float
    ids: float
    must_sat: bool

    @property
    def margin(self) -> float:
        return self.vds - self.vdsat

    def region(self, i_tail: float) -> str:
        if self.ids < OFF_FRACTION * i_tail:
            return "off"
        return "sat" if self.vds >= self.vdsat else "lin"

    @property
    def violation(self) -> bool:
        return self.must_sat and self.margin < 0


@dataclass
class CellOp:
    cell: str
    state: str
    corner: Corner
    sizes: CmlSizes
    devs: list[DevOp]
    nodes: dict
    out_high: float
    out_low: float
    budget: str
    extra: dict = field(default_factory=dict)

    @property
    def swing(self) -> float:
        return self.out_high - self.out_low

    @property
    def tail_current(self) -> float:
        return sum(d.ids for d in self.devs if "tail" in d.role)


# --------------------------------------------------------------------------
def _levels(c: Corner, sz: CmlSizes) -> tuple[float, float]:
    return c.vdd, c.vdd - sz.v_sw


def _buffer_job(sz: CmlSizes, c: Corner, state: str, tag: str):
    hi, lo = _levels(c, sz)
    a, b = (hi, lo) if state == "IN=1" else (lo, hi)
    devs = (decks.bias_net(sz)
            + decks.buffer_net(sz, "D", "dp", "dn", "inp", "inn")
            + decks.buffer_net(sz, "B", "inp", "inn", "outp", "outn"))
    srcs = [f"Vdp dp 0 dc {a:.6g}", f"Vdn dn 0 dc {b:.6g}"]
    mn = ["XMB1", "XMB2", "XMB3", "XMREF"]
    nodes = ["vdd", "inp", "inn", "outp", "outn", "ba", "nbias"] + \
        (["nref"] if sz.r_ref is not None else [])
    deck, vec = decks.cell_deck(f"CML buffer {state}", c, devs, srcs, mn, nodes)
    meta = dict(cell="buffer", state=state, corner=c, mn=mn, nodes=nodes, vec=vec,
                devs=[d for d in devs if isinstance(d, decks.M)],
                out=("outp", "outn"))
    return (deck, f"op/{tag}/buffer_{state.replace('=', '')}_{c.name}"), meta


LATCH_STATES = ("track (CLK=1, D=1)", "hold (CLK=0, D=0, Q=1)")


def _latch_job(sz: CmlSizes, c: Corner, tag: str):
    """Both latch states from one DC continuation sweep of a control
    voltage s: s 0->1 moves the clock from track to hold with D=1, s 1->2
    then moves D to 0 while holding.  Point s=0 is the track state, s=2 the
    hold state reached from it (so the stored Q=1 is the one the latch
    keeps, not a guess of the solver)."""
    hi, lo = _levels(c, sz)
    vclk = sz.v_clk_high - sz.v_clk_low
    devs = (decks.bias_net(sz)
            + decks.buffer_net(sz, "D", "dp", "dn", "d", "db")
            + decks.latch_net(sz, "L"))
    x = "min(V(s),1)"            # clock: 0 track -> 1 hold
    y = "max(V(s)-1,0)"          # data:  0 D=1   -> 1 D=0
    srcs = ["Vs s 0 dc 0",
            f"Bdp dp 0 V={hi:.6g}-{y}*{hi - lo:.6g}",
            f"Bdn dn 0 V={lo:.6g}+{y}*{hi - lo:.6g}",
            f"Bclk clk 0 V=V(nbias)-{x}*{vclk:.6g}",
            f"Bclkb clkb 0 V=V(nbias)-(1-{x})*{vclk:.6g}"]
    mn = ["XML1", "XML2", "XML3", "XML4", "XML5", "XML6", "XMREF"]
    nodes = ["vdd", "d", "db", "clk", "clkb", "q", "qb", "la1", "la2", "nbias"] + \
        (["nref"] if sz.r_ref is not None else [])
    deck, vec = decks.cell_deck("clocked-tail SCFL D-latch, track -> hold", c,
                                devs, srcs, mn, nodes,
                                analysis="dc Vs 0 2 0.02")
    meta = dict(cell="latch", state=LATCH_STATES, corner=c, mn=mn, nodes=nodes,
                vec=vec, devs=[d for d in devs if isinstance(d, decks.M)],
                out=("q", "qb"), rows=(0, -1))
    return (deck, f"op/{tag}/latch_{c.name}"), meta


def _parse(sz: CmlSizes, res: dict, meta: dict, row: int = 0,
           state: str | None = None) -> CellOp:
    c = meta["corner"]
    nodes = {n: float(res[f"v({n})"][row]) for n in meta["nodes"]}
    devs = []
    for m in meta["mn"]:
        g = {p: float(res[decks.psp(m, p)][row]) for p in decks.OP_PARAMS}
        must = m == "XMREF" or g["ids"] > MUST_SAT_FRACTION * sz.i_tail
        devs.append(DevOp(m, ROLES.get(m, m), g["vgs"], g["vds"], g["vsb"],
                          g["vdss"], g["vth"], g["ids"], must))
    o1, o2 = (nodes[x] for x in meta["out"])
    hi, lo = max(o1, o2), min(o1, o2)
    # headroom budget along the conducting path: load -> switch -> tail
    spec = {d.name: d for d in meta["devs"]}
    sw = max((d for d in devs if "pair" in d.role), key=lambda d: d.ids)
    tail = next(d for d in devs if "tail" in d.role and spec[d.name].d == spec[sw.name].s)
    dnode, snode = spec[sw.name].d, spec[sw.name].s
    budget = (f"VDD {c.vdd:.3f} | R drop {c.vdd - nodes[dnode]:.3f} | "
              f"{dnode} {nodes[dnode]:.3f} | {sw.name} VDS {sw.vds:.3f} "
              f"(VDSAT {sw.vdsat:.3f}, margin {sw.margin * 1e3:+.0f} mV) | "
              f"{snode} {nodes[snode]:.3f} | {tail.name} VDS {tail.vds:.3f} "
              f"(VDSAT {tail.vdsat:.3f}, margin {tail.margin * 1e3:+.0f} mV) | 0")
    return CellOp(meta["cell"], state or meta["state"], c, sz, devs, nodes, hi, lo,
                  budget)


def _gain_job(sz: CmlSizes, c: Corner, tag: str):
    vcm = c.vdd - sz.v_sw / 2
    devs = decks.bias_net(sz) + decks.buffer_net(sz, "B", "inp", "inn", "outp", "outn")
    srcs = ["Vid vid 0 dc 0", f"Binp inp 0 V={vcm:.6g}+V(vid)/2",
            f"Binn inn 0 V={vcm:.6g}-V(vid)/2"]
    deck, vec = decks.cell_deck("CML buffer DC gain", c, devs, srcs, [],
                                ["outp", "outn"], analysis="dc Vid -0.01 0.01 0.001")
    return (deck, f"op/{tag}/buffer_gain_{c.name}"), dict(corner=c)


def _gain(res: dict) -> float:
    x, y = res["v-sweep"], res["v(outp)"] - res["v(outn)"]
    return float(np.polyfit(x, y, 1)[0])


def _study3_job(sz: CmlSizes, c: Corner, tag: str, clk_scale: float = 2.0):
    """Three-level latch, track state, clock high swept; clock pair at
    clk_scale x the tail width (half the tail density)."""
    from .method import fingers
    m_clk3 = fingers(sz.m_tail.w * clk_scale, sz.m_tail.l)
    vclk = sz.v_clk_high - sz.v_clk_low
    hi, lo = _levels(c, sz)
    devs = (decks.bias_net(sz) + decks.buffer_net(sz, "D", "dp", "dn", "d", "db")
            + decks.latch3_net(sz, m_clk3, "T"))
    srcs = [f"Vdp dp 0 dc {hi:.6g}", f"Vdn dn 0 dc {lo:.6g}", "Vch vch 0 dc 0.7",
            "Bclk clk 0 V=V(vch)", f"Bclkb clkb 0 V=V(vch)-{vclk:.6g}"]
    mn = ["XMT1", "XMT5", "XMT7"]
    deck, vec = decks.cell_deck("three-level SCFL latch, clock-high sweep", c, devs,
                                srcs, mn, ["q", "qb"],
                                analysis=f"dc Vch 0.3 {c.vdd:g} 0.005")
    return (deck, f"op/{tag}/latch3_sweep_{c.name}"), dict(corner=c, mn=mn, m_clk3=m_clk3)


def _study3(sz: CmlSizes, res: dict, meta: dict) -> dict:
    vch = res["v-sweep"]
    marg = {m: res[decks.psp(m, "vds")] - res[decks.psp(m, "vdss")] for m in meta["mn"]}
    ids = {m: res[decks.psp(m, "ids")] for m in meta["mn"]}
    # best clock-high level: largest worst-case margin of the three stacked
    # conducting devices (no condition on the current, which sags once the
    # tail leaves saturation; it is reported next to the margin)
    worst = np.minimum.reduce([marg[m] for m in meta["mn"]])
    k = int(np.argmax(worst))
    return dict(vch=float(vch[k]), worst=float(worst[k]),
                margins={m: float(marg[m][k]) for m in meta["mn"]},
                i_tail=float(ids["XMT7"][k]), m_clk3=meta["m_clk3"])


# --------------------------------------------------------------------------
def simulate(sz: CmlSizes, corners=("tt", "ss", "ff"), tag: str = "default",
             cells=("buffer", "latch"), gain: bool = True, study3: bool = False
             ) -> dict:
    jobs, metas, kinds = [], [], []
    for cn in corners:
        c = CORNERS[cn]
        if "buffer" in cells:
            for st in ("IN=1", "IN=0"):
                j, m = _buffer_job(sz, c, st, tag)
                jobs.append(j); metas.append(m); kinds.append("op")
        if "latch" in cells:
            j, m = _latch_job(sz, c, tag)
            jobs.append(j); metas.append(m); kinds.append("op")
        if gain:
            j, m = _gain_job(sz, c, tag)
            jobs.append(j); metas.append(m); kinds.append("gain")
        if study3:
            j, m = _study3_job(sz, c, tag)
            jobs.append(j); metas.append(m); kinds.append("study3")
    results = run_many(jobs)
    out = {"ops": [], "gain": {}, "study3": {}}
    for res, meta, kind in zip(results, metas, kinds):
        if kind == "op" and "rows" in meta:
            for row, st in zip(meta["rows"], meta["state"]):
                out["ops"].append(_parse(sz, res, meta, row, st))
        elif kind == "op":
            out["ops"].append(_parse(sz, res, meta))
        elif kind == "gain":
            out["gain"][meta["corner"].name] = _gain(res)
        else:
            out["study3"][meta["corner"].name] = _study3(sz, res, meta)
    return out


def violations(ops: list[CellOp]) -> list[str]:
    return [f"{o.cell} {o.state} {o.corner.name}: {d.name} ({d.role}) "
            f"VDS-VDSAT={d.margin * 1e3:+.0f} mV"
            for o in ops for d in o.devs if d.violation]


# --------------------------------------------------------------------------
def _fmt_sizes(sz: CmlSizes) -> list[str]:
    def mos(m):
        return f"W={m.w:g} um ({m.ng} x {m.wf:g} um), L={m.l:g} um"

    def res(r):
        return (f"{r.kind} w={r.w:g} um, l={r.l:g} um x {r.segments} "
                f"segment(s) = {r.r:.1f} ohm (tt)")
    return [
        f"- load R (each): target {sz.r_load:.1f} ohm -> {res(sz.load)}",
        f"- switching pair (buffer input pair, latch sampling pair) and latching "
        f"pair, each: {mos(sz.m_switch)}; J = I0/W = {sz.j_switch:.2f} uA/um, "
        f"gm/ID = {sz.gm_id_switch:.2f} /V, fT proxy {sz.ft_switch_bal:.1f} GHz at I0, "
        f"{sz.ft_switch_on:.1f} GHz at I_tail",
        f"- tail (buffer) and clocked tails (latch), each: {mos(sz.m_tail)}; "
        f"J = {sz.j_tail:.2f} uA/um",
        f"- mirror reference: {mos(sz.m_ref)}, I_ref = {sz.i_ref * 1e6:.1f} uA, "
        + (f"VDS-matching resistor {res(sz.r_ref)}" if sz.r_ref else
           "plain diode (V_bias already below the tail drain voltage)"),
        f"- V_bias (tt) = {sz.vbias:.3f} V; data levels {sz.v_data_high:.3f} / "
        f"{sz.v_data_low:.3f} V (CM {sz.vcm_data:.3f} V); clock levels "
        f"{sz.v_clk_high:.3f} / {sz.v_clk_low:.3f} V (CM {sz.vcm_clk:.3f} V)",
        f"- table estimates: gain {sz.gain_est:.2f}, common source {sz.v_a_tt:.3f} V "
        f"(tt) / {sz.v_a_ss:.3f} V (ss), ss margins switch {sz.margin_switch_ss * 1e3:.0f} mV, "
        f"tail {sz.margin_tail_ss * 1e3:.0f} mV, max V_sw at ss {sz.v_sw_max_ss:.3f} V",
    ]


def _dev_table(o: CellOp) -> list[str]:
    it = o.sizes.i_tail
    rows = ["| device | role | VGS [V] | VDS [V] | VSB [V] | VDSAT [V] | VDS-VDSAT [mV] | ID [uA] | region | must sat |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for d in o.devs:
        flag = ("**VIOLATION**" if d.violation else "yes") if d.must_sat else "-"
        rows.append(f"| {d.name} | {d.role} | {d.vgs:.3f} | {d.vds:.3f} | {d.vsb:.3f} | "
                    f"{d.vdsat:.3f} | {d.margin * 1e3:+.0f} | {d.ids * 1e6:.1f} | "
                    f"{d.region(it)} | {flag} |")
    return rows


def report(runs: list[tuple[CmlSizes, dict]], elapsed: float) -> str:
    L = ["# DC operating points: the chosen design point and the catalogue cells' sizing",
         "",
         "Generated by `make op` (`python -m fascil.sizing.oppoint`) from fresh "
         "ngspice runs with the IHP SG13G2 kit models (cornerMOSlv.lib / "
         "cornerRES.lib, sg13_lv_nmos pre_layout=1, no layout parasitics). "
         "Do not edit by hand.",
         "",
         "Corners: " + "; ".join(f"{c.name}: {c.mos} + {c.res}, VDD {c.vdd:g} V, "
                                 f"{c.temp:g} C" for c in CORNERS.values()) + ".",
         "The bias reference current I_ref is an ideal source (same value at all "
         "corners). The catalogue cells' sizing (the sections after the chosen "
         "point's): buffer inputs and latch data come from an identical driver "
         "buffer whose inputs are at VDD / VDD - V_sw; latch clock high = "
         "V(nbias), clock low = V(nbias) - V_clk.",
         f"Saturation rule: every device with I_D > {MUST_SAT_FRACTION:.0%} of "
         "I_tail and the mirror reference must have VDS > VDSAT (PSP `vdss`); "
         "a device breaking it is marked **VIOLATION**. Region `off`: I_D < "
         f"{OFF_FRACTION:.1%} of I_tail.",
         f"Wall time of the runs: {elapsed:.1f} s.", ""]
    allv = []
    for sz, out in runs:
        allv += violations(out["ops"])
    L += ["## Summary", "",
          "| variant | cell | state | corner | tail I [uA] | out high [V] | out low [V] | swing [V] | worst must-sat margin [mV] | flags |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for sz, out in runs:
        vname = f"{sz.i_tail * 1e3:g} mA {sz.res_type}"
        for o in out["ops"]:
            w = min(d.margin for d in o.devs if d.must_sat)
            nv = sum(d.violation for d in o.devs)
            L.append(f"| {vname} | {o.cell} | {o.state} | {o.corner.name} | "
                     f"{o.tail_current * 1e6:.1f} | {o.out_high:.3f} | {o.out_low:.3f} | "
                     f"{o.swing:.3f} | {w * 1e3:+.0f} | "
                     f"{'**' + str(nv) + ' VIOLATION(S)**' if nv else 'ok'} |")
    L += ["", "Rejected requests (SizingError from `size_cml`, no simulation):", ""]
    for req in REJECTED:
        try:
            size_cml(**req)
            L.append(f"- {req}: accepted (unexpected)")
        except SizingError as e:
            L.append(f"- `{req}`: {e}")
    L += ["", "Saturation check: " + ("**FAILED**: " + "; ".join(allv) if allv
                                      else "all must-saturate devices saturated "
                                           "at tt, ss and ff."), ""]
    for sz, out in runs:
        L += [f"## Variant I_tail = {sz.i_tail * 1e3:g} mA, V_sw = {sz.v_sw:g} V, "
              f"gain {sz.gain:g}, {sz.res_type}, V_clk = "
              f"{sz.v_clk_high - sz.v_clk_low:.2f} V", ""]
        L += _fmt_sizes(sz)
        if out["gain"]:
            L += ["- simulated buffer DC differential gain at balance: " +
                  ", ".join(f"{k} {v:.2f}" for k, v in out["gain"].items())]
        L.append("")
        if out["study3"]:
            L += ["### Three-level latch (data pair on clock pair on tail) for comparison", "",
                  "Same pairs and tail; clock pair W = 2 x W_tail "
                  f"({next(iter(out['study3'].values()))['m_clk3'].w:g} um); clock high "
                  "swept 0.3 V..VDD in 5 mV steps (clock low = high - V_clk), "
                  "track state, D from the driver buffer. Clock high level with "
                  "the largest worst-case VDS-VDSAT of the conducting data "
                  "device, clock device and tail, the margins there and the tail "
                  "current (the constant-tail buffer of the same variant carries "
                  "the nominal value at each corner):", "",
                  "| corner | best clock high [V] | worst margin [mV] | data XMT1 | clock XMT5 | tail XMT7 | tail I [uA] |",
                  "|---|---|---|---|---|---|---|"]
            for cn, s in out["study3"].items():
                mg = s["margins"]
                L.append(f"| {cn} | {s['vch']:.3f} | {s['worst'] * 1e3:+.0f} | "
                         f"{mg['XMT1'] * 1e3:+.0f} | {mg['XMT5'] * 1e3:+.0f} | "
                         f"{mg['XMT7'] * 1e3:+.0f} | {s['i_tail'] * 1e6:.0f} |")
            tab = nmos_table.load()
            jmin = tab.j_range("ss", sz.m_tail.l)[0]
            vd_min = tab.at("ss", sz.m_tail.l, jmin)["vdsat"]
            L += ["", f"Table bound (ss): the switching pair's common source sits at "
                      f"{sz.v_a_ss:.3f} V (conducting device at {2 * sz.j_switch:.1f} uA/um, "
                      f"gate at VDD); clock device and tail each need at least the "
                      f"VDSAT floor {vd_min:.3f} V (L={sz.m_tail.l:g} um at the lowest "
                      f"characterised density {jmin:g} uA/um), leaving "
                      f"{(sz.v_a_ss - 2 * vd_min) * 1e3:+.0f} mV for both margins "
                      f"together even with unbounded widths.", "",
                  "Same bound against the switching-pair density (table, gate of the "
                  "conducting device at VDD_ss, VSB interpolated):", "",
                  "| J = I0/W [uA/um] | fT proxy at I0, tt [GHz] | common source at ss [V] | left for clock + tail margins at ss [mV] |",
                  "|---|---|---|---|"]
            from .method import SWITCH_L, vsb_solve
            for jj in (2.0, 5.0, 10.0, sz.j_switch, 20.0, 30.0):
                va, _ = vsb_solve(tab, "ss", SWITCH_L, 2 * jj, CORNERS["ss"].vdd)
                ft = tab.at("tt", SWITCH_L, jj, vsb=0.5)["ft"]
                L.append(f"| {jj:.2f} | {ft:.1f} | {va:.3f} | {(va - 2 * vd_min) * 1e3:+.0f} |")
            L.append("")
        for o in out["ops"]:
            L += [f"### {o.cell}, {o.state}, {o.corner.name} "
                  f"({o.corner.vdd:g} V, {o.corner.temp:g} C)", ""]
            L += _dev_table(o)
            L += ["", f"Tail current {o.tail_current * 1e6:.1f} uA "
                      f"(V_bias {o.nodes['nbias']:.3f} V); output high {o.out_high:.3f} V, "
                      f"low {o.out_low:.3f} V, swing {o.swing:.3f} V.", "",
                  f"Headroom: {o.budget}", ""]
    return "\n".join(L) + "\n"


#: drawn latches in the report's clocked-tail section: (I_tail [uA], load) of the
#: catalogue's latch-family cells (fascil/catalog.py)
DRAWN_LATCHES = ((500, "rppd"), (1000, "rppd"), (2000, "rppd"), (1000, "rsil"))


def clocked_tail_section() -> list[str]:
    """The drawn latches (pairs and clocked tails at the row's finger width) against the
    sized latch, DC at tt and ss: the old count (the sizing's tail width in whole
    fingers) and the simulated count of fascil.sizing.tailfit."""
    from . import catalogue, tailfit
    L = ["## Clocked tails as drawn (narrow fingers)", "",
         "The latch cells draw every finger of their row at one width (about 0.94 um, "
         "fascil.template.stage.FINGER_CAP), the mirror reference has ~2.3 um fingers. Same DC bench "
         "as the latch above (clock high = V(nbias)), track and hold, with the drawn pairs "
         "and tails: `width rule` = the sizing's tail width in whole fingers (what the "
         "cells drew before), `fit` = the count of fascil.sizing.tailfit "
         "(data/latch_tail_fit.csv, `make nmos-table`): the smallest count whose latch, "
         "clocked as a CML driver does (clock high below V(nbias) by a CML buffer's "
         "high-level drop, `fit, clock from a CML driver`), swings at least as much as the "
         "sized latch (table devices, clock high = V(nbias)) in both states at tt and ss. "
         "I = tail current of the conducting clocked tail.", "",
         "| drawn latch | tails | fingers x wf [um] | corner | I track [uA] | I hold [uA] | swing track [V] | swing hold [V] |",
         "|---|---|---|---|---|---|---|---|"]
    for ua, res in DRAWN_LATCHES:
        sz, sw = tailfit.latch_sizing(ua * 1e-6, res)
        n_fit = catalogue.plan(ua * 1e-6, res, "latch").m_clk.ng
        n_old = max(1, round(sz.m_tail.w / sw.wf))
        variants = [("sized", sz), ("old", tailfit.drawn(sz, sw, n_old)),
                    ("fit", tailfit.drawn(sz, sw, n_fit)),
                    ("fitd", tailfit.drawn(sz, sw, n_fit))]
        ops = tailfit.latch_ops(variants, where=f"report/{res}_{ua}", delivered=("fitd",))
        for tag, s in variants:
            what = {"sized": "sized (table devices)", "old": "width rule",
                    "fit": "fit", "fitd": "fit, clock from a CML driver"}[tag]
            dims = f"{s.m_clk.ng} x {s.m_clk.wf:g}"
            for cn in tailfit.FIT_CORNERS:
                tr, ho = ops[(tag, cn)]
                it = [max(d.ids for d in o.devs if "clocked tail" in d.role) for o in (tr, ho)]
                L.append(f"| {res} {ua / 1000:g} mA | {what} | {dims} | {cn} | "
                         f"{it[0] * 1e6:.1f} | {it[1] * 1e6:.1f} | {tr.swing:.3f} | "
                         f"{ho.swing:.3f} |")
    return L + [""]


def main(argv: list[str] | None = None) -> int:
    t0 = time.time()
    runs = []
    for k, var in enumerate(VARIANTS):
        sz = size_cml(**var)
        tag = f"{sz.i_tail * 1e3:g}mA_{sz.res_type}"
        runs.append((sz, simulate(sz, tag=tag, study3=(k == 1))))
    tails = clocked_tail_section()
    from ..sim.speed_report import op_section
    chosen, chosen_bad = op_section()
    elapsed = time.time() - t0
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    text = report(runs, elapsed)
    head, sep, rest = text.partition("\n## Variant ")
    top, summ, summary = head.partition("\n## Summary")
    REPORT.write_text(top + "\n" + "\n".join(chosen) + "\n\n## Catalogue cells' sizing: "
                      "summary" + summary + "\n".join(tails) + sep + rest)
    bad = [v for _, out in runs for v in violations(out["ops"])]
    print(f"wrote {REPORT.relative_to(REPO)} in {elapsed:.1f} s; "
          f"{len(bad)} saturation violation(s), {len(chosen_bad)} chosen-point margin(s) "
          f"under the limit")
    for v in bad + chosen_bad:
        print("  VIOLATION", v)
    return 1 if bad or chosen_bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
