"""SPICE deck generators (plain text, kit subcircuits, ngspice dialect).

All MOS devices are instances of the kit's ``sg13_lv_nmos`` subcircuit with
its default ``pre_layout=1`` (pre-layout sizing: no extracted parasitics).
Their PSP instance inside the subcircuit is ``n.<xname>.nsg13_lv_nmos``; the
operating-point quantities are read as ``@n.<xname>.nsg13_lv_nmos[param]``.
"""

from __future__ import annotations

from dataclasses import dataclass

from .ngspice import Corner, control_block, header

#: PSP103 operating-point parameters read for every device.
OP_PARAMS = ("ids", "vgs", "vds", "vsb", "vdss", "vth", "gm", "gds")


def psp(xname: str, param: str) -> str:
    return f"@n.{xname.lower()}.nsg13_lv_nmos[{param}]"


@dataclass(frozen=True)
class M:
    """One sg13_lv_nmos instance (sizes in um)."""
    name: str
    d: str
    g: str
    s: str
    w: float
    l: float
    ng: int
    b: str = "0"

    def line(self) -> str:
        return (f"{self.name} {self.d} {self.g} {self.s} {self.b} sg13_lv_nmos "
                f"w={self.w:.4g}u l={self.l:.4g}u ng={self.ng} m=1")


@dataclass(frozen=True)
class R:
    """One kit poly resistor (rppd / rsil) made of ``segments`` equal
    segments in series; ``w``/``l`` per segment in um."""
    name: str
    a: str
    b: str
    kind: str
    w: float
    l: float
    segments: int = 1

    def lines(self) -> list[str]:
        nodes = [self.a] + [f"{self.name}_{k}" for k in range(1, self.segments)] + [self.b]
        out = []
        for k in range(self.segments):
            nm = self.name if self.segments == 1 else f"{self.name}s{k}"
            out.append(f"{nm} {nodes[k]} {nodes[k + 1]} 0 {self.kind} "
                       f"w={self.w:.4g}u l={self.l:.4g}u")
        return out


def netlist(devices: list) -> str:
    out: list[str] = []
    for dev in devices:
        out += [dev.line()] if isinstance(dev, M) else dev.lines()
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------
# device characterisation
# --------------------------------------------------------------------------
CHAR_PARAMS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth")


def nmos_char_deck(corner: Corner, l_um: float, vds: float, vsb: float,
                   w_um: float, ng: int, vgs_max: float, step: float = 0.005
                   ) -> tuple[str, list[str]]:
    """VGS sweep of one sg13_lv_nmos at fixed VDS and VSB (bulk at 0,
    source lifted by VSB)."""
    vec = [psp("x1", p) for p in CHAR_PARAMS]
    body = (f"X1 d g s 0 sg13_lv_nmos w={w_um:g}u l={l_um:g}u ng={ng} m=1\n"
            f"VS s 0 dc {vsb:g}\n"
            f"VD d s dc {vds:g}\n"
            f"VG g s dc 0\n")
    deck = (header(f"sg13_lv_nmos characterisation L={l_um}u VDS={vds} "
                   f"VSB={vsb}", corner, resistors=False)
            + body + control_block(f"dc VG 0.1 {vgs_max:g} {step:g}", vec))
    return deck, vec


def resistor_deck(corner: Corner, kind: str, geoms: list[tuple[float, float]],
                  v: float = 0.01) -> tuple[str, list[str]]:
    """Small-signal resistance of the kit resistor subcircuit for several
    (w, l) geometries: each biased with *v* volts, current read back."""
    lines, vec, saves = [], [], []
    for k, (w, l) in enumerate(geoms):
        lines.append(f"XR{k} n{k} 0 0 {kind} w={w:g}u l={l:g}u")
        lines.append(f"V{k} n{k} 0 dc {v:g}")
        vec.append(f"i(v{k})")
        saves.append(f"v{k}#branch")
    deck = (header(f"{kind} resistance check", corner) + "\n".join(lines)
            + "\n" + control_block("op", vec, saves=saves))
    return deck, vec


# --------------------------------------------------------------------------
# current-mode cells (sizes from a fascil.sizing.plan.StagePlan or a method.CmlSizes:
# the same field names; the bias from a plan's Bias or a CmlSizes)
# --------------------------------------------------------------------------
def _m(name, d, g, s, size) -> M:
    return M(name, d, g, s, size.w, size.l, size.ng)


