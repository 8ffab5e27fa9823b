"""Functional benches of the current-mode cells: extracted or schematic
netlist, tt or ss, outputs checked against the cell's Verilog model.

For one cell (a catalogue ``cml_*`` entry) and one corner:

1. A stimulus (``stimulus``): pseudo-random data bits, a clock, and the sample times
   (the end of each bit / just before each clock edge).
2. The expected output at every sample time comes from the cell's Verilog model
   (``verilog/<pcell>.v``) run in Icarus on the same stimulus (``expected``): never
   written by hand.
3. An ngspice transient (``tran_deck``): the cell's netlist, its differential inputs
   driven by schematic CML buffers (the 1 mA design of ``fascil.sizing``, :func:`driver`;
   their inputs are ideal ramps at the data levels), clock inputs level-shifted from
   such a buffer to the clocked-tail levels (high = V_bias of the mirror, low = V_bias -
   V_clk: docs/sizing.md; V_clk from the cell's plan, :func:`plan`), each output loaded
   by a schematic CML buffer, the bias from the sizing's mirror reference, the cell's
   VDD on its own source (supply current).
4. The check (``check_cell``, the verdict on the waveforms ``judge``): for every output (``Cell.outs``: one pair, two for the
   1:2 DEMUX, Q0 and Q1) at every sample where the model's output is defined,
   sign(V(Q) - V(QN)) equals the model's Q and |V(Q) - V(QN)| (the single-ended swing)
   is at least the required swing (``swing_min``).  A buffer also gets a DC transfer
   check (``dc_check``): gain at balance above 1, offset within 10 % of V_sw, saturated
   output at least the required swing.

Required swing: the design swing is V_sw = 0.30 V (fascil.sizing.catalogue.V_SW).  The
requirement is a written limit of the spec, ``swing.functional`` in spec/targets.toml
(read through :func:`fascil.spec.limit`), per load type (rppd, rsil) and corner: the
worst DC swing of the sized stage (every variant and state that ``make op`` measured)
less a settling allowance of 5 %: the sizing's DC benches give each variant its own
bias reference and read a settled operating point, while this bench biases every cell
from the 1 mA design's mirror and samples a transient (the cells' tail currents differ
from the sizing's by a few percent).  reports/extracted.md shows the margins.

The CML/CMOS converters (``CONVERTERS``) run on the same bench: a CMOS input (cmos2cml's
A) is driven by two schematic inverters from an ideal 0/VDD ramp; a CMOS output
(cml2cmos_*'s OUT) is loaded by one schematic inverter and checked as V(OUT) - VDD/2,
which must come within CMOS_RAIL_FRAC of VDD of the rail at every sample.  The
converter table (``fascil.sim.converters``, ``make char-conv``) reuses this bench with
a square wave.

    python -m fascil.sim.functional [--corners tt ss] [--view extracted schematic] [CELL ...]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice as ng
from .decks import bias_net, buffer_net, netlist as dev_netlist

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
VERILOG = ROOT / "verilog"

#: the spec's limit of the required swing, by load type and corner
SWING_LIMIT = "swing.functional"
#: a buffer's input-referred DC offset must stay within this fraction of V_sw
OFFSET_FRAC = 0.10
#: clock period (ps) of the benches and the number of clock cycles / data bits
PERIOD_PS = 1000
N_CYCLES = 8
#: ramp time (0-100 %) of the ideal sources that drive the input buffers
RAMP_PS = 20
#: transient step (ps): also ngspice's largest internal step (TMAX defaults to it)
TSTEP_PS = 5
DRIVER_I_TAIL = 1e-3

KINDS = ("cml_buf", "cml_dlatch", "cml_dff", "cml_div2", "cml_demux12")
#: the clock-control cells (fascil/cells/clkctl.py, fascil/cells/replica_bias.py)
CLKCTL = ("cml_sel", "cml_phase", "cml_xor", "cml_div2_iq", "cml_replica_bias")
#: per clock-control kind: differential data inputs (driven by data buffers), the clock
#: input, DC control inputs (complementary CMOS levels, ideal sources) and the output
#: pairs (the first is the one delay is measured on)
CLKCTL_PINS = {
    "cml_div2_iq": {"clock": ("CK", "CKN"), "out": [("Q", "QN"), ("QM", "QMN")]},
    "cml_sel": {"data": [("A", "AN"), ("B", "BN")], "ctl": [("S", "SN")],
                "out": [("OUTP", "OUTN")]},
    "cml_phase": {"data": [("D0", "D0N"), ("D90", "D90N")], "ctl": [("P90", "P90N")],
                  "out": [("OUTP", "OUTN")]},
    "cml_xor": {"data": [("D", "DN")], "ctl": [("INV", "INVN")], "out": [("OUTP", "OUTN")]},
    # a bias cell: the bench's buffer of the cell's family runs on the cell's VB (its
    # data input and output are the bench's), the cell's VREF is V_sw below VDD
    "cml_replica_bias": {"data": [("INP", "INN")], "out": [("OUTP", "OUTN")],
                         "biases": "cml_buf"},
}
#: Verilog path of the slave latch's Q in each divider model (the bench forces the
#: start state there, as the transient's .ic does)
DIV_STATE = {"cml_div2": "dut.ff.slave.Q", "cml_div2_iq": "dut.slave.Q"}
#: the CML/CMOS converters (fascil/cells/conv.py): a CMOS input (cmos2cml) or a CMOS
#: output (cml2cmos_*) on the same bench
CONVERTERS = ("cmos2cml", "cml2cmos_da", "cml2cmos_sb")
#: a CMOS output must come within this fraction of VDD of its rail at every sample
CMOS_RAIL_FRAC = 0.10
#: a CMOS input is driven by this many schematic inverters (fascil_inv_x1 sizes) from
#: an ideal ramp; the load of a CMOS output is one such inverter
CMOS_INV = {"wn": 0.74, "wp": 1.12}


# --- the cell ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Cell:
    name: str
    kind: str              # one of KINDS, CLKCTL or CONVERTERS
    i_tail: float | None   # A (None: no tail-current parameter)
    res: str

    @property
    def data_ins(self) -> list[tuple[str, str]]:
        """Every differential data input (the clock-control cells may have two)."""
        if self.kind in CLKCTL_PINS:
            return CLKCTL_PINS[self.kind].get("data", [])
        return [self.data_in] if self.data_in else []

    @property
    def controls(self) -> list[tuple[str, str]]:
        """DC control inputs (complementary CMOS levels)."""
        return CLKCTL_PINS.get(self.kind, {}).get("ctl", [])

    @property
    def biases(self) -> str | None:
        """A bias cell: the kind of the cell its VB drives on the bench."""
        return CLKCTL_PINS.get(self.kind, {}).get("biases")

    @property
    def data_in(self) -> tuple[str, str] | None:
        if self.kind in CLKCTL_PINS:
            d = CLKCTL_PINS[self.kind].get("data")
            return d[0] if d else None
        return {"cml_buf": ("INP", "INN"), "cml_dlatch": ("D", "DN"),
                "cml_dff": ("D", "DN"), "cml_demux12": ("D", "DN"),
                "cml2cmos_da": ("INP", "INN"), "cml2cmos_sb": ("INP", "INN")}.get(self.kind)

    @property
    def cmos_in(self) -> str | None:
        """A CMOS (rail-to-rail, single-ended) data input."""
        return "A" if self.kind == "cmos2cml" else None

    @property
    def cmos_out(self) -> bool:
        """The output is one CMOS pin (``outs[0] == ("OUT",)``), checked against VDD/2."""
        return self.kind in ("cml2cmos_da", "cml2cmos_sb")

    @property
    def clock_in(self) -> tuple[str, str] | None:
        if self.kind in CLKCTL_PINS:
            return CLKCTL_PINS[self.kind].get("clock")
        return ("CK", "CKN") if self.kind in ("cml_dlatch", "cml_dff", "cml_div2",
                                              "cml_demux12") else None

    @property
    def outs(self) -> list[tuple[str, ...]]:
        """Outputs, each checked against the model's output of the same place: a
        differential pair, or one CMOS pin (converters to CMOS); the DEMUX has two pairs,
        Q0 the bit of the rising edge, Q1 of the falling."""
        if self.cmos_out:
            return [("OUT",)]
        if self.kind == "cml_demux12":
            return [("Q0", "Q0N"), ("Q1", "Q1N")]
        if self.kind in CLKCTL_PINS:
            return CLKCTL_PINS[self.kind]["out"]
        return [("OUTP", "OUTN") if self.kind in ("cml_buf", "cmos2cml") else ("Q", "QN")]

    @property
    def out(self) -> tuple[str, ...]:
        return self.outs[0]

    @property
    def out_edge_rising(self) -> bool:
        """The clock edge the outputs change after (CK->Q delay): rising, but falling
        for the DEMUX (both outputs change at the falling edge)."""
        return self.kind != "cml_demux12"

    @property
    def data_pin(self) -> str | None:
        """The stimulus pin of the data (the positive one of a pair)."""
        return self.cmos_in or (self.data_in[0] if self.data_in else None)


def cell_of(name: str) -> Cell:
    from ..catalog import by_name
    e = by_name(name)
    if e.pcell not in KINDS + CLKCTL + CONVERTERS:
        raise ValueError(f"{name}: not a current-mode cell (pcell {e.pcell}); "
                         f"functional benches exist for {KINDS + CLKCTL + CONVERTERS}")
    i = e.params.get("i_tail_ua")
    return Cell(name, e.pcell, None if i is None else i * 1e-6, e.params.get("res", "rppd"))


def cell_for(pcell: str, params: dict, name: str) -> Cell:
    """The bench's view of cell ``name`` drawn by PCell ``pcell`` with ``params`` (any
    size, e.g. a re-sized cell outside the catalogue): the parameters are checked
    (:func:`fascil.pcells.validate`, ParamError names the one refused)."""
    from ..pcells import validate
    if pcell not in KINDS + CLKCTL + CONVERTERS:
        raise ValueError(f"pcell={pcell!r}: functional benches exist for "
                         f"{', '.join(KINDS + CLKCTL + CONVERTERS)}")
    v = validate(pcell, params)
    i = v.get("i_tail_ua")
    return Cell(name, pcell, None if i is None else i * 1e-6, v.get("res", "rppd"))


def current_mode_cells() -> list[str]:
    from ..catalog import CELLS
    return [e.name for e in CELLS if e.pcell in KINDS + CLKCTL + CONVERTERS]


def driver():
    """The benches' schematic CML buffer (data and clock drivers, output loads) and its
    mirror reference (the bias of every bench): the plan of the sizing's 1 mA rppd
    buffer with the table's devices (:func:`fascil.sizing.catalogue.sized`)."""
    from ..sizing import catalogue
    return catalogue.sized(DRIVER_I_TAIL, "rppd")


