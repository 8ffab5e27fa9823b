"""CDL schematics of the current-mode PCells, written from their parameters.

Each writer takes a PCell's parameters (and ``name``, as the drawing functions do) and
returns the cell's CDL: ``.SUBCKT <name> <ports> ... .ENDS <name>``, in the format of
the hand-written files in cdl/ (``M.. d g s b sg13_lv_nmos w=..u l=..u ng=.. m=1``,
``R.. a b VSS rppd w=..u l=..u b=0 m=1``), the ports in the order of those files and
named as the layout's pins.  It is the LVS reference of a cell drawn at any size the
PCell accepts.

Every size comes from where the drawing takes it, never from a layout:

* the current-mode stages from their plan, :func:`fascil.cells.cml.stage_plan` viewed
  through :class:`fascil.cells.cml.Devices` (pair, tail or clocked tails, load);
* the selector family's tail switches from :mod:`fascil.cells.clkctl` (``SWITCH_W``,
  ``SWITCH_L``, ``PASS_FINGERS``, ``PULLDOWN_FINGERS``);
* the converters' inverters and amplifier from :mod:`fascil.cells.conv` (``C2C_INV``,
  ``AMP``, ``AMP_L``) and the row cells' gate length :data:`fascil.cmos.rowcells.L`;
* the replica bias from :mod:`fascil.cells.replica_bias` (:func:`replica_ratio`, ``N2``,
  ``N2_WF``, ``N2_L``, ``PAIR_L``, ``P``, ``P_WF``, ``P_L``, ``PC_L``).

A load of several series segments (the folded rsil loads) is written as one resistor of
the total length, as the hand-written CDL files write it (the kit LVS merges series
strips); the replica bias's loads are k strips of the buffer's load in series, one
resistor each, as its circuit is drawn and written.

Each writer first runs the drawing module's own parameter check, so a refused
parameter raises the drawing function's ValueError before anything is written.

    schematic("cml_div2", i_tail_ua=750, res="rsil")   # -> CDL of cml_div2_750u_rsil
    cml_div2(i_tail_ua=750, res="rsil")                # the same

The drawing modules import this module to register the writers with their PCells, so
it imports them only inside the writers.
"""
from __future__ import annotations

import textwrap

from ..template import BIAS_NET

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
#: the ports every template cell starts with (fascil.cells.cml._Builder)
SUPPLY_PORTS = ("VDD", "VSS", BIAS_NET)


def _num(v: float) -> str:
    """A size in um as the CDL files write it: no trailing zeros (35.72, 4, 0.13)."""
    s = f"{round(v, 4):.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("", "-0") else s


def _m(name: str, d: str, g: str, s: str, b: str, model: str, w: float, l: float,
       ng: int) -> str:
    return f"{name} {d} {g} {s} {b} {model} w={_num(w)}u l={_num(l)}u ng={int(ng)} m=1"


def _r(name: str, a: str, b: str, kind: str, w: float, l: float) -> str:
    return f"R{name} {a} {b} VSS {kind} w={_num(w)}u l={_num(l)}u b=0 m=1"


def _cdl(name: str, ports: list[str], lines: list[str], about: str) -> str:
    head = textwrap.wrap(f"{name}: {about} Written from the PCell parameters by "
                         f"fascil.cells.schematic (sizes from the plan the drawing reads); "
                         f"not derived from layout.", 86)
    out = [*(f"* {h}" for h in head),
           f".SUBCKT {name} {' '.join(ports)}", *lines, f".ENDS {name}"]
    return "\n".join(out) + "\n"


def _suffix(res: str) -> str:
    return "" if res == "rppd" else f"_{res}"


def _plan(i_tail_ua: int, res: str, family: str):
    from . import cml

    plan = cml.stage_plan(i_tail_ua * 1e-6, res, family)
    return cml.Devices.of(plan)


def _pair(dev, tag: str, d1: str, d2: str, g1: str, g2: str, s: str, k0: int = 1) -> list[str]:
    """The two devices of a switching pair (D1/G1, D2/G2 on source ``s``)."""
    sw = dev.switch
    return [_m(f"M{k0}{tag}", d1, g1, s, "VSS", NMOS, sw.w, sw.l, sw.ng),
            _m(f"M{k0 + 1}{tag}", d2, g2, s, "VSS", NMOS, sw.w, sw.l, sw.ng)]