def _r(name, a, b, size) -> R:
    return R(name, a, b, size.kind, size.w, size.l, size.segments)


def bias_net(sz) -> list:
    """Mirror reference: I_ref into the gate node ``nbias``; the reference
    drain ``nref`` hangs below r_ref so that its VDS matches the tail's.  ``sz``: anything
    with ``i_ref``, ``m_ref``, ``r_ref`` (a plan's ``bias``, a CmlSizes)."""
    devs = [f"Iref vdd nbias dc {sz.i_ref:.6g}"]
    if sz.r_ref is not None:
        devs.append(_r("XRREF", "nbias", "nref", sz.r_ref))
        devs.append(_m("XMREF", "nref", "nbias", "0", sz.m_ref))
    else:
        devs.append(_m("XMREF", "nbias", "nbias", "0", sz.m_ref))
    return devs


def buffer_net(sz, p: str, inp: str, inn: str, outp: str, outn: str) -> list:
    """CML buffer: pair on a constant tail (gate at nbias), resistive loads."""
    return [
        _r(f"XR{p}1", "vdd", outn, sz.load),
        _r(f"XR{p}2", "vdd", outp, sz.load),
        _m(f"XM{p}1", outn, inp, f"{p.lower()}a", sz.m_switch),
        _m(f"XM{p}2", outp, inn, f"{p.lower()}a", sz.m_switch),
        _m(f"XM{p}3", f"{p.lower()}a", "nbias", "0", sz.m_tail),
    ]


def latch_net(sz, p: str = "L") -> list:
    """Clocked-tail SCFL D-latch: sampling pair (M1/M2) and latching pair
    (M3/M4) on their own current-source transistors M5/M6 whose gates are
    CLK/CLKB; resistive loads."""
    a1, a2 = f"{p.lower()}a1", f"{p.lower()}a2"
    return [
        _r(f"XR{p}1", "vdd", "q", sz.load),
        _r(f"XR{p}2", "vdd", "qb", sz.load),
        _m(f"XM{p}1", "qb", "d", a1, sz.m_switch),
        _m(f"XM{p}2", "q", "db", a1, sz.m_switch),
        _m(f"XM{p}3", "qb", "q", a2, sz.m_latch),
        _m(f"XM{p}4", "q", "qb", a2, sz.m_latch),
        _m(f"XM{p}5", a1, "clk", "0", sz.m_clk),
        _m(f"XM{p}6", a2, "clkb", "0", sz.m_clk),
    ]


def latch3_net(sz, m_clk3, p: str = "T") -> list:
    """Reference three-level SCFL D-latch (Fig. 3.24 style): sampling and
    latching pairs on a clock pair on one constant tail (gate nbias)."""
    a1, a2, b = f"{p.lower()}a1", f"{p.lower()}a2", f"{p.lower()}b"
    return [
        _r(f"XR{p}1", "vdd", "q", sz.load),
        _r(f"XR{p}2", "vdd", "qb", sz.load),
        _m(f"XM{p}1", "qb", "d", a1, sz.m_switch),
        _m(f"XM{p}2", "q", "db", a1, sz.m_switch),
        _m(f"XM{p}3", "qb", "q", a2, sz.m_latch),
        _m(f"XM{p}4", "q", "qb", a2, sz.m_latch),
        _m(f"XM{p}5", a1, "clk", b, m_clk3),
        _m(f"XM{p}6", a2, "clkb", b, m_clk3),
        _m(f"XM{p}7", b, "nbias", "0", sz.m_tail),
    ]


def mos_names(devs: list) -> list[str]:
    return [d.name for d in devs if isinstance(d, M)]


def op_vectors(mnames: list[str], nodes: list[str]) -> list[str]:
    return [f"v({n})" for n in nodes] + [psp(m, p) for m in mnames for p in OP_PARAMS]


def cell_deck(title: str, corner: Corner, devs: list, sources: list[str],
              mnames: list[str], nodes: list[str], analysis: str = "op",
              nodeset: dict | None = None) -> tuple[str, list[str]]:
    lines = [f"VDD vdd 0 dc {corner.vdd:g}"] + sources
    for d in devs:
        if isinstance(d, str):
            lines.append(d)
        elif isinstance(d, M):
            lines.append(d.line())
        else:
            lines += d.lines()
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({k})={v:.6g}" for k, v in nodeset.items()))
    vec = op_vectors(mnames, nodes)
    return header(title, corner) + "\n".join(lines) + "\n" + control_block(analysis, vec), vec
