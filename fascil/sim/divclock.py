"""fmax and input sensitivity of any static divide-by-2 netlist, clocked by the clock
driver the library puts in front of it.

The speed study (:mod:`fascil.sim.speed`) measures schematic dividers of its design
points with their own clock drivers; the divider sweep (:mod:`fascil.sim.divider`)
drives the catalogue dividers with ideal sines at the designed clock levels.  This
bench takes a divider as it is drawn -- any netlist whose ``.SUBCKT`` has the ports
VDD VSS VB CK CKN Q QN (a ``cml_div2`` layout extracted by
:func:`fascil.verify.pex.extract`, or a hand CDL made ngspice-ready by
:func:`fascil.sim.functional.schematic_netlist`) -- with the plan it is drawn from
(:func:`fascil.sizing.catalogue.plan` with family "latch"), and clocks it with the
driver of the chosen design point sized for that plan
(:func:`fascil.sizing.points.clock_drive`).

Bench (:func:`deck`):

* DUT: the netlist's subcircuit (ports connected in the netlist's order) on its own
  VDD source, whose current is the one reported; VB from the plan's mirror reference
  (:func:`fascil.sim.stage_net.bias`, gate node ``nbias``).
* Load: the output pair drives one schematic CML buffer of the plan's tail current
  and load type (:func:`fascil.sizing.catalogue.plan`, family "buf"; fan-out of one,
  as in :mod:`fascil.sim.divider`), its tail on ``nbias``.
* Clock, ``source="driver"``: an ideal sine between VDD and VDD - V_sw of the
  benches' data buffer (:func:`fascil.sim.functional.driver`) into that schematic
  buffer (on its own mirror reference), whose outputs -- real CML levels -- drive the
  clock driver (:func:`fascil.sim.stage_net.clock_driver`): its CML clock buffer, then
  the coupling capacitors (cap_cmim), the bias resistors and the common-mode replica
  onto CK / CKN.  The clock buffer's tail mirrors the reference of its own plan
  (``ck_bias="driver"``): the plan sizes that tail at the design point's tail density
  (30 uA/um for the chosen point) while the catalogue's references run at the
  sizing's (22 uA/um).  On the DUT's reference instead (``ck_bias="dut"``) the clock
  buffer of cml_div2_1000u's driver carries 1.45 mA instead of 1.98 mA at tt (DC,
  balanced input; 1.34 against 1.82 mA at ss) and its schematic divides up to
  4.47 GHz instead of 4.93 GHz at tt, 2.86 instead of 3.73 GHz at ss.
  ``source="sine"``: an ideal sine of single-ended peak-to-peak ``amp`` straight into
  the coupling network (the clock buffer removed), for the sensitivity.
* Corner: the kit's MOS and resistor sections of :data:`fascil.sim.ngspice.CORNERS`
  and the ``cornerCAP.lib`` section of the MIM capacitors (speed study's header);
  KLU; one thread.

Pass criterion: :func:`fascil.sim.divider.judge` after the clock's common-mode loop
has settled (``speed.T_PRE``), the required swing ``speed.SWING_FRAC`` x the plan's
V_sw unless given.  :func:`fmax` and :func:`sensitivity` are the speed study's searches
(:func:`fascil.sim.speed.fmax_search`, :func:`fascil.sim.speed.sensitivity_search`),
bounded by step counts; the sensitivity covers the grid frequencies
(``speed.GRID``) up to fmax.  Every simulated point has its own run folder
``build/sim/<run_dir>/<corner>/<source>/<point>`` (:func:`fascil.sim.ngspice.run`,
reused while its inputs are unchanged).

    python -m fascil.sim.divclock NETLIST CELL --i-tail-ua 750 --res rsil [--corners tt ss]
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sizing import catalogue
from ..sizing import points as P
from ..sizing.plan import StagePlan
from ..verify.pex import subckt_ports
from . import ngspice as ng
from . import speed as S
from . import stage_net as sn
from .divider import swing_reached
from .functional import driver

#: bench node of each DUT port
PORTS = {"VDD": "vdut", "VSS": "0", "VB": "nbias", "CK": "ck", "CKN": "ckn", "Q": "q",
         "QN": "qn"}
SOURCES = ("driver", "sine")
CK_BIAS = ("driver", "dut")


class DivClockError(RuntimeError):
    pass


def required_swing(plan: StagePlan) -> float:
    """The output swing a divider of ``plan`` must reach: SWING_FRAC x V_sw."""
    return S.SWING_FRAC * plan.v_sw


def load_plan(plan: StagePlan) -> StagePlan:
    """The output's load: the catalogue's buffer of the plan's tail current and load
    type."""
    return catalogue.plan(plan.i_tail, plan.res_type, "buf")


def deck(netlist: Path, cell: str, plan: StagePlan, corner: str, f: float, *,
         source: str = "driver", amp: float | None = None, t_stop: float,
         dp: P.DesignPoint | str = P.CHOSEN, ck_bias: str = "driver") -> str:
    """The bench of the module docstring at clock frequency ``f``: ``source`` "driver"
    (the data buffer and the clock driver; ``amp`` overrides the ideal sine's
    peak-to-peak at the data buffer's input) or "sine" (``amp`` single-ended
    peak-to-peak into the coupling network); ``t_stop`` the transient's end."""
    if source not in SOURCES:
        raise ValueError(f"source {source!r}: driver or sine")
    if ck_bias not in CK_BIAS:
        raise ValueError(f"ck_bias {ck_bias!r}: driver or dut")
    if source == "sine" and amp is None:
        raise ValueError("source 'sine' needs an amplitude")
    if f <= 0:
        raise ValueError(f"clock frequency {f} Hz: must be > 0")
    netlist = Path(netlist).resolve()
    ports = subckt_ports(netlist, cell)
    unknown = [p for p in ports if p not in PORTS]
    missing = [p for p in PORTS if p not in ports]
    if unknown or missing:
        raise DivClockError(f"{netlist}: .SUBCKT {cell} ports {ports}; the bench connects "
                            f"exactly {' '.join(PORTS)}")
    c = ng.CORNERS[corner]
    drive = P.clock_drive(plan, dp)
    dbuf = driver()
    load = load_plan(plan)
    nb_k = "nbias_k" if ck_bias == "driver" else "nbias"
    lines = [f".include {netlist}", f"VDUT vdut 0 dc {c.vdd:g}", f"VAUX vdd 0 dc {c.vdd:g}"]
    lines += sn.bias(plan)
    lines.append(f"XDUT {' '.join(PORTS[p] for p in ports)} {cell}")
    lines += sn.buffer(load, "L", "q", "qn", "lp", "ln")
    if source == "driver":
        hi, lo = c.vdd, c.vdd - dbuf.v_sw
        a = hi - lo if amp is None else amp
        cm = (hi + lo) / 2
        lines += sn.bias(dbuf, nbias="nbias_data", tag="REFD")
        if ck_bias == "driver":
            lines += sn.bias(drive.buffer, nbias=nb_k, tag="REFK")
        lines += [S._sine("ci", cm, a, f), S._sine("cin", cm, a, f, "-")]
        lines += sn.buffer(dbuf, "D", "ci", "cin", "di", "din", nbias="nbias_data")
        lines += sn.clock_driver(drive, "di", "din", "ck", "ckn", nbias=nb_k,
                                 c_clock=plan.wiring.c_clock)
    else:
        if drive.kind == "follower":
            lines += sn.bias(drive.buffer, nbias=nb_k, tag="REFK")
        cm = c.vdd - drive.buffer.v_sw / 2
        lines += [S._sine("cs", cm, amp, f), S._sine("csn", cm, amp, f, "-")]
        lines += sn.clock_network(drive, "cs", "csn", "ck", "ckn", nbias=nb_k,
                                  c_clock=plan.wiring.c_clock)
    lines.append(f".ic v(q)={c.vdd:g} v(qn)={c.vdd - plan.v_sw:g}")
    T = 1.0 / f
    vec = ["v(q)", "v(qn)", "i(vdut)", "v(ck)", "v(ckn)"]
    amp_s = "" if amp is None else f" amp={amp:.4g}"
    return (S._header(f"{cell}: divider, {source} clock f={f:.4g}{amp_s}, {netlist.name}",
                      corner)
            + "\n".join(lines) + "\n"
            + S._ctl(min(T / 40, S.STEP_MAX), t_stop, vec,
                     ["v(q)", "v(qn)", "vdut#branch", "v(ck)", "v(ckn)"]))


