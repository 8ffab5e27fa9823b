"""Schematic netlists of current-mode stages, written from their plans.

Every number comes from a :class:`fascil.sizing.plan.StagePlan` (or its
:class:`~fascil.sizing.plan.ClockDrive`); the devices are the kit's ``sg13_lv_nmos``
(pre_layout=1), ``rppd``/``rsil`` and ``cap_cmim`` subcircuits; the plan's wiring budget
is added as capacitance to ground on each node it names.  The functions return lists of
netlist lines; ``vdd`` / ``vss`` are node names so that a bench can give the device
under test a supply of its own.
"""
from __future__ import annotations

import math

from ..sizing.plan import ClockDrive, StagePlan
from .decks import M, R

#: the kit's MIM capacitor density (cornerCAP.lib cap_carea, typical), fF/um^2
CMIM_FF_UM2 = 1.5
#: cornerCAP.lib section per corner: the coupling capacitor at its low end at ss
#: (the smallest clock amplitude), at its high end at ff
CAP_SECTION = {"tt": "cap_typ", "ss": "cap_bcs", "ff": "cap_wcs"}


def _m(name, d, g, s, size, b="0") -> str:
    return M(name, d, g, s, size.w, size.l, size.ng, b).line()


def _r(name, a, b, size) -> list[str]:
    return R(name, a, b, size.kind, size.w, size.l, size.segments).lines()


def cmim(name: str, a: str, b: str, c_ff: float) -> str:
    """A square kit MIM capacitor of ``c_ff`` (typical)."""
    side = math.sqrt(c_ff / CMIM_FF_UM2)
    return f"{name} {a} {b} cap_cmim w={side:.4g}u l={side:.4g}u"


def wire(name: str, node: str, c_ff: float, vss: str = "0") -> list[str]:
    return [f"C{name} {node} {vss} {c_ff:g}f"] if c_ff > 0 else []


def bias(plan: StagePlan, vdd: str = "vdd", nbias: str = "nbias", tag: str = "REF"
         ) -> list[str]:
    """The mirror reference of the plan's constant tails: ``i_ref`` (ideal, the same at
    every corner) into ``nbias``; the reference's drain below ``r_ref``."""
    b = plan.bias
    out = [f"I{tag} {vdd} {nbias} dc {b.i_ref:.6g}"]
    if b.r_ref is not None:
        out += _r(f"XR{tag}", nbias, f"{nbias}_d", b.r_ref)
        out.append(_m(f"XM{tag}", f"{nbias}_d", nbias, "0", b.m_ref))
    else:
        out.append(_m(f"XM{tag}", nbias, nbias, "0", b.m_ref))
    return out


def buffer(plan: StagePlan, p: str, inp: str, inn: str, outp: str, outn: str,
           vdd: str = "vdd", nbias: str = "nbias") -> list[str]:
    """CML buffer: pair on a constant tail (gate ``nbias``), resistive loads, the
    plan's output wiring."""
    a = f"{p.lower()}_a"
    return (_r(f"XR{p}1", vdd, outn, plan.load) + _r(f"XR{p}2", vdd, outp, plan.load)
            + [_m(f"XM{p}1", outn, inp, a, plan.m_switch),
               _m(f"XM{p}2", outp, inn, a, plan.m_switch),
               _m(f"XM{p}3", a, nbias, "0", plan.m_tail)]
            + wire(f"{p}1", outp, plan.wiring.c_out) + wire(f"{p}2", outn, plan.wiring.c_out))