def _tail(dev, name: str, s: str, gate: str) -> str:
    return _m(name, s, gate, "VSS", "VSS", NMOS, dev.tail.w, dev.tail.l, dev.tail.ng)


def _loads(dev, tag: str, outp: str, outn: str) -> list[str]:
    """The load pair, VDD to each output (one resistor of the total length each)."""
    return [_r(f"P{tag}", "VDD", outp, dev.res_kind, dev.res_w, dev.res_l),
            _r(f"N{tag}", "VDD", outn, dev.res_kind, dev.res_w, dev.res_l)]


def _latch(dev, tag: str, d: str, dn: str, q: str, qn: str, ck: str, ckn: str) -> list[str]:
    """Clocked-tail latch (fascil.cells.cml, docs/sizing.md): sampling pair on d/dn
    (D high pulls qn low) on the tail clocked by ``ck``, latching pair cross-coupled on
    q/qn on the tail clocked by ``ckn``, loads VDD to q and qn."""
    s1, s2 = f"S1{tag}", f"S2{tag}"
    return [*_pair(dev, tag, qn, q, d, dn, s1, 1),
            *_pair(dev, tag, qn, q, q, qn, s2, 3),
            _tail(dev, f"M5{tag}", s1, ck),
            _tail(dev, f"M6{tag}", s2, ckn),
            *_loads(dev, tag, q, qn)]


def _ms(dev, d: str, dn: str) -> list[str]:
    """Master (transparent while CK is low) and slave (while CK is high) latches; the
    master's inputs d/dn, its outputs QM/QMN; the slave's outputs Q/QN."""
    return [*_latch(dev, "M", d, dn, "QM", "QMN", "CKN", "CK"),
            *_latch(dev, "S", "QM", "QMN", "Q", "QN", "CK", "CKN")]


# --- the PCells --------------------------------------------------------------------------