def default_run_dir(netlist: Path) -> str:
    return f"divclock/{Path(netlist).name.removesuffix('.spice')}"


def point(netlist: Path, cell: str, plan: StagePlan, corner: str, f: float, *,
          source: str = "driver", amp: float | None = None, run_dir: str | None = None,
          s_min: float | None = None, dp: P.DesignPoint | str = P.CHOSEN,
          ck_bias: str = "driver") -> dict:
    """One transient of :func:`deck`, judged with the required swing ``s_min``
    (default :func:`required_swing`): ``ok``, ``why``, ``swing`` (single-ended
    peak-to-peak of Q over the counted window), ``swing_reached`` (the smallest peak
    |V(Q) - V(QN)| between transitions, what the swing criterion compares with
    ``s_min``; None without two transitions), ``s_min``, ``i_ma`` (the DUT's mean supply
    current), the clock at CK (``ck_high``, ``ck_low``, ``ck_pp``, ``ck_mean_high``,
    ``ck_mean_low``)."""
    s_min = required_swing(plan) if s_min is None else s_min
    key = f"{f / 1e9:.4f}G" + (f"_a{amp:.4f}" if amp is not None else "")
    run_dir = run_dir or default_run_dir(netlist)
    bias = "" if ck_bias == "driver" else f"_ckbias_{ck_bias}"
    d = ng.run(deck(netlist, cell, plan, corner, f, source=source, amp=amp,
                    t_stop=S.tran_stop(f), dp=dp, ck_bias=ck_bias),
               f"{run_dir}/{corner}/{source}{bias}/{key}", reuse=True)
    r = S.measure(d, f, s_min, "v(q)", "v(qn)")
    m = d["time"] >= S.T_PRE
    reached = swing_reached(d["time"][m] - S.T_PRE, d["v(q)"][m], d["v(qn)"][m], f, s_min)
    return dict(f=f, amp=amp, **r, swing_reached=reached, s_min=s_min)


