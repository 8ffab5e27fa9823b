"""Clocked-tail finger count of the drawn latches, sized by simulation.

The sizing method gives the clocked tails a total width ``m_tail.w`` read from the
gm/ID table, which is taken on 2 um fingers.  The latch cells draw every finger of
their row at one width, about 0.94 um (``fascil.template.stage.FINGER_CAP``), and at the
mirror's V_bias (the clock-high level; its reference has ~2.3 um fingers) such a
narrow finger carries only about 0.83 of the current per um of a wide one (the kit's
PSP card has a strong narrow-width term).  A tail of ``m_tail.w / wf`` fingers then
carries about 0.83 I_tail and the latch swings 0.20-0.22 V instead of 0.30 V
(reports/extracted.md before this fix).

The finger count is therefore sized by simulation of the latch as drawn: the DC
bench of ``make op`` (``oppoint._latch_job``: data from a driver buffer, clock high =
V(nbias) of the sizing's mirror reference, clock low = V(nbias) - V_clk, track and
then hold reached by continuation) with the drawn switching/latching pairs and n
tail fingers of the drawn width.  The count is the smallest n for which the drawn
latch swings at least as much as the sized latch (the table's devices) in both
states, track and hold, at tt and at ss.  Hold is usually the binding state at ss:
there the off sampling tail still leaks ~1 % of I_tail into the held output and the
cross-coupled pair, not fully switched at 125 C, amplifies the loss.

``make nmos-table`` (after the table) and ``make tail-fit`` (``python -m
fascil.sizing.tailfit``, the fit alone; ``make tail-fit TAILFIT_RES=rsil`` one load
type's rows, keeping the others) run the fit over a grid of tail currents for both load
types and write ``data/latch_tail_fit.csv``; the pairs are those of the catalogue's
latch plans (:func:`fascil.sizing.catalogue.sizing` at the stage's gain,
``fascil.sizing.catalogue.LATCH_GAIN``, re-fingered to the latch row's cap): per grid
point, the continuous count n* (linear between the last failing and the first
passing n) as the factor k = n* wf / m_tail.w.  ``tail_fingers``
(:mod:`fascil.sizing.tailtable`, which reads the table) interpolates k in I_tail and
rounds n = k m_tail.w / wf up, so at a grid point it gives the simulated count itself.
tests/test_sizing.py re-simulates the catalogue's 1 mA latch: the table's count passes,
one finger less does not.
"""
from __future__ import annotations

import csv
import dataclasses
import sys
from pathlib import Path

from ..sim.ngspice import CORNERS, REPO, run_many
from ..sim.steps import Steps
from ..template.stage import FINGER_CAP, load_width
from . import catalogue
from .errors import SizingError
from .method import CmlSizes, MosSize
from .tailtable import CSV_PATH, load, tail_fingers  # noqa: F401  (the table's reader)

FIT_CORNERS = ("tt", "ss")
#: steps of the bracket search around the sizing's finger estimate (4 fingers each)
BRACKET_STEPS = 50
#: tail currents [uA] the fit is simulated at, per load type: from one end of the
#: catalogue's range to the other (fascil.sizing.catalogue.TAIL_UA, which the PCells'
#: ranges, fascil.cells.cml.tail_range, lie inside; the catalogue's currents are grid
#: points)
GRID_UA = {"rppd": (200, 300, 500, 700, 1000, 1400, 2000),
           "rsil": (200, 300, 500, 700, 1000, 1030)}


def latch_sizing(i_tail: float, res: str) -> tuple[CmlSizes, MosSize]:
    """(sizing, drawn switching pair) of the catalogue's latch of ``i_tail``: the
    method's sizing at the latch family's gain and the pair re-fingered to the latch
    row's cap (what :func:`fascil.sizing.catalogue.plan` draws)."""
    sz = catalogue.sizing(i_tail, res, load_w=load_width(i_tail, res), clocked=True)
    return sz, catalogue.drawn_pair(sz.m_switch, FINGER_CAP["latch"])


def drawn(sz: CmlSizes, switch: MosSize, n: int) -> CmlSizes:
    """The sizing with the drawn pairs and an n-finger tail of the switch's width."""
    tail = MosSize(round(n * switch.wf, 6), sz.m_tail.l, n)
    return dataclasses.replace(sz, m_switch=switch, m_latch=switch, m_clk=tail)


