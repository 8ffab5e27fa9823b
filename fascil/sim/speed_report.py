"""reports/speed_study.md and reports/img/speed_sensitivity.png from the results of
:mod:`fascil.sim.speed` in build/speed/ (``make speed-study``; ``--report-only``
rewrites them without simulating)."""
from __future__ import annotations

import math

from ..sizing import points as P
from ..sizing.points import WiringBudget
from . import speed as S


def _f(x, fmt="{:.2f}", none="–"):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return none
    return fmt.format(x)


def _worst(r: dict) -> float:
    return min(o["worst_margin"] for k, o in r["ops"].items() if k != "latch balanced")


def _grid_fails(r: dict) -> int:
    return sum(not g["ok"] for g in r["grid"])


def corner_rows(name: str) -> dict:
    return {c: S.load(name, c) for c in S.OP_CORNERS}


def _design_ma(name: str) -> float:
    """The divider's design current (2 I_tail, mA)."""
    return 2 * P.plans(name).latch.i_tail * 1e3


def point_lines(dp: P.DesignPoint) -> list[str]:
    pp = P.plans(dp)
    la, bu, ck = pp.latch, pp.buffer, pp.clock
    tf = P.table_figures(dp)
    kb = f"CML clock buffer ({ck.buffer.i_tail * 1e3:g} mA, {ck.buffer.v_sw:g} V)"
    if ck.kind == "ac":
        clk = (f"{kb}, {ck.c_couple:g} fF coupling, V_cm from a 1/{dp.replica_n} replica of "
               "the clocked tails")
    elif ck.kind == "ac_stacked":
        clk = f"{kb}, {ck.c_couple:g} fF coupling, V_cm from a clock-device diode over a resistor"
    else:
        clk = f"{kb} and source followers {ck.m_follow.w:g} um"
    tail = (f"clocked tails {la.m_clk.w:g} um" if la.topology == "clocked_tail" else
            f"clock pair {la.m_clk.w:g} um on a tail of {la.m_tail.w:g} um")
    return [f"| {dp.name} | {la.topology} | {dp.v_sw:g} | {la.load.r:.0f} | {dp.j_pair:g} | "
            f"{la.m_switch.w:g} / {la.m_latch.w:g} | {tf['gm_id']:.1f} | {tf['gain']:.2f} | "
            f"{tail} | {bu.m_switch.w:g} on {bu.m_tail.w:g} | {clk} |"]