def cml_buf(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> str:
    """CML buffer: pair INP/INN (INP high pulls OUTN down) on the tail (gate VB), loads."""
    from . import cml

    cml.check_params(i_tail_ua, res)
    dev = _plan(i_tail_ua, res, "buf")
    name = name or f"cml_buf_{i_tail_ua}u{_suffix(res)}"
    lines = [*_pair(dev, "", "OUTN", "OUTP", "INP", "INN", "S"),
             _tail(dev, "MT", "S", BIAS_NET),
             *_loads(dev, "", "OUTP", "OUTN")]
    return _cdl(name, [*SUPPLY_PORTS, "INP", "INN", "OUTP", "OUTN"], lines,
                f"CML buffer, I_tail = {i_tail_ua} uA, {res} loads.")


def cml_dlatch(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> str:
    """SCFL D-latch with clocked tails, transparent while CK is high."""
    from . import cml

    cml.check_params(i_tail_ua, res)
    dev = _plan(i_tail_ua, res, "latch")
    name = name or f"cml_dlatch_{i_tail_ua}u{_suffix(res)}"
    lines = _latch(dev, "", "D", "DN", "Q", "QN", "CK", "CKN")
    return _cdl(name, [*SUPPLY_PORTS, "D", "DN", "CK", "CKN", "Q", "QN"], lines,
                f"SCFL D-latch, clocked tails, I_tail = {i_tail_ua} uA per tail, {res} loads."
                f" VB passes through.")


def cml_dff(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> str:
    """Master-slave D flip-flop: Q takes D at the rising edge of CK."""
    from . import cml

    cml.check_params(i_tail_ua, res)
    dev = _plan(i_tail_ua, res, "latch")
    name = name or f"cml_dff_{i_tail_ua}u{_suffix(res)}"
    return _cdl(name, [*SUPPLY_PORTS, "D", "DN", "CK", "CKN", "Q", "QN"], _ms(dev, "D", "DN"),
                f"SCFL master-slave D flip-flop, I_tail = {i_tail_ua} uA per tail, {res} "
                f"loads. VB passes through.")


def _div2(name: str, i_tail_ua: int, res: str, master_pins: tuple[str, ...]) -> str:
    from . import cml

    cml.check_params(i_tail_ua, res)
    dev = _plan(i_tail_ua, res, "latch")
    # the master's inputs are the slave's inverted outputs: D = QN, DN = Q
    return _cdl(name, [*SUPPLY_PORTS, "CK", "CKN", "Q", "QN", *master_pins],
                _ms(dev, "QN", "Q"),
                f"SCFL static divide-by-2, I_tail = {i_tail_ua} uA per tail, {res} loads. "
                f"VB passes through.")


def cml_div2(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> str:
    """Static divide-by-2: the flip-flop with its inverted output fed back."""
    return _div2(name or f"cml_div2_{i_tail_ua}u{_suffix(res)}", i_tail_ua, res, ())


def cml_div2_iq(i_tail_ua: int = 1000, name: str | None = None) -> str:
    """The divider with the master latch's outputs QM/QMN as ports too."""
    return _div2(name or f"cml_div2_iq_{i_tail_ua}u", i_tail_ua, "rppd", ("QM", "QMN"))


def cml_demux12(i_tail_ua: int = 500, res: str = "rppd", name: str | None = None) -> str:
    """1:2 DEMUX: the latch stages of :data:`fascil.cells.demux.STAGES` (stage, transparent
    while CK is high, input net, output net; the inverted nets with an N suffix)."""
    from . import demux

    demux.check_demux12(i_tail_ua, res)
    dev = _plan(i_tail_ua, res, "latch")
    name = name or f"cml_demux12_{i_tail_ua}u"
    lines = []
    for tag, ck_high, d, q in demux.STAGES:
        ck, ckn = ("CK", "CKN") if ck_high else ("CKN", "CK")
        lines += _latch(dev, tag, d, d + "N", q, q + "N", ck, ckn)
    return _cdl(name, [*SUPPLY_PORTS, *demux.PINS], lines,
                f"SCFL 1:2 DEMUX (MS + MSS flip-flops), I_tail = {i_tail_ua} uA per tail, "
                f"{res} loads. VB passes through.")


#: what each two-pair cell is (fascil.cells.clkctl.KINDS)
TWO_PAIR = {"cml_sel": "2:1 selector", "cml_phase": "phase shifter",
            "cml_xor": "EXOR bit rotator"}


def two_pair(kind: str, i_tail_ua: int = 500, name: str | None = None) -> str:
    """Selector / phase shifter / bit rotator (:func:`fascil.cells.clkctl.two_pair_cell`):
    pair A and pair B (drains crossed for the bit rotator) on one load pair, each on its
    own tail (gates GA, GB), the tail gates switched between VB (pass device, on while
    its control is high) and VSS (pull-down) by the control pair."""
    from . import clkctl, cml

    if kind not in clkctl.KINDS:
        raise ValueError(f"kind={kind!r}: one of {', '.join(clkctl.KINDS)}")
    cml.check_params(i_tail_ua, "rppd")
    k = clkctl.KINDS[kind]
    dev = _plan(i_tail_ua, "rppd", "latch")
    name = name or f"{kind}_{i_tail_ua}u"
    a, an = k["a"]
    b, bn = k["b"]
    on_a, on_b = k["ctl"]
    d1, d2 = ("OUTP", "OUTN") if k["cross"] else ("OUTN", "OUTP")
    pw, pl, pd = clkctl.SWITCH_W, clkctl.SWITCH_L, clkctl.PASS_FINGERS
    nd = clkctl.PULLDOWN_FINGERS
    lines = [*_pair(dev, "", "OUTN", "OUTP", a, an, "SA", 1),
             *_pair(dev, "", d1, d2, b, bn, "SB", 3),
             _tail(dev, "M5", "SA", "GA"),
             _tail(dev, "M6", "SB", "GB"),
             _m("MWA", "GA", on_a, BIAS_NET, "VSS", NMOS, pw * pd, pl, pd),
             _m("MWB", "GA", on_b, "VSS", "VSS", NMOS, pw * nd, pl, nd),
             _m("MWC", "GB", on_b, BIAS_NET, "VSS", NMOS, pw * pd, pl, pd),
             _m("MWD", "GB", on_a, "VSS", "VSS", NMOS, pw * nd, pl, nd),
             *_loads(dev, "", "OUTP", "OUTN")]
    # ports: the inputs, the control pair as (X, XN), the outputs
    c0, c1 = k["ctl"]
    ctl = (c0, c1) if c1 == c0 + "N" else (c1, c0)
    if ctl[1] != ctl[0] + "N":
        raise AssertionError(f"{kind}: control pins {k['ctl']} are not a pair X/XN")
    ports = [*SUPPLY_PORTS, *dict.fromkeys([a, an, b, bn]), *ctl, "OUTP", "OUTN"]
    return _cdl(name, ports, lines,
                f"{TWO_PAIR[kind]}: two pairs on one load pair, switched tails, I_tail = "
                f"{i_tail_ua} uA, rppd loads; pair A on while {on_a} is high, pair B while "
                f"{on_b} is.")


def cml_sel(i_tail_ua: int = 500, name: str | None = None) -> str:
    """2:1 selector: OUT = S ? A : B."""
    return two_pair("cml_sel", i_tail_ua, name)


def cml_phase(i_tail_ua: int = 500, name: str | None = None) -> str:
    """Phase shifter: OUT = P90 ? D90 : D0."""
    return two_pair("cml_phase", i_tail_ua, name)


def cml_xor(i_tail_ua: int = 500, name: str | None = None) -> str:
    """EXOR bit rotator: OUT = D XOR INV."""
    return two_pair("cml_xor", i_tail_ua, name)


def cml_replica_bias(i_tail_ua: int = 500, name: str | None = None) -> str:
    """Replica bias (fascil/cells/replica_bias.py): the buffer's plan divided by k
    (:func:`~fascil.cells.replica_bias.replica_ratio`) as the replica, its loads k strips
    of the buffer's load in series; the OTA, output, compensation and start-up devices
    of rows N2 and P."""
    from . import cml
    from . import replica_bias as rb

    cml.check_params(i_tail_ua, "rppd")
    k, buf = rb.replica_ratio(i_tail_ua)
    name = name or f"cml_replica_bias_{i_tail_ua}u"
    wf = buf.switch.wf                     # row N1: every finger the buffer's width
    n_sw, n_tail = buf.switch.ng // k, buf.tail.ng // k
    lines = [_m("MRT", "CS", BIAS_NET, "VSS", "VSS", NMOS, wf * n_tail, buf.tail.l, n_tail),
             _m("MSN", "X", "VDD", "CS", "VSS", NMOS, wf * n_sw, buf.switch.l, n_sw),
             _m("MSF", "XO", "VREF", "CS", "VSS", NMOS, wf * n_sw, buf.switch.l, n_sw)]
    for side, out in (("A", "X"), ("B", "XO")):
        nodes = ["VDD", *(f"X{side}" if k == 2 else f"X{side}{j}" for j in range(1, k)), out]
        lines += [_r(f"{side}{j + 1}", nodes[j], nodes[j + 1], "rppd", buf.res_w, buf.res_l)
                  for j in range(k)]
    n2w, n2 = rb.N2_WF, rb.N2
    pw, p = rb.P_WF, rb.P
    lines += [_m("MA", "G1", "VREF", "S1", "VSS", NMOS, n2w * n2["PAIR"], rb.PAIR_L, n2["PAIR"]),
              _m("MB", "G", "X", "S1", "VSS", NMOS, n2w * n2["PAIR"], rb.PAIR_L, n2["PAIR"]),
              _m("MT2", "S1", BIAS_NET, "VSS", "VSS", NMOS, n2w * n2["MT2"], rb.N2_L, n2["MT2"]),
              _m("MPA", "G1", "G1", "VDD", "VDD", PMOS, pw * p["PA"], rb.P_L, p["PA"]),
              _m("MPB", "G", "G1", "VDD", "VDD", PMOS, pw * p["PB"], rb.P_L, p["PB"]),
              _m("MP", BIAS_NET, "G", "VDD", "VDD", PMOS, pw * p["MP"], rb.P_L, p["MP"]),
              _m("MD", BIAS_NET, BIAS_NET, "VSS", "VSS", NMOS, n2w * n2["MD"], rb.N2_L, n2["MD"]),
              _m("MPC", "VDD", "G", "VDD", "VDD", PMOS, pw * p["PC"], rb.PC_L, p["PC"]),
              _m("MSU", "VDD", "CS", BIAS_NET, "VSS", NMOS, n2w * n2["MSU"], rb.N2_L, n2["MSU"])]
    return _cdl(name, [*SUPPLY_PORTS, "VREF"], lines,
                f"replica bias of the {i_tail_ua} uA CML buffer family (replica 1/{k}).")


def cmos2cml(i_tail_ua: int = 500, res: str = "rppd", name: str | None = None) -> str:
    """CMOS-to-CML converter: inverters A -> AN -> AB driving the CML buffer's pair."""
    from . import conv
    from ..cmos.rowcells import L

    conv.check_cmos2cml(i_tail_ua, res)
    dev = _plan(i_tail_ua, res, "buf")
    name = name or f"cmos2cml_{i_tail_ua}u"
    wn, wp = conv.C2C_INV["wn"], conv.C2C_INV["wp"]
    lines = [_m("MN1", "AN", "A", "VSS", "VSS", NMOS, wn, L, 1),
             _m("MP1", "AN", "A", "VDD", "VDD", PMOS, wp, L, 1),
             _m("MN2", "AB", "AN", "VSS", "VSS", NMOS, wn, L, 1),
             _m("MP2", "AB", "AN", "VDD", "VDD", PMOS, wp, L, 1),
             *_pair(dev, "", "OUTN", "OUTP", "AB", "AN", "S"),
             _tail(dev, "MT", "S", BIAS_NET),
             *_loads(dev, "", "OUTP", "OUTN")]
    return _cdl(name, [*SUPPLY_PORTS, "A", "OUTP", "OUTN"], lines,
                f"CMOS-to-CML converter, I_tail = {i_tail_ua} uA, {res} loads.")


def _cml2cmos(kind: str, name: str | None) -> str:
    """NMOS pair (INP pulls N1, the mirror's diode node) on a tail (gate VB, or N1 when
    self-biased), PMOS mirror load, two inverters O1 -> O2 -> OUT."""
    from . import conv
    from ..cmos.rowcells import L

    name = name or kind
    amp = conv.AMP
    wf, nf, nt = amp["wf"], amp["pair_fingers"], amp["tail_fingers"][kind]
    gate = BIAS_NET if kind == "cml2cmos_da" else "N1"
    wn, wp = amp["wn"], amp["wp"]
    lines = [_m("M1", "N1", "INP", "S", "VSS", NMOS, wf * nf, conv.AMP_L, nf),
             _m("M2", "O1", "INN", "S", "VSS", NMOS, wf * nf, conv.AMP_L, nf),
             _m("MT", "S", gate, "VSS", "VSS", NMOS, wf * nt, conv.AMP_L, nt),
             _m("MP1", "N1", "N1", "VDD", "VDD", PMOS, wp, L, 1),
             _m("MP2", "O1", "N1", "VDD", "VDD", PMOS, wp, L, 1),
             _m("MN3", "O2", "O1", "VSS", "VSS", NMOS, wn, L, 1),
             _m("MP3", "O2", "O1", "VDD", "VDD", PMOS, wp, L, 1),
             _m("MN4", "OUT", "O2", "VSS", "VSS", NMOS, wn, L, 1),
             _m("MP4", "OUT", "O2", "VDD", "VDD", PMOS, wp, L, 1)]
    what = "tail on VB" if gate == BIAS_NET else "self-biased, tail on N1; VB passes through"
    return _cdl(name, [*SUPPLY_PORTS, "INP", "INN", "OUT"], lines,
                f"CML-to-CMOS converter, differential amplifier ({what}) and inverters.")


def cml2cmos_da(name: str | None = None) -> str:
    """CML-to-CMOS converter, amplifier tail on VB."""
    return _cml2cmos("cml2cmos_da", name)


def cml2cmos_sb(name: str | None = None) -> str:
    """Self-biased CML-to-CMOS converter, amplifier tail on the mirror's diode node."""
    return _cml2cmos("cml2cmos_sb", name)


#: PCell name -> writer
WRITERS = {f.__name__: f for f in (
    cml_buf, cml_dlatch, cml_dff, cml_div2, cml_demux12, cml_div2_iq, cml_phase, cml_xor,
    cml_sel, cml_replica_bias, cmos2cml, cml2cmos_da, cml2cmos_sb)}


def schematic(pcell: str, name: str | None = None, **params) -> str:
    """CDL of PCell ``pcell`` at ``params`` (cell ``name``, default the catalogue's
    naming); ValueError for a PCell without a writer here or a refused parameter."""
    if pcell not in WRITERS:
        raise ValueError(f"pcell={pcell!r}: no schematic writer; one of {', '.join(WRITERS)}")
    return WRITERS[pcell](name=name, **params)