def delivered_clock(deck: str, sz: CmlSizes, corner) -> str:
    """The latch deck of make op with the clock a CML driver delivers: its high level is
    below V_bias by a CML buffer's own high-level drop (VDD minus the output-high level
    of a buffer held in one state, the sizing's buffer ``K`` added to the deck), as a
    clock level-shifted from a CML buffer is (fascil.sim.functional's clock drive)."""
    from ..sim import decks
    drop = "(V(vdd)-V(kh))"
    out = deck.replace("Bclk clk 0 V=V(nbias)-", f"Bclk clk 0 V=V(nbias)-{drop}-")
    out = out.replace("Bclkb clkb 0 V=V(nbias)-", f"Bclkb clkb 0 V=V(nbias)-{drop}-")
    if out.count(drop) != 2:
        raise AssertionError("latch deck: clock sources not found")
    hi, lo = corner.vdd, corner.vdd - sz.v_sw
    extra = [f"VKP kp 0 dc {hi:.6g}", f"VKN kn 0 dc {lo:.6g}",
             decks.netlist(decks.buffer_net(sz, "K", "kp", "kn", "kh", "kl")).rstrip()]
    head, sep, tail = out.partition("\n.control")
    return head + "\n" + "\n".join(extra) + sep + tail


def latch_ops(variants: list[tuple[str, CmlSizes]], corners=FIT_CORNERS,
              where: str = "tailfit", delivered: tuple[str, ...] = ()) -> dict:
    """(tag, corner) -> [track CellOp, hold CellOp] of the latch DC bench of make op
    (decks under build/sim/op/<where>/<tag>/); the variants tagged in ``delivered`` get
    the clock a CML driver delivers (:func:`delivered_clock`)."""
    from .oppoint import _latch_job, _parse
    jobs, metas = [], []
    for tag, s in variants:
        for cn in corners:
            (deck, name), m = _latch_job(s, CORNERS[cn], f"{where}/{tag}")
            j = (delivered_clock(deck, s, CORNERS[cn]) if tag in delivered else deck, name)
            jobs.append(j)
            metas.append((tag, cn, s, m))
    out = {}
    for res, (tag, cn, s, m) in zip(run_many(jobs), metas):
        out[(tag, cn)] = [_parse(s, res, m, row, st) for row, st in zip(m["rows"], m["state"])]
    return out


def margin(ops: dict, tag: str, ref: str = "ref", corners=FIT_CORNERS) -> float:
    """Smallest swing difference drawn - sized over both states and the corners [V]."""
    return min(a.swing - b.swing for cn in corners
               for a, b in zip(ops[(tag, cn)], ops[(ref, cn)]))


def fit(sz: CmlSizes, switch: MosSize, log=None, where: str = "tailfit") -> dict:
    """Smallest tail finger count of the switch's finger width whose drawn latch swings
    at least as much as the sized latch at tt and ss, both states, by simulation."""
    wf = switch.wf
    n0 = max(1, round(sz.m_tail.w / wf / 0.83))          # the narrow-finger estimate
    cache = {}

    def marg(ns):
        todo = [n for n in ns if n not in cache and n >= 1]
        if todo:
            tags = [f"n{n}" for n in todo]
            ops = latch_ops([("ref", sz)] + [(tg, drawn(sz, switch, n))
                                             for tg, n in zip(tags, todo)],
                            where=where, delivered=tuple(tags))
            for n in todo:
                cache[n] = (margin(ops, f"n{n}"), ops)
        return [cache[n][0] for n in ns]

    lo, hi = n0 - 2, n0 + 2
    # the bracket moves 4 fingers a step: BRACKET_STEPS reach 4 x BRACKET_STEPS fingers
    # from the sizing's estimate n0 before the search gives up (StepLimit)
    step = Steps(BRACKET_STEPS, f"clocked-tail fit of {where}: bracket around {n0} fingers")
    while True:
        step()
        m_lo, m_hi = marg([lo, hi])
        if m_lo >= 0 and lo > 1:
            lo, hi = max(1, lo - 4), lo
        elif m_hi < 0:
            lo, hi = hi, hi + 4
        else:
            break
    while hi - lo > 1:                     # m(lo) < 0 <= m(hi)
        mid = (lo + hi) // 2
        if marg([mid])[0] >= 0:
            hi = mid
        else:
            lo = mid
    m_lo, m_hi = marg([lo, hi])
    n_star = lo + (0 - m_lo) / (m_hi - m_lo)
    ops = cache[hi][1]
    row = dict(n=hi, n_star=n_star, wf=wf, w_sized=sz.m_tail.w, k=n_star * wf / sz.m_tail.w,
               margin_mv=m_hi * 1e3, margin_below_mv=m_lo * 1e3)
    if log:
        log(f"  n={hi} (n*={n_star:.2f}, {hi - 1} fingers: {m_lo * 1e3:+.1f} mV, {hi}: "
            f"{m_hi * 1e3:+.1f} mV against the sized latch)")
    return row