def fmax(netlist: Path, cell: str, plan: StagePlan, corner: str, log=print,
         run_dir: str | None = None, *, dp: P.DesignPoint | str = P.CHOSEN,
         ck_bias: str = "driver", progress=None) -> dict:
    """The highest clock frequency at which the driver-clocked divider divides
    (:func:`fascil.sim.speed.fmax_search`): ``fmax``, ``first_fail`` (Hz), ``at_fmax``
    and ``fail`` (the :func:`point` results at both).  ``progress(line)``: called after
    every simulated point."""
    def one(f):
        r = point(netlist, cell, plan, corner, f, run_dir=run_dir, dp=dp, ck_bias=ck_bias)
        if progress:
            progress(f"{cell} {corner} fmax search: {f / 1e9:.3f} GHz "
                     f"{'divides' if r['ok'] else 'fails: ' + r['why']}")
        return r
    return S.fmax_search(one, f"{cell} {corner}", log)


def sensitivity(netlist: Path, cell: str, plan: StagePlan, corner: str, f_top: float,
                run_dir: str | None = None, *, dp: P.DesignPoint | str = P.CHOSEN,
                jobs: int = 1, progress=None, grid=None) -> list[dict]:
    """Per grid frequency (``speed.GRID``) up to ``f_top`` (the driver-clocked fmax):
    the smallest ideal sine amplitude into the coupling network that still divides
    (``a_min``, V single-ended peak-to-peak; None if even ``speed.A_MAX`` fails) and
    the clock amplitude it gives at CK (``a_pin``)
    (:func:`fascil.sim.speed.sensitivity_search`).  Below ``f_top`` the search of one
    frequency does not depend on the others', so ``jobs`` frequencies run at a time.
    ``progress(line)``: called after every simulated point; ``grid``: other
    frequencies than ``speed.GRID``."""
    def at(f_, a):
        r = point(netlist, cell, plan, corner, f_, source="sine", amp=a, run_dir=run_dir,
                  dp=dp)
        if progress:
            progress(f"{cell} {corner} sensitivity: {f_ / 1e9:g} GHz, {a * 1e3:.0f} mV "
                     f"{'divides' if r['ok'] else 'fails'}")
        return r

    def one(f):
        return S.sensitivity_search(at, f"{cell} {corner}", f_top, grid=[f])
    grid = [f for f in (S.GRID if grid is None else grid) if f <= f_top]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return [row for rows in ex.map(one, grid) for row in rows]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path)
    ap.add_argument("cell")
    ap.add_argument("--i-tail-ua", type=float, required=True)
    ap.add_argument("--res", default="rppd", choices=catalogue.RES_KINDS)
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(ng.CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-sens", action="store_true", help="fmax only")
    a = ap.parse_args(argv)
    plan = catalogue.plan(a.i_tail_ua * 1e-6, a.res, "latch")
    jobs = max(1, a.jobs)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fms = list(ex.map(lambda c: fmax(a.netlist, a.cell, plan, c), a.corners))
    print(f"fmax: {time.monotonic() - t0:.0f} s wall", flush=True)
    for corner, fm in zip(a.corners, fms):
        at = fm["at_fmax"]
        print(f"{a.cell} {corner}: fmax {fm['fmax'] / 1e9:.2f} GHz (fails "
              f"{fm['first_fail'] / 1e9:.2f}: {fm['fail']['why']})"
              + (f", I {at['i_ma']:.2f} mA, swing {at['swing'] * 1e3:.0f} mV, CK "
                 f"{at['ck_pp'] * 1e3:.0f} mV p-p" if at else ""), flush=True)
        if a.no_sens or not fm["fmax"]:
            continue
        t1 = time.monotonic()
        rows = sensitivity(a.netlist, a.cell, plan, corner, fm["fmax"], jobs=jobs)
        print(f"{a.cell} {corner} sensitivity: {time.monotonic() - t1:.0f} s wall", flush=True)
        for r in rows:
            print(f"  {r['f'] / 1e9:5.1f} GHz: "
                  + ("no division at A_MAX" if r["a_min"] is None else
                     f"a_min {r['a_min'] * 1e3:.0f} mV (at CK {r['a_pin'] * 1e3:.0f} mV p-p)"),
                  flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