def write(names: list[str]) -> None:
    wb = WiringBudget()
    results = {n: corner_rows(n) for n in names}
    L = ["# Speed sizing of the current-mode stage: design points on schematic benches", "",
         "Written by `make speed-study` (fascil/sim/speed.py); do not edit by hand. Every "
         "number is an ngspice run of the kit's schematic view (sg13_lv_nmos pre_layout=1, "
         "rppd, cap_cmim) with the wiring budget added on every node; the benches are "
         "described in the module docstring, the points and the choice in docs/sizing.md "
         "\"Speed sizing\".", "",
         "## Bench", "",
         f"* Wiring: {wb.latch_out:g} fF on each latch output, {wb.buffer_out:g} fF on each "
         f"buffer output, {wb.clock_in:g} fF on each clock input (docs/sizing.md, wiring "
         "budget), on the kit's schematic view.",
         "* Stage current: 1 mA per stage (each latch of the divider, each buffer).",
         "* Clock: the library's clock driver of each point (fascil.sizing.plan.ClockDrive: "
         "a CML clock buffer, then the coupling network or the source followers), its "
         "buffer fed a sine between the data levels a library buffer delivers at the corner; "
         "no overdriving source.",
         "* Data: from a library buffer of the point at the corner (buffer benches: a driver "
         "buffer before the buffer measured, a load buffer after it).", ""]
    L += ["## Design points", "",
          "| point | topology | V_sw (V) | R (ohm) | J pair (uA/um) | sampling / latching "
          "pair W (um) | gm/ID (1/V) | gain (table) | clock devices | buffer pair on tail (um) "
          "| clock driver |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        L += point_lines(P.point(n))
    L += ["", "## Figures per point and corner", "",
          "fmax: the highest input frequency the divider divides with the library's clock "
          "driver; grid: grid frequencies from 0.5 GHz up to fmax that fail; I: the divider's "
          "mean supply current at fmax against 2 I_tail; delay: buffer at fan-out one, mean "
          "of rising and falling; rate: highest 1010 rate at 90 % of the DC swing; "
          "tau: latch regeneration; margin: the smallest VDS - VDSAT of a must-saturate "
          "device in any DC state (buffer, clock buffer, latch track and hold); C_Q: device "
          "capacitance on a latch output (own devices + fan-out gate).", "",
          "| point | corner | fmax (GHz) | first fail (GHz) | grid fails | I at fmax (mA) | "
          "I / design | delay (ps) | rate (Gb/s) | tau (ps) | worst margin (mV) | "
          "latch swing track / hold (V) | I tail track (mA) | C_Q own + fan-out (fF) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        i_des = _design_ma(n)
        for c in S.OP_CORNERS:
            r = results[n][c]
            ops = r["ops"]
            tr, ho = ops["latch track"], ops["latch hold"]
            fm = r.get("fmax")
            at = fm and fm.get("at_fmax")
            L.append(
                f"| {n} | {c} | {_f(fm and fm['fmax'] / 1e9)} | {_f(fm and fm['first_fail'] / 1e9)} "
                f"| {_grid_fails(r) if fm else '–'} "
                f"| {_f(at and at['i_ma'])} | {_f(at and at['i_ma'] / i_des, '{:.3f}')} "
                f"| {_f(r['delay'] and r['delay']['tpd'], '{:.1f}')} "
                f"| {_f(r['rate'] and r['rate']['rate'] / 1e9, '{:.1f}')} "
                f"| {_f(r['regen'] and r['regen']['tau_ps'], '{:.1f}')} "
                f"| {_worst(r) * 1e3:+.0f} | {tr['swing']:.3f} / {ho['swing']:.3f} "
                f"| {tr['i_tail'] * 1e3:.3f} | {r['caps']['own']:.1f} + {r['caps']['fanout']:.1f} |")
    L += ["", "## Headroom", "",
          "VDS - VDSAT (mV) of every device of the stack in each DC state; '*': must "
          "saturate (conducting, more than 10 % of the tail current); I: the tail current "
          "(the conducting clocked tail or the constant tail) in that state.", "",
          "| point | corner | cell, state | I (mA) | M1 | M2 | M3 | M4 | M5 | M6 | M7 |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        for c, r in results[n].items():
            for k, o in r["ops"].items():
                if k == "latch balanced":
                    continue
                cells = []
                for i in range(1, 8):
                    v = o["devices"].get(f"XML{i}")
                    cells.append("" if v is None else
                                 f"{v['margin'] * 1e3:+.0f}{'*' if v['must_sat'] else ''}")
                L.append(f"| {n} | {c} | {k} | {o['i_tail'] * 1e3:.3f} | " + " | ".join(cells) + " |")
    L += ["", "## Clock levels the driver delivers", "",
          "Mean of V(CK) over its high and its low half-periods, square input at "
          f"{S.LEVELS_F / 1e9:g} GHz; data levels: the library buffer's DC output high / low.", "",
          "| point | corner | data high / low (V) | clock high / low (V) | clock swing (V) |",
          "|---|---|---|---|---|"]
    for n in names:
        for c, r in results[n].items():
            (dh, dl), (ch, cl) = r["data"], r["clock"]
            L.append(f"| {n} | {c} | {dh:.3f} / {dl:.3f} | {ch:.3f} / {cl:.3f} | {ch - cl:.3f} |")
    if P.CHOSEN in names:
        L += ["", "## Wiring on the latch outputs (chosen point)", "",
              f"fmax (GHz) of '{P.CHOSEN}' with each wiring capacitance on every latch "
              "output, the other budgets unchanged.", "",
              "| latch-output wiring (fF) | " + " | ".join(S.TRAN_CORNERS) + " |",
              "|---|" + "---|" * len(S.TRAN_CORNERS)]
        sweeps = {c: S.load_wiring(P.CHOSEN, c) for c in S.TRAN_CORNERS}
        for k, c_out in enumerate(S.WIRING_SWEEP):
            L.append(f"| {c_out:g} | " + " | ".join(
                f"{sweeps[c][k]['fmax'] / 1e9:.2f}" for c in S.TRAN_CORNERS) + " |")
    L += ["", "## Sensitivity", "",
          "Smallest ideal-sine amplitude at the clock-driver network's input that divides "
          "(single-ended peak-to-peak) and the amplitude it gives at the clock inputs, per "
          "grid frequency; '–': no division at the largest amplitude "
          f"({S.A_MAX:g} V).", ""]
    for n in names:
        for c in S.TRAN_CORNERS:
            sens = results[n][c]["sens"]
            if not sens:
                continue
            L.append(f"**{n} {c}:** " + ", ".join(
                f"{s['f'] / 1e9:g} GHz {_f(s['a_min'], '{:.3f}')} ({_f(s['a_pin'], '{:.3f}')})"
                for s in sens))
            L.append("")
    S.REPORT.write_text("\n".join(L).rstrip() + "\n")
    plot(names, results)


def plot(names: list[str], results: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for k, c in enumerate(S.TRAN_CORNERS):
        for n in names:
            sens = [s for s in results[n][c]["sens"] if s["a_pin"] is not None]
            if sens:
                ax[k].plot([s["f"] / 1e9 for s in sens], [s["a_pin"] for s in sens], "o-",
                           label=n)
        ax[k].set_title(f"{c}")
        ax[k].set_xlabel("input frequency (GHz)")
        ax[k].grid(True, alpha=0.3)
    ax[0].set_ylabel("smallest clock amplitude at the pins (V p-p)")
    ax[0].legend()
    fig.tight_layout()
    S.PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(S.PLOT, dpi=100)
    plt.close(fig)


# --------------------------------------------------------------------------- make op
ROLES = {
    "latch": {"XML1": "sampling pair (D)", "XML2": "sampling pair (DN)",
              "XML3": "latching pair (Q)", "XML4": "latching pair (QN)",
              "XML5": "clocked tail (CK)", "XML6": "clocked tail (CKN)", "XML7": "tail"},
    "buffer": {"XML1": "input pair +", "XML2": "input pair -", "XML3": "tail"},
}
ROLES["clockbuf"] = ROLES["buffer"]
OP_STATES = (("buffer", "IN=1"), ("buffer", "IN=0"), ("clockbuf", "IN=1"),
             ("latch", "track"), ("latch", "hold"))


def op_section(name: str = P.CHOSEN, i_tails=(0.5e-3, 1e-3, 2e-3), log=print
               ) -> tuple[list[str], list[str]]:
    """The DC states of design point ``name`` at each tail current and corner (tt, ss,
    ff): buffer, clock buffer and latch, the clock at the levels the library's clock
    driver delivers at that corner.  Returns (report lines, saturation violations)."""
    dp = P.point(name)
    rows, detail, bad, worst = [], [], [], {}
    for i_tail in i_tails:
        pp = P.plans(dp, i_tail)
        for c in S.OP_CORNERS:
            data = S.data_levels(pp, c)
            clk = S.clock_levels(pp, c, data)
            ops = {f"{i_tail * 1e3:g} mA {c} {cell} {st}": S.op_state(pp, c, cell, st, clk)
                   for cell, st in OP_STATES}
            bad += S.margin_violations(ops)
            for (cell, st), (label, o) in zip(OP_STATES, ops.items()):
                rows.append(f"| {i_tail * 1e3:g} mA | {cell} | {st} | {c} | {o['i_tail'] * 1e6:.1f} | "
                            f"{max(o['q'], o['qn']):.3f} | {min(o['q'], o['qn']):.3f} | "
                            f"{o['swing']:.3f} | {o['worst_margin'] * 1e3:+.0f} | "
                            f"{clk[0]:.3f} / {clk[1]:.3f} |")
                if i_tail == 1e-3 and c == "ss":
                    detail.append(f"**{cell} {st}, ss:** " + ", ".join(
                        f"{d} {ROLES[cell].get(d, d)} {v['ids'] * 1e6:.0f} uA, VDS {v['vds']:.3f}"
                        f" / VDSAT {v['vdss']:.3f} V ({v['margin'] * 1e3:+.0f} mV"
                        f"{', must saturate' if v['must_sat'] else ''})"
                        for d, v in o["devices"].items() if not d.startswith("XMF")))
            w = min(o["worst_margin"] for o in ops.values())
            worst[c] = min(worst.get(c, w), w)
            log(f"op {name} {i_tail * 1e3:g} mA {c}: worst {w * 1e3:+.0f} mV")
    L = [f"## Chosen design point '{name}' (docs/sizing.md \"Speed sizing\")", "",
         f"{P.describe(dp)}. Schematic view, wiring budget on every node "
         "(fascil.sizing.points.WiringBudget). DC states: buffer driven by an identical "
         "buffer; clock buffer likewise; latch in track (CK high, D=1) and in hold (CK low, "
         "D=0, Q kept from track by a DC continuation sweep), the clock at the mean high and "
         "low levels the library's clock driver delivers at the corner (square input at "
         f"{S.LEVELS_F / 1e9:g} GHz, fascil.sim.speed.clock_levels). Must saturate: every "
         f"device of the stage carrying more than {S.MUST_SAT:.0%} of its tail current, with "
         f"VDS - VDSAT >= {S.MARGIN_MIN * 1e3:.0f} mV; `make op` fails otherwise.", "",
         "| variant | cell | state | corner | tail I [uA] | out high [V] | out low [V] | "
         "swing [V] | worst must-sat margin [mV] | clock high / low [V] |",
         "|---|---|---|---|---|---|---|---|---|---|"] + rows
    L += ["", f"### Chosen point '{name}': worst margin per corner", "",
          "The smallest VDS - VDSAT of a must-saturate device over the tail currents, "
          "cells and states above.", "",
          "| corner | worst must-sat margin [mV] |", "|---|---|"]
    L += [f"| {c} | {worst[c] * 1e3:+.1f} |" for c in S.OP_CORNERS]
    L += ["", "Devices of the 1 mA stage at ss (I_D, VDS / VDSAT, margin):", ""]
    for d in detail:
        L += [d, ""]
    L += [("Saturation check: every must-saturate device of the chosen point is "
           f"{S.MARGIN_MIN * 1e3:.0f} mV or more from VDSAT at tt, ss and ff.") if not bad else
          "Saturation check FAILED:", ""] + [f"- {b}" for b in bad]
    return L, bad