def latch(plan: StagePlan, p: str, d: str, dn: str, q: str, qn: str, ck: str, ckn: str,
          vdd: str = "vdd", nbias: str = "nbias") -> list[str]:
    """D-latch, transparent while ``ck`` is high.  clocked_tail: the sampling pair's
    tail is a device with its gate on ``ck``, the latching pair's on ``ckn``; stacked:
    both pairs on a clock pair on a constant tail (gate ``nbias``)."""
    if plan.topology not in ("clocked_tail", "stacked"):
        raise ValueError(f"{plan.point}: {plan.topology} is not a latch")
    a1, a2 = f"{p.lower()}_a1", f"{p.lower()}_a2"
    out = (_r(f"XR{p}1", vdd, q, plan.load) + _r(f"XR{p}2", vdd, qn, plan.load)
           + [_m(f"XM{p}1", qn, d, a1, plan.m_switch), _m(f"XM{p}2", q, dn, a1, plan.m_switch),
              _m(f"XM{p}3", qn, q, a2, plan.m_latch), _m(f"XM{p}4", q, qn, a2, plan.m_latch)])
    if plan.topology == "clocked_tail":
        out += [_m(f"XM{p}5", a1, ck, "0", plan.m_clk), _m(f"XM{p}6", a2, ckn, "0", plan.m_clk)]
    elif plan.topology == "stacked":
        b = f"{p.lower()}_b"
        out += [_m(f"XM{p}5", a1, ck, b, plan.m_clk), _m(f"XM{p}6", a2, ckn, b, plan.m_clk),
                _m(f"XM{p}7", b, nbias, "0", plan.m_tail)]
    return out + wire(f"{p}q", q, plan.wiring.c_out) + wire(f"{p}qn", qn, plan.wiring.c_out)


def clock_driver(drive: ClockDrive, inp: str, inn: str, ck: str, ckn: str,
                 vdd: str = "vdd", nbias: str = "nbias", c_clock: float = 0.0,
                 p: str = "K") -> list[str]:
    """The library's clock driver: a CML clock buffer at data levels (inputs ``inp`` /
    ``inn``; its tail mirrors ``nbias``), then :func:`clock_network` onto ``ck`` /
    ``ckn``; ``c_clock``: the wiring budget of each clock input."""
    op, on = f"{p.lower()}_o", f"{p.lower()}_on"
    return (buffer(drive.buffer, f"{p}B", inp, inn, op, on, vdd, nbias)
            + clock_network(drive, op, on, ck, ckn, vdd, nbias, c_clock, p))


def clock_network(drive: ClockDrive, src_p: str, src_n: str, ck: str, ckn: str,
                  vdd: str = "vdd", nbias: str = "nbias", c_clock: float = 0.0,
                  p: str = "K") -> list[str]:
    """What lies between the clock buffer's outputs ``src_p`` / ``src_n`` and the clock
    inputs: the coupling capacitors, the bias resistors and the replica that sets the
    common mode (ac), or the source followers and their sinks (follower).  The
    sensitivity benches drive it from an ideal sine instead of the buffer."""
    if drive.kind in ("ac", "ac_stacked"):
        cm = f"{p.lower()}_cm"
        out = [cmim(f"XC{p}1", src_p, ck, drive.c_couple),
               cmim(f"XC{p}2", src_n, ckn, drive.c_couple)]
        out += _r(f"XR{p}G1", ck, cm, drive.r_bias) + _r(f"XR{p}G2", ckn, cm, drive.r_bias)
        out += [f"I{p}CM {vdd} {cm} dc {drive.i_cm:.6g}", cmim(f"XC{p}CM", cm, "0", drive.c_cm)]
        if drive.kind == "ac":
            x = f"{cm}_x"
            out += [_m(f"XM{p}C", cm, vdd, x, drive.m_casc),
                    _m(f"XM{p}R1", x, ck, "0", drive.m_cm),
                    _m(f"XM{p}R2", x, ckn, "0", drive.m_cm)]
        else:
            out += [_m(f"XM{p}R", cm, cm, f"{cm}_s", drive.m_cm)]
            out += _r(f"XR{p}R", f"{cm}_s", "0", drive.r_replica)
    elif drive.kind == "follower":
        out = [_m(f"XM{p}F1", vdd, src_p, ck, drive.m_follow),
               _m(f"XM{p}F2", vdd, src_n, ckn, drive.m_follow),
               _m(f"XM{p}S1", ck, nbias, "0", drive.m_sink),
               _m(f"XM{p}S2", ckn, nbias, "0", drive.m_sink)]
    else:
        raise ValueError(f"clock drive {drive.kind!r}: ac or follower")
    return out + wire(f"{p}1", ck, c_clock) + wire(f"{p}2", ckn, c_clock)