def _read_rows(path: Path) -> list[dict]:
    """The rows of an existing fit table, as :func:`generate` returns them."""
    with open(path) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    rows = []
    for r in csv.DictReader(lines):
        rows.append(dict(res=r["res"], i_tail_ua=int(r["i_tail_ua"]), n=int(r["n"]),
                         n_star=float(r["n_star"]), wf=float(r["wf"]),
                         w_sized=float(r["w_sized"]), k=float(r["k"]),
                         margin_mv=float(r["margin_mv"]),
                         margin_below_mv=float(r["margin_below_mv"])))
    return rows


def generate(path: Path = CSV_PATH, log=print, only: tuple[str, ...] | None = None
             ) -> list[dict]:
    """Fit every grid point of the load types in ``only`` (default: all) and write the
    table; the rows of the other load types are kept from the existing file."""
    only = tuple(GRID_UA) if only is None else tuple(only)
    for res in only:
        if res not in GRID_UA:
            raise SizingError(f"no clocked-tail fit grid for {res!r}: one of {list(GRID_UA)}")
    kept = [r for r in _read_rows(path) if r["res"] not in only] if path.exists() else []
    missing = [res for res in GRID_UA if res not in only and
               not any(r["res"] == res for r in kept)]
    if missing:
        raise SizingError(f"{path.name} has no rows for {missing}: fit them too")
    rows = []
    for res, grid in GRID_UA.items():
        if res not in only:
            rows += [r for r in kept if r["res"] == res]
            continue
        for ua in grid:
            log(f"tail fit: {res} {ua} uA")
            sz, switch = latch_sizing(ua * 1e-6, res)
            r = fit(sz, switch, log, where=f"tailfit/{res}_{ua}")
            r.update(res=res, i_tail_ua=ua)
            rows.append(r)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        fh.write("# Clocked-tail finger count of the drawn latches, sized by simulation; "
                 "generated by `make nmos-table` (fascil.sizing.tailfit). Per tail current: "
                 "the smallest count n of fingers of the drawn width wf [um] whose latch "
                 "(the make-op DC bench) swings at least as much as the sized latch in "
                 "track and hold at tt and ss; n_star = continuous count (linear between "
                 "n-1 and n); k = n_star * wf / w_sized (the sizing's tail width); margins "
                 "[mV] = worst swing difference at n and at n-1\n")
        cols = ("res", "i_tail_ua", "wf", "w_sized", "n", "n_star", "k", "margin_mv",
                "margin_below_mv")
        wr = csv.writer(fh)
        wr.writerow(cols)
        for r in rows:
            wr.writerow([r["res"], r["i_tail_ua"], f"{r['wf']:g}", f"{r['w_sized']:g}", r["n"],
                         f"{r['n_star']:.4f}", f"{r['k']:.5f}", f"{r['margin_mv']:.2f}",
                         f"{r['margin_below_mv']:.2f}"])
    load.cache_clear()
    return rows


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="clocked-tail finger fit -> " + CSV_PATH.name)
    ap.add_argument("--res", nargs="+", choices=tuple(GRID_UA),
                    help="refit only these load types (the other rows are kept)")
    a = ap.parse_args(argv)
    rows = generate(only=tuple(a.res) if a.res else None)
    print(f"wrote {CSV_PATH.relative_to(REPO)} ({len(rows)} points)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
