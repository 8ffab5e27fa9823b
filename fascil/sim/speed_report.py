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


def point_lines(dp: P.DesignPoint) -> list[str]:
    pp = P.plans(dp)
    la, bu, ck = pp.latch, pp.buffer, pp.clock
    tf = P.table_figures(dp)
    clk = (f"AC-coupled CML clock buffer ({ck.buffer.i_tail * 1e3:g} mA, "
           f"{ck.buffer.v_sw:g} V), {ck.c_couple:g} fF, replica 1/{dp.replica_n}"
           if ck.kind == "ac" else
           f"CML clock buffer ({ck.buffer.i_tail * 1e3:g} mA, {ck.buffer.v_sw:g} V) and "
           f"source followers {ck.m_follow.w:g} um")
    tail = (f"clocked tails {la.m_clk.w:g} um" if la.topology == "clocked_tail" else
            f"clock pair {la.m_clk.w:g} um on a tail of {la.m_tail.w:g} um")
    return [f"| {dp.name} | {la.topology} | {dp.v_sw:g} | {la.load.r:.0f} | {dp.j_pair:g} | "
            f"{la.m_switch.w:g} / {la.m_latch.w:g} | {tf['gm_id']:.1f} | {tf['gain']:.2f} | "
            f"{tail} | {bu.m_switch.w:g} on {bu.m_tail.w:g} | {clk} |"]


def write(names: list[str], wall: float | None = None) -> None:
    wb = WiringBudget()
    L = ["# Speed sizing of the current-mode stage: design points on schematic benches", "",
         "Written by `make speed-study` (fascil/sim/speed.py); do not edit by hand. Every "
         "number is an ngspice run of the kit's schematic view (sg13_lv_nmos pre_layout=1, "
         "rppd, cap_cmim) with the wiring budget added on every node; the benches are "
         "described in the module docstring, the points and the choice in docs/sizing.md "
         "\"Speed sizing\".", "",
         f"Wiring budget: {wb.latch_out:g} fF on each latch output, {wb.buffer_out:g} fF on "
         f"each buffer output, {wb.clock_in:g} fF on each clock input. 1 mA per stage. "
         "Clock: the library's clock driver of each point, fed a sine between the data "
         "levels a library buffer delivers at the corner (no overdriving source).", ""]
    if wall is not None:
        L += [f"Run time: {wall / 60:.1f} min.", ""]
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
        rows = corner_rows(n)
        for c in S.OP_CORNERS:
            r = rows[c]
            ops = r["ops"]
            tr, ho = ops["latch track"], ops["latch hold"]
            fm = r.get("fmax")
            at = fm and fm.get("at_fmax")
            i_des = 2 * P.plans(n).latch.i_tail * 1e3
            L.append(
                f"| {n} | {c} | {_f(fm and fm['fmax'] / 1e9)} | {_f(fm and fm['first_fail'] / 1e9)} "
                f"| {_grid_fails(r) if fm else '–'} "
                f"| {_f(at and at['i_ma'])} | {_f(at and at['i_ma'] / i_des, '{:.3f}')} "
                f"| {_f(r['delay'] and r['delay']['tpd'], '{:.1f}')} "
                f"| {_f(r['rate'] and r['rate']['rate'] / 1e9, '{:.1f}')} "
                f"| {_f(r['regen'] and r['regen']['tau_ps'], '{:.1f}')} "
                f"| {_worst(r) * 1e3:+.0f} | {tr['swing']:.3f} / {ho['swing']:.3f} "
                f"| {tr['i_tail'] * 1e3:.3f} | {r['caps']['own']:.1f} + {r['caps']['fanout']:.1f} |")
    L += ["", "## Clock levels the driver delivers", "",
          "Mean of V(CK) over its high and its low half-periods, square input at "
          f"{S.LEVELS_F / 1e9:g} GHz; data levels: the library buffer's DC output high / low.", "",
          "| point | corner | data high / low (V) | clock high / low (V) | clock swing (V) |",
          "|---|---|---|---|---|"]
    for n in names:
        for c, r in corner_rows(n).items():
            (dh, dl), (ch, cl) = r["data"], r["clock"]
            L.append(f"| {n} | {c} | {dh:.3f} / {dl:.3f} | {ch:.3f} / {cl:.3f} | {ch - cl:.3f} |")
    L += ["", "## Sensitivity", "",
          "Smallest ideal-sine amplitude at the clock-driver network's input that divides "
          "(single-ended peak-to-peak) and the amplitude it gives at the clock inputs, per "
          "grid frequency; '–': no division at the largest amplitude "
          f"({S.A_MAX:g} V).", ""]
    for n in names:
        for c in S.TRAN_CORNERS:
            sens = S.load(n, c)["sens"]
            if not sens:
                continue
            L.append(f"**{n} {c}:** " + ", ".join(
                f"{s['f'] / 1e9:g} GHz {_f(s['a_min'], '{:.3f}')} ({_f(s['a_pin'], '{:.3f}')})"
                for s in sens))
            L.append("")
    REPORT_TEXT = "\n".join(L).rstrip() + "\n"
    S.REPORT.write_text(REPORT_TEXT)
    plot(names)


def plot(names: list[str]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for k, c in enumerate(S.TRAN_CORNERS):
        for n in names:
            sens = [s for s in S.load(n, c)["sens"] if s["a_pin"] is not None]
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