def plan(cell: Cell):
    """The plan the cell's stages are drawn from (:func:`fascil.sizing.catalogue.plan`):
    its V_sw and, for a clocked cell (the latch family's plan), its clock levels.  None
    for a cell without a tail-current parameter."""
    from ..sizing import catalogue
    if cell.i_tail is None:
        return None
    return catalogue.plan(cell.i_tail, cell.res, "latch" if cell.clock_in else "buf")


def clock_swing(p) -> float:
    """V_clk of a clocked plan: its clock high level less its clock low level (tt)."""
    lv = p.levels["tt"]
    return lv.clock_high - lv.clock_low


# --- required swing --------------------------------------------------------------------------
def swing_min(cell: Cell, corner: str, spec_path: Path | None = None) -> tuple[float, str]:
    """Required single-ended swing at `corner` and where it comes from: the spec's
    limit SWING_LIMIT for the cell's load type and corner (spec/targets.toml, the sized
    stage's worst DC swing less the settling allowance).  A CMOS output is checked as
    V(OUT) - VDD/2: it must come within CMOS_RAIL_FRAC of VDD of its rail.  An entry
    the spec lacks raises fascil.spec.SpecError naming the key."""
    if cell.cmos_out:
        vdd = ng.CORNERS[corner].vdd
        return (vdd * (0.5 - CMOS_RAIL_FRAC),
                f"CMOS output within {CMOS_RAIL_FRAC:.0%} of VDD ({vdd:g} V) of its rail")
    from .. import spec
    req = spec.limit(SWING_LIMIT, spec.SPEC if spec_path is None else spec_path,
                     res=cell.res, corner=corner)
    return req, f"spec {SWING_LIMIT} res={cell.res} corner={corner}"


# --- stimulus ----------------------------------------------------------------------------------
@dataclass
class Stimulus:
    period: float                                   # ps
    t_end: float                                    # ps
    #: pin (the positive one of a differential pair) -> [(time ps, bit)], time-ordered
    events: dict[str, list[tuple[float, int]]] = field(default_factory=dict)
    samples: list[float] = field(default_factory=list)
    #: rising clock edges (ps), for CK->Q
    ck_rise: list[float] = field(default_factory=list)
    init_q: int | None = None                       # state forced at t=0 (div2)
    #: input edges counted for the delay only inside this window (ps); None: all
    delay_window: tuple[float, float] | None = None


def prbs(n: int, seed: int = 0x5A) -> list[int]:
    """n bits of PRBS7 (x^7 + x^6 + 1)."""
    s, out = seed & 0x7F or 1, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


#: bits after a DC control input switches that the bench does not sample: the tail
#: gate settles to V_bias through the cell's pass devices (fascil.cells.clkctl)
CTL_SETTLE_BITS = 3


def _controlled(kind: str, T: float, t0: float, n: int) -> Stimulus:
    """Cells with DC controls (selector, phase shifter, bit rotator): every data input a
    PRBS (one bit per period), the control low for the first n/2 sampled bits and high
    for the last n/2 (a DC input, switched once; CTL_SETTLE_BITS bits after the switch
    are not sampled).  Samples late in every bit."""
    half = n // 2
    nb = 2 * half + CTL_SETTLE_BITS
    st = Stimulus(T, t0 + (nb + 0.5) * T)
    pins = CLKCTL_PINS[kind]
    for k, (p, _n) in enumerate(pins["data"]):
        bits = prbs(nb, seed=0x5A + 0x21 * k)
        st.events[p] = [(0.0, 1 - bits[0])] + [(t0 + j * T, b) for j, b in enumerate(bits)]
    t_sw = t0 + half * T
    for c, _cn in pins["ctl"]:
        st.events[c] = [(0.0, 0), (t_sw, 1)]
    st.samples = [t0 + (j + 0.9) * T for j in range(nb)
                  if not half <= j < half + CTL_SETTLE_BITS]
    st.delay_window = (t0 - T / 2, t_sw)
    return st


def stimulus(kind: str, period: float = PERIOD_PS, n: int = N_CYCLES) -> Stimulus:
    T = float(period)
    t0 = T                                  # first edge after one period of settling
    if CLKCTL_PINS.get(kind, {}).get("ctl"):
        return _controlled(kind, T, t0, n)
    st = Stimulus(T, t0 + (n + 0.5) * T)
    if kind in ("cml_buf", "cml_replica_bias") + CONVERTERS:
        bits = prbs(n)
        pin = "A" if kind == "cmos2cml" else "INP"
        st.events[pin] = [(0.0, 1 - bits[0])] + [(t0 + k * T, b) for k, b in enumerate(bits)]
        st.samples = [t0 + (k + 0.9) * T for k in range(n)]
        return st
    st.events["CK"] = [(0.0, 0)]
    for k in range(n):
        st.events["CK"] += [(t0 + k * T, 1), (t0 + (k + 0.5) * T, 0)]
        st.ck_rise.append(t0 + k * T)
    # samples just before every clock edge (and at the end)
    st.samples = [t0 + (k + 0.5) * T - 0.05 * T for k in range(n)] + \
                 [t0 + (k + 1) * T - 0.05 * T for k in range(n)]
    st.samples.sort()
    if kind in ("cml_dlatch", "cml_dff", "cml_demux12"):
        # D changes twice a cycle, early in the CK-high and early in the CK-low phase,
        # so both the transparent and the holding phase see data moving
        bits = prbs(2 * n + 1, seed=0x33)
        d = [(0.0, bits[0])]
        for k in range(n):
            d += [(t0 + (k + 0.125) * T, bits[2 * k + 1]),
                  (t0 + (k + 0.625) * T, bits[2 * k + 2])]
        st.events["D"] = d
    if kind in DIV_STATE:
        st.init_q = 0
    return st


# --- expected outputs from the Verilog model --------------------------------------------------
class ModelError(RuntimeError):
    pass


def _model_bench(cell: Cell, st: Stimulus) -> str:
    k = cell.kind
    L = ["`timescale 1ps/1ps", "module tb;"]
    regs = list(st.events)
    L += [f"  reg {r} = 0;" for r in regs]
    # a single (CMOS) output gets its complement as a second wire, for the check
    pairs = [pr if len(pr) == 2 else (pr[0], f"{pr[0]}_n") for pr in cell.outs]
    outs = [p for pair in pairs for p in pair]
    L.append(f"  wire {', '.join(outs)};")
    pins = {"cml_buf": ".INP(INP), .INN(~INP), .OUTP(OUTP), .OUTN(OUTN)",
            "cml_dlatch": ".D(D), .DN(~D), .CK(CK), .CKN(~CK), .Q(Q), .QN(QN)",
            "cml_dff": ".D(D), .DN(~D), .CK(CK), .CKN(~CK), .Q(Q), .QN(QN)",
            "cml_div2": ".CK(CK), .CKN(~CK), .Q(Q), .QN(QN)",
            "cml_demux12": ".D(D), .DN(~D), .CK(CK), .CKN(~CK), .Q0(Q0), .Q0N(Q0N), "
                           ".Q1(Q1), .Q1N(Q1N)",
            "cmos2cml": ".A(A), .OUTP(OUTP), .OUTN(OUTN)",
            "cml2cmos_da": ".INP(INP), .INN(~INP), .OUT(OUT)",
            "cml2cmos_sb": ".INP(INP), .INN(~INP), .OUT(OUT)"}.get(k)
    if cell.biases:
        # the bias cell's model, and the biased buffer's gated by its VB
        (p, n), = cell.data_ins
        (op, on), = cell.outs
        L += ["  wire vb, q0, qn0;", "  cml_replica_bias dut (.VREF(1'b1), .VB(vb));",
              f"  {cell.biases} load (.INP({p}), .INN(~{p}), .OUTP(q0), .OUTN(qn0));",
              f"  assign {op} = vb === 1'b1 ? q0 : 1'bx;",
              f"  assign {on} = vb === 1'b1 ? qn0 : 1'bx;"]
    else:
        if pins is None:
            # clock-control cells: complementary inputs, the negative pin the inverse
            conn = [f".{p}({p}), .{n}(~{p})" for p, n in
                    cell.data_ins + ([cell.clock_in] if cell.clock_in else []) + cell.controls]
            conn += [f".{p}({p}), .{n}({n})" for p, n in cell.outs]
            pins = ", ".join(conn)
        L.append(f"  {k} dut ({pins});")
    L += [f"  assign {n} = ~{p};" for p, n in pairs if n == f"{p}_n"]
    # time-ordered actions: (time, order, statement)
    acts = []
    for pin, evs in st.events.items():
        for t, b in evs:
            acts.append((t, 1, f"{pin} = {b};"))
    for i, t in enumerate(st.samples):
        fmt = " ".join(["%b"] * len(outs))
        acts.append((t, 0, f'$display("S %0d {fmt}", {i}, {", ".join(outs)});'))
    acts.sort()
    L.append("  initial begin")
    if st.init_q is not None:
        L += [f"    force {DIV_STATE[k]} = {st.init_q};", "    #0;",
              f"    release {DIV_STATE[k]};"]
    now = 0.0
    for t, _, s in acts:
        if t > now:
            L.append(f"    #{round(t - now)};")
            now = round(t)
        L.append(f"    {s}")
    L += ['    $display("END");', "    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def expected(cell: Cell, st: Stimulus, work: Path) -> list[int | None]:
    """Q (the first output) at every sample from the Verilog model (None where the
    model gives x)."""
    return expected_outputs(cell, st, work)[0]


def expected_outputs(cell: Cell, st: Stimulus, work: Path) -> list[list[int | None]]:
    """Per output of :attr:`Cell.outs`, its value at every sample from the Verilog
    model (None where the model gives x)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog/vvp not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "model_tb.v"
    tb.write_text(_model_bench(cell, st))
    srcs = [VERILOG / f"{m}.v" for m in KINDS + CLKCTL + CONVERTERS]
    vvp = work / "model_tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), *map(str, srcs)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError(f"iverilog failed on {tb}:\n{r.stderr}")
    # no time limit: the bench ends by its own $finish after a fixed count of actions
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    n_out = len(cell.outs)
    got: dict[int, list[int | None]] = {}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if len(f) == 2 + 2 * n_out and f[0] == "S":
            pairs = zip(f[2::2], f[3::2])
            got[int(f[1])] = [int(q) if q in "01" and qn in "01" and q != qn else None
                              for q, qn in pairs]
    if "END" not in r.stdout or len(got) != len(st.samples):
        raise ModelError(f"model bench {tb} gave {len(got)} of {len(st.samples)} samples:\n"
                         + r.stdout[-2000:] + r.stderr[-2000:])
    return [[got[i][k] for i in range(len(st.samples))] for k in range(n_out)]


# --- netlists ----------------------------------------------------------------------------------
def schematic_netlist(cell: str, build: Path = BUILD) -> Path:
    """The hand CDL (cdl/<cell>.cdl) as an ngspice subcircuit: the kit's MOS and
    resistor models are subcircuits, so M/R instances become X instances."""
    from ..catalog import by_name
    e = by_name(cell)
    if e.cdl_path is None:
        raise ValueError(f"{cell} has no CDL")
    out = []
    for ln in e.cdl_path.read_text().splitlines():
        s = ln.strip()
        if s[:1].upper() in ("M", "R") and not s.startswith("*"):
            ln = "X" + s
        out.append(ln)
    p = build / "pex" / cell / f"{cell}.schematic.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(out) + "\n"
    if not (p.is_file() and p.read_text() == text):
        # written aside and renamed: parallel benches of the cell read this file while
        # another one writes it (make pex-report, 6 jobs: "no .SUBCKT" from a truncated
        # file)
        tmp = p.with_name(f".{p.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(text)
        tmp.replace(p)
    return p


def swap_nets(netlist: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """A damaged copy of `netlist`: inside ``.SUBCKT cell`` every device terminal on net
    `a` goes to net `b` and the other way round, the ports staying where they are (what
    a layout with the two pins' wires crossed extracts to)."""
    lines = netlist.read_text().split("\n")
    inside, seen = False, set()
    for i, ln in enumerate(lines):
        f = ln.split()
        if f and f[0].upper() == ".SUBCKT":
            inside = len(f) > 1 and f[1] == cell
            if inside and (a not in f or b not in f):
                raise ValueError(f"{cell} in {netlist} has no ports {a} and {b}")
            continue
        if f and f[0].upper() == ".ENDS":
            inside = False
        if not inside or not f or ln.lstrip().startswith("*"):
            continue
        new = [b if x == a else a if x == b else x for x in ln.split(" ")]
        seen.update(x for x in ln.split(" ") if x in (a, b))
        lines[i] = " ".join(new)
    if seen != {a, b}:
        raise ValueError(f"nets {a}/{b} not both used inside {cell} in {netlist}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def _ports(netlist: Path, name: str) -> list[str]:
    from ..verify.pex import subckt_ports
    return subckt_ports(netlist, name)


# --- the transient bench -----------------------------------------------------------------------
def _pwl(evs: list[tuple[float, int]], hi: float, lo: float, inv: bool = False,
         ramp: float = RAMP_PS) -> str:
    pts, v = [], None
    for t, b in evs:
        b = 1 - b if inv else b
        val = hi if b else lo
        if v is None:
            pts.append((0.0, val))
        elif val != v:
            pts += [(t, v), (t + ramp, val)]
        v = val
    return "PWL(" + " ".join(f"{t:g}p {x:.6g}" for t, x in pts) + ")"


def bias_lines(p) -> list[str]:
    """The plan's mirror reference (gate node ``nbias``) as deck lines."""
    devs = bias_net(p.bias)
    return [d for d in devs if isinstance(d, str)] + \
        [dev_netlist([d for d in devs if not isinstance(d, str)]).rstrip()]


def cmos_inv(name: str, inp: str, out: str, vdd: str = "vdd") -> list[str]:
    """A schematic CMOS inverter of CMOS_INV sizes (kit lv devices)."""
    return [f"X{name}N {out} {inp} 0 0 sg13_lv_nmos w={CMOS_INV['wn']}u l=0.13u ng=1",
            f"X{name}P {out} {inp} {vdd} {vdd} sg13_lv_pmos w={CMOS_INV['wp']}u l=0.13u ng=1"]


def clock_source(events: list[tuple[float, int]], corner: ng.Corner, v_clk: float):
    """(deck lines, driver devices) of a clock on nodes dut_ck/dut_ckn: ideal ramps at
    the data levels into a schematic 1 mA CML buffer, its outputs level-shifted to the
    clocked-tail levels (high = V(nbias), low = V(nbias) - v_clk; docs/sizing.md)."""
    sz = driver()
    hi, lo = corner.vdd, corner.vdd - sz.v_sw
    k = v_clk / sz.v_sw
    lines = [f"VCK_P ckp 0 {_pwl(events, hi, lo)}",
             f"VCK_N ckn 0 {_pwl(events, hi, lo, inv=True)}",
             f"BCKP dut_ck 0 V=v(nbias)-{k:.6g}*(v(vdd)-v(ckbp))",
             f"BCKN dut_ckn 0 V=v(nbias)-{k:.6g}*(v(vdd)-v(ckbn))"]
    return lines, buffer_net(sz, "DC", "ckp", "ckn", "ckbp", "ckbn")


def tran_deck(cell: Cell, netlist: Path, corner: ng.Corner, st: Stimulus) -> str:
    sz = driver()
    dsz = plan(cell)
    vdd = corner.vdd
    hi, lo = vdd, vdd - sz.v_sw          # ideal driver-input levels (data levels)
    L = [ng.header(f"{cell.name} functional bench, {netlist.name}", corner).rstrip(),
         f".include {netlist}",
         f"VDD vdd 0 {vdd:g}",
         f"VDUT vddc 0 {vdd:g}"]
    L += bias_lines(sz)
    conn = {"VDD": "vddc", "VSS": "0", "VB": "nbias"}
    drivers = []
    if cell.biases:
        # the cell drives its own VB node; VREF = VDD - V_sw (ideal)
        conn["VB"], conn["VREF"] = "vbr", "vref"
        L.append(f"VREF vref 0 {vdd - dsz.v_sw:g}")
    for j, (p, n) in enumerate(cell.data_ins):
        ev, sfx = st.events[p], out_suffix(j)
        L += [f"VDI_P{sfx} dip{sfx} 0 {_pwl(ev, hi, lo)}",
              f"VDI_N{sfx} din{sfx} 0 {_pwl(ev, hi, lo, inv=True)}"]
        drivers.append(buffer_net(sz, f"DD{sfx}", f"dip{sfx}", f"din{sfx}",
                                  f"dutp_in{sfx}", f"dutn_in{sfx}"))
        conn[p], conn[n] = f"dutp_in{sfx}", f"dutn_in{sfx}"
    for p, n in cell.controls:
        # DC control: complementary CMOS levels (0 / VDD), ideal sources
        ev = st.events[p]
        L += [f"VCT_{p} ct_{p.lower()} 0 {_pwl(ev, vdd, 0.0)}",
              f"VCT_{n} ct_{n.lower()} 0 {_pwl(ev, vdd, 0.0, inv=True)}"]
        conn[p], conn[n] = f"ct_{p.lower()}", f"ct_{n.lower()}"
    if cell.cmos_in:
        # CMOS input: an ideal 0/VDD ramp through two schematic inverters
        L.append(f"VDA a_src 0 {_pwl(st.events[cell.cmos_in], vdd, 0.0)}")
        L += cmos_inv("DA1", "a_src", "a_mid") + cmos_inv("DA2", "a_mid", "dut_a")
        conn[cell.cmos_in] = "dut_a"
    if cell.clock_in:
        lines, drv = clock_source(st.events["CK"], corner, clock_swing(dsz))
        L += lines
        drivers.append(drv)
        conn["CK"], conn["CKN"] = "dut_ck", "dut_ckn"
    if cell.biases:
        # the biased buffer between driver and receiver: the catalogue's buffer of the
        # cell's tail current, its hand CDL (cml_buf_<I>u) with VB on the cell's VB
        (p, n), = cell.data_ins
        (op, on), = cell.outs
        bname = f"{cell.biases}_{round(cell.i_tail * 1e6)}u"
        bnet = schematic_netlist(bname)
        bconn = {"VDD": "vddc", "VSS": "0", "VB": "vbr", "INP": conn[p], "INN": conn[n],
                 "OUTP": "outp", "OUTN": "outn"}
        L += [f".include {bnet}",
              f"XBZ {' '.join(bconn[q] for q in _ports(bnet, bname))} {bname}"]
        conn[p] = conn[n] = None
        drivers.append(buffer_net(sz, "RX", "outp", "outn", "rxp", "rxn"))
    for k, pins in enumerate(cell.outs):
        sfx = out_suffix(k)
        if cell.biases:
            conn[pins[0]] = conn[pins[1]] = None
            continue
        if cell.cmos_out:
            # CMOS output: loaded by one schematic inverter
            conn[pins[0]] = f"outp{sfx}"
            L += cmos_inv(f"RX{sfx}", f"outp{sfx}", f"rx{sfx}")
            continue
        op, on = pins
        conn[op], conn[on] = f"outp{sfx}", f"outn{sfx}"
        drivers.append(buffer_net(sz, f"RX{sfx}", f"outp{sfx}", f"outn{sfx}", f"rxp{sfx}",
                                  f"rxn{sfx}"))
    for d in drivers:
        L.append(dev_netlist(d).rstrip())
    ports = _ports(netlist, cell.name)
    missing = [p for p in ports if conn.get(p) is None]
    if missing:
        raise ValueError(f"{netlist}: ports {missing} of {cell.name} have no bench connection")
    L.append(f"XDUT {' '.join(conn[p] for p in ports)} {cell.name}")
    if st.init_q is not None:
        q = st.init_q
        L.append(f".ic v(outp)={vdd - (0 if q else dsz.v_sw):.4g} "
                 f"v(outn)={vdd - (dsz.v_sw if q else 0):.4g}")
    vecs = [f"v({p}{out_suffix(k)})" for k in range(len(cell.outs))
            for p in (("outp",) if cell.cmos_out else ("outp", "outn"))]
    vecs.append("i(vdut)")
    if cell.data_in:
        vecs += ["v(dutp_in)", "v(dutn_in)"]
    if cell.cmos_in:
        vecs += ["v(dut_a)"]
    if cell.clock_in:
        vecs += ["v(dut_ck)", "v(dut_ckn)"]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=8", f"tran {TSTEP_PS:g}p {st.t_end:g}p",
          "wrdata tran.dat " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n"


def out_suffix(k: int) -> str:
    """Bench node suffix of output k (outp, outn; outp1, outn1; ...)."""
    return "" if k == 0 else str(k)


def _crossings(t, y, rising=None):
    s = np.sign(y)
    idx = np.where(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        up = y[i + 1] > y[i]
        if rising is None or up == rising:
            out.append(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))
    return np.array(out)


@dataclass
class Result:
    cell: str
    corner: str
    netlist: str
    passed: bool
    details: str
    swing_min: float = math.nan          # smallest |Q - QN| at the samples (V)
    swing_req: float = math.nan
    delay_ps: float = math.nan           # CK->Q (clocked) or IN->OUT (buffer), mean
    i_supply_ma: float = math.nan        # mean cell supply current
    samples: int = 0
    mismatches: list = field(default_factory=list)   # ("[output ]t=ps", want, V(Q)-V(QN)) wrong sign
    low_swing: list = field(default_factory=list)    # right sign, below the swing
    logic_ok: bool = False       # every sample has the model's sign (buffer: DC gain/offset)
    swing_ok: bool = False       # every sample reaches the required swing
    dc: dict = field(default_factory=dict)
    seconds: float = 0.0
    #: True only once ngspice returned the transient's waveforms and every sample was
    #: evaluated against the model: a Result with ``ran`` False is a bench that did not
    #: run (``details`` says why), never a verdict on the netlist
    ran: bool = False

    def __bool__(self) -> bool:
        return self.passed


def run_tran(cell: Cell, netlist: Path, corner: str, st: Stimulus, tag: str,
             reuse: bool = False):
    """The transient, with no limit in seconds: its length is set by
    count, the stimulus' stop time over the step TSTEP_PS (ngspice's largest step), and
    ngspice itself stops a run whose step collapses ("timestep too small")."""
    c = ng.CORNERS[corner]
    deck = tran_deck(cell, netlist, c, st)
    return ng.run(deck, f"functional/{cell.name}_{tag}_{corner}", datafile="tran.dat",
                  reuse=reuse)


def dc_check(cell: Cell, netlist: Path, corner: str, req: float, tag: str,
             reuse: bool = False) -> dict:
    """Buffer DC transfer: differential input swept +-V_sw around the data CM."""
    c = ng.CORNERS[corner]
    sz = driver()
    vsw = plan(cell).v_sw
    cm = c.vdd - vsw / 2
    L = [ng.header(f"{cell.name} DC transfer, {netlist.name}", c).rstrip(),
         f".include {netlist}", f"VDD vdd 0 {c.vdd:g}", f"VDUT vddc 0 {c.vdd:g}"]
    L += bias_lines(sz)
    L += ["VID vid 0 0", f"BIP dutp_in 0 V={cm:.6g}+v(vid)/2",
          f"BIN dutn_in 0 V={cm:.6g}-v(vid)/2"]
    conn = {"VDD": "vddc", "VSS": "0", "VB": "nbias", "INP": "dutp_in", "INN": "dutn_in",
            "OUTP": "outp", "OUTN": "outn"}
    ports = _ports(netlist, cell.name)
    L.append(f"XDUT {' '.join(conn[p] for p in ports)} {cell.name}")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=8", f"dc VID {-vsw:.4g} {vsw:.4g} 0.002",
          "wrdata dc.dat v(outp) v(outn)", ".endc", ".end"]
    d = ng.run("\n".join(L) + "\n", f"functional/{cell.name}_{tag}_{corner}_dc",
               datafile="dc.dat", reuse=reuse)
    vin = d["v-sweep"] if "v-sweep" in d else d[list(d)[0]]
    vout = d["v(outp)"] - d["v(outn)"]
    i0 = int(np.argmin(np.abs(vin)))
    gain = float(np.gradient(vout, vin)[i0])
    zc = _crossings(vin, vout)
    offset = float(zc[0]) if len(zc) == 1 else math.nan
    res = {"gain": gain, "offset_mv": offset * 1e3, "sat_pos": float(vout[-1]),
           "sat_neg": float(vout[0])}
    fails = []
    if not gain > 1.0:
        fails.append(f"gain at balance {gain:.2f} <= 1")
    if not abs(offset) <= OFFSET_FRAC * vsw:
        fails.append(f"offset {offset * 1e3:.1f} mV (zero crossings {len(zc)}) beyond "
                     f"{OFFSET_FRAC * vsw * 1e3:.0f} mV")
    if not (vout[-1] >= req and -vout[0] >= req):
        fails.append(f"saturated output {vout[-1]:.3f}/{vout[0]:.3f} V, need +-{req:.3f} V")
    res["fails"] = fails
    return res


def check_cell(cell: str | Cell, netlist: Path, corner: str, *, tag: str | None = None,
               period: float = PERIOD_PS, n: int = N_CYCLES, reuse: bool = False) -> Result:
    """Run the functional bench of `cell` (a catalogue name, or a :class:`Cell` of any
    size from :func:`cell_for`) on `netlist` (any SPICE file with ``.SUBCKT <name>`` and
    the layout's pin names) at `corner` ("tt" or "ss").
    Result.passed is True only if every sample matches the Verilog model with at least
    the required swing (and, for a buffer, the DC transfer check passes).  ``reuse``:
    take the waveforms of an earlier run of the same inputs in the same folder
    (fascil.sim.ngspice.run), e.g. the datasheet reading the test suite's bench.

    When ngspice fails on the transient the Result is returned, not raised (the
    datasheet's rate searches read a failing point as a fail), with ``ran`` False and
    ``details`` "ngspice failed: ...": ``logic_ok`` False then says nothing about the
    netlist, so a check that judges a netlist (tests/test_damage_sim.py through
    fascil.verify.verdict) requires ``ran`` first."""
    t0 = time.monotonic()
    if corner not in ng.CORNERS:
        raise ValueError(f"corner must be one of {list(ng.CORNERS)}, not {corner!r}")
    c = cell if isinstance(cell, Cell) else cell_of(cell)
    cell = c.name
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FileNotFoundError(netlist)
    tag = tag or re.sub(r"\W", "_", netlist.stem)
    st = stimulus(c.kind, period, n)
    req, req_src = swing_min(c, corner)
    res = Result(cell, corner, str(netlist), False, "", swing_req=req)
    exps = expected_outputs(c, st, ng.work_dir(f"functional/{cell}_{tag}_{corner}"))
    try:
        d = run_tran(c, netlist, corner, st, tag, reuse)
    except ng.NgspiceError as exc:
        res.details = f"ngspice failed: {exc}"
        res.seconds = time.monotonic() - t0
        return res
    dc = dc_check(c, netlist, corner, req, tag, reuse) if c.kind == "cml_buf" else None
    judge(res, c, st, exps, d, period, req_src, dc)
    res.seconds = time.monotonic() - t0
    return res


def judge(res: Result, c: Cell, st: Stimulus, exps: list[list[int | None]], d: dict,
          period: float, req_src: str = "", dc: dict | None = None) -> Result:
    """The verdict of the functional bench on its waveforms ``d`` (ngspice's wrdata
    columns: time in s, v(outp[k]), v(outn[k]), i(vdut), the input pins'), filled into
    ``res`` (whose ``corner`` and ``swing_req`` it reads): every sample of ``st`` where
    the model's output ``exps`` is defined must have the model's sign and reach
    ``res.swing_req``; a buffer's DC transfer check ``dc`` (:func:`dc_check`) joins the
    verdict."""
    req, corner = res.swing_req, res.corner
    t = d["time"] * 1e12
    multi = len(c.outs) > 1
    vdd = ng.CORNERS[corner].vdd

    def out_diff(k: int):
        """Output k as a signed difference: differential, or a CMOS pin against VDD/2."""
        sfx = out_suffix(k)
        return d[f"v(outp{sfx})"] - (vdd / 2 if c.cmos_out else d[f"v(outn{sfx})"])
    checked, mism, low, swings = 0, [], [], []
    for k, exp in enumerate(exps):
        vd = out_diff(k)
        name = c.outs[k][0]
        for ts, q in zip(st.samples, exp):
            if q is None:
                continue
            v = float(np.interp(ts, t, vd))
            checked += 1
            swings.append(abs(v))
            where = f"{name} t={round(ts)}" if multi else f"t={round(ts)}"
            if (v > 0) != bool(q):
                mism.append((where, q, round(v, 4)))
            elif abs(v) < req:
                low.append((where, q, round(v, 4)))
    n_samples = len(st.samples) * len(exps)
    res.samples, res.mismatches, res.low_swing = checked, mism, low
    res.ran = True
    res.logic_ok = checked >= n_samples // 2 and not mism
    res.swing_min = min(swings) if swings else math.nan
    res.i_supply_ma = float(-np.mean(d["i(vdut)"]) * 1e3)
    # delay: input edge (differential zero crossing at the cell's pins) to the next
    # crossing of the first output within half a period
    if c.clock_in:
        tin = _crossings(t, d["v(dut_ck)"] - d["v(dut_ckn)"], rising=c.out_edge_rising)
    elif c.cmos_in:
        tin = _crossings(t, d["v(dut_a)"] - vdd / 2)
    else:
        tin = _crossings(t, d["v(dutp_in)"] - d["v(dutn_in)"])
    if st.delay_window:
        tin = tin[(tin > st.delay_window[0]) & (tin < st.delay_window[1])]
    tout = _crossings(t, out_diff(0))
    dl = []
    for ti in tin:
        nxt = tout[(tout > ti) & (tout < ti + period / 2)]
        if len(nxt):
            dl.append(nxt[0] - ti)
    res.delay_ps = float(np.mean(dl)) if dl else math.nan
    fails = []
    if checked < n_samples // 2:
        fails.append(f"only {checked} of {n_samples} samples defined by the model")
    if mism:
        fails.append(f"{len(mism)} of {checked} samples differ from the model (first: "
                     f"{mism[0][0]} ps want Q={mism[0][1]} got V(Q)-V(QN)={mism[0][2]} V)")
    if low:
        fails.append(f"{len(low)} of {checked} samples below the required swing "
                     f"{req:.3f} V (smallest {min(abs(x[2]) for x in low):.3f} V)")
    res.swing_ok = checked > 0 and not low
    if c.kind == "cml_buf":
        if dc is None:
            raise ValueError(f"{c.name}: a buffer's verdict needs its DC transfer check")
        res.dc = dc
        fails += [f"DC: {f}" for f in res.dc["fails"]]
        res.logic_ok = res.logic_ok and not any("saturated" not in f for f in res.dc["fails"])
        res.swing_ok = res.swing_ok and not any("saturated" in f for f in res.dc["fails"])
    res.passed = not fails and res.logic_ok and res.swing_ok
    res.details = ("; ".join(fails) if fails else
                   f"{checked} samples match the model, swing >= {res.swing_min:.3f} V") + \
        f" (required swing {req:.3f} V: {req_src})"
    return res


# --- command line ------------------------------------------------------------------------------
def netlist_for(cell: str, view: str, build: Path = BUILD) -> Path:
    if view == "schematic":
        return schematic_netlist(cell, build)
    from ..verify.pex import catalogue_netlist
    if view == "extracted":
        return catalogue_netlist(cell, "CC", build=build)
    m = re.match(r"extracted-(CC|RC)-pl([01])$", view)
    if m:
        return catalogue_netlist(cell, m.group(1), int(m.group(2)), build=build)
    raise ValueError(f"unknown view {view!r}: schematic, extracted or extracted-<CC|RC>-pl<0|1>")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="functional benches of the current-mode cells")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--view", nargs="+", default=["extracted"])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--netlist", type=Path, help="bench this netlist (any size) instead "
                    "of catalogue cells: with --pcell, --params and --name")
    ap.add_argument("--pcell", help="the PCell that drew --netlist's cell, e.g. cml_div2")
    ap.add_argument("--params", default="", help='its parameters, e.g. "i_tail_ua=750 res=rsil"')
    ap.add_argument("--name", help="the netlist's subcircuit (the cell's name)")
    a = ap.parse_args(argv)
    from concurrent.futures import ThreadPoolExecutor
    if a.netlist:
        if a.cells or not (a.pcell and a.name):
            ap.error("--netlist goes with --pcell and --name (and --params), no CELL names")
        from ..pcells import parse_params
        cell = cell_for(a.pcell, parse_params(a.params), a.name)
        rs = []
        for k in a.corners:
            r = check_cell(cell, a.netlist, k, tag=a.netlist.stem)
            print(f"{'PASS' if r.passed else 'FAIL'} {a.name} {k}: {r.details} "
                  f"[delay {r.delay_ps:.1f} ps, I {r.i_supply_ma:.3f} mA, {r.seconds:.0f} s]",
                  flush=True)
            rs.append(r)
        return 0 if all(rs) else 1
    cells = a.cells or current_mode_cells()
    jobs = [(c, v, k) for c in cells for v in a.view for k in a.corners]
    print(f"functional: {len(jobs)} bench(es), {a.jobs} at a time", flush=True)

    def one(j):
        c, v, k = j
        r = check_cell(c, netlist_for(c, v), k, tag=v)
        print(f"{'PASS' if r.passed else 'FAIL'} {c:18s} {v:10s} {k}: {r.details} "
              f"[delay {r.delay_ps:.1f} ps, I {r.i_supply_ma:.3f} mA, {r.seconds:.0f} s]",
              flush=True)
        return r

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        rs = list(ex.map(one, jobs))
    return 0 if all(rs) else 1


if __name__ == "__main__":
    sys.exit(main())
