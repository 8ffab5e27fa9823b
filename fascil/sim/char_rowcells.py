"""Liberty characterisation of the CMOS row cells (issue 7).

For each logic cell: the netlist kpex (klayout-pex, 2.5D engine, mode CC) extracts
from the cell's layout (flattened between two tap cells, the way it is LVS-checked);
if kpex fails for a cell the characterisation stops with an error (no fallback to the
schematic: a Liberty file always describes the extracted layout).  ngspice benches (fascil.sim.ngspice.run) at each corner measure, per input
slew x output load:

* cell_rise / cell_fall (50 % input to 50 % output) and rise/fall_transition
  (20-80 % of the output, reported as measured: slew thresholds 20/80, derate 1),
* rise/fall_power: internal energy per output transition (supply energy minus the
  energy stored in / taken from the load), in pJ,
* input pin capacitance from the charge the input source delivers over a full swing,
* leakage power per input state (DC operating point).

Run by ``make char-rowcells`` (writes lib/fascil_rowcells_{tt,ss}.lib); it takes a
few minutes.  Decks and waveforms go to build/sim/rowcells/.
"""
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import tech as t
from ..cmos.rowcells import LOGIC, SPECS, TAP
from . import ngspice as ng

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "rowcells"
LIB_DIR = ROOT / "lib"

#: table indices: input transition (ns, 20-80 %) and output load (pF) per drive
SLEWS = (0.01, 0.04, 0.1, 0.25, 0.6)
LOADS = {1: (0.0005, 0.002, 0.005, 0.012, 0.03), 4: (0.002, 0.008, 0.02, 0.048, 0.12)}
LO, HI = 0.2, 0.8
FUNCTION = {"fascil_inv_x1": "!A", "fascil_inv_x4": "!A", "fascil_buf_x1": "A",
            "fascil_buf_x4": "A", "fascil_tiehi": "1", "fascil_tielo": "0"}


def drive(cell: str) -> int:
    return 4 if cell.endswith("_x4") else 1


# --- netlists ---------------------------------------------------------------------------
@dataclass
class Netlist:
    cell: str
    path: Path
    source: str     # "kpex 2.5D CC (klayout-pex)"


def extract(cell: str) -> Netlist:
    from ..cmos.assemble import between_taps
    from ..verify.pex import PexError
    from ..verify.pex import extract as kpex_extract

    work = BUILD / "pex" / cell
    work.mkdir(parents=True, exist_ok=True)
    gds = between_taps(cell, work / f"{cell}.gds", flat_name=cell)
    cdl = ROOT / "cdl" / f"{cell}.cdl"
    try:
        out = kpex_extract(cell, gds, work, "CC", schematic=cdl, pre_layout=None)
    except PexError as exc:
        # no fall-back to the schematic: a Liberty must come from the extracted layout
        raise RuntimeError(f"{cell}: kpex extraction failed: {exc}") from exc
    return Netlist(cell, out, "kpex 2.5D CC (klayout-pex)")


def ports(net: Netlist) -> list[str]:
    """Port order of the cell's .SUBCKT line (kpex orders them its own way)."""
    text = net.path.read_text().replace("\n+", " ")
    for ln in text.splitlines():
        f = ln.split()
        if len(f) > 1 and f[0].upper() == ".SUBCKT" and f[1] == net.cell:
            return f[2:]
    raise ValueError(f"no .SUBCKT {net.cell} in {net.path}")


def instance(net: Netlist, conn: dict[str, str]) -> str:
    return f"XDUT {' '.join(conn[p] for p in ports(net))} {net.cell}\n"


# --- benches ----------------------------------------------------------------------------
def _pins(cell: str) -> tuple[str | None, str]:
    spec = SPECS[cell]
    return (spec.inputs[0] if spec.inputs else None), spec.output


def tran_deck(net: Netlist, corner: ng.Corner, slew: float, load: float) -> tuple[str, float]:
    """Input rises at t1 and falls at t2; returns (deck, t2)."""
    inp, out = _pins(net.cell)
    ramp = slew / (HI - LO)              # 0-100 % time of the input ramp
    period = 2.0 + 25 * slew + 60 * load / drive(net.cell) * 1e0
    t1 = 0.2
    t2 = t1 + period
    tend = t2 + period
    v = corner.vdd
    deck = ng.header(f"{net.cell} tran slew={slew}ns load={load}pF", corner, resistors=False)
    deck += (f".include {net.path}\n"
             f"VDD vdd 0 {v}\nVSS vss 0 0\n"
             f"VIN in 0 PWL(0 0 {t1}n 0 {t1 + ramp:.6g}n {v} {t2}n {v} "
             f"{t2 + ramp:.6g}n 0)\n"
             + instance(net, {inp: "in", out: "out", "VDD": "vdd", "VSS": "vss"}) +
             f"CL out 0 {load}p\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "option numdgt=8\n"
             f"tran 0.5p {tend:.6g}n\n"
             "wrdata tran.dat v(in) v(out) i(VDD) i(VIN)\n.endc\n.end\n")
    return deck, t2


def _cross(tm, y, level, after, rising):
    idx = np.where(tm >= after)[0]
    for i in idx[:-1]:
        a, b = y[i], y[i + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return tm[i] + (level - a) * (tm[i + 1] - tm[i]) / (b - a)
    raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level} "
                       f"after {after}")


def _integ(tm, y, a, b):
    m = (tm >= a) & (tm <= b)
    return float(np.trapezoid(y[m], tm[m]))


def measure(net: Netlist, corner: ng.Corner, slew: float, load: float) -> dict:
    deck, t2 = tran_deck(net, corner, slew, load)
    name = f"rowcells/{net.cell}_{corner.name}_s{slew:g}_l{load:g}"
    d = ng.run(deck, name, datafile="tran.dat", timeout=600)
    tm = d["time"] * 1e9
    vin, vout = d["v(in)"], d["v(out)"]
    ivdd, iin = d["i(VDD)"], d["i(VIN)"]
    v = corner.vdd
    inverting = FUNCTION[net.cell].startswith("!")
    res = {}
    t1 = 0.2
    for edge, t0, in_rise in (("r", t1, True), ("f", t2, False)):
        out_rise = in_rise != inverting
        tin = _cross(tm, vin, v / 2, t0, in_rise)
        tout = _cross(tm, vout, v / 2, t0, out_rise)
        lo = _cross(tm, vout, LO * v, t0, out_rise)
        hi = _cross(tm, vout, HI * v, t0, out_rise)
        key = "rise" if out_rise else "fall"
        res[f"cell_{key}"] = tout - tin
        res[f"{key}_transition"] = abs(hi - lo)
        # supply energy (pJ) from this input edge to the end of its half period
        end = t2 if edge == "r" else tm[-1]
        res[f"e_sup_{key}"] = -v * _integ(tm, ivdd, t0, end) * 1e-9 * 1e12
        # input charge over the swing (pC): the input source's current
        q_in = abs(_integ(tm, iin, t0, end)) * 1e-9 * 1e12
        res[f"cin_{'rise' if in_rise else 'fall'}"] = q_in / v
    # internal energy of a full cycle: all the supply gave minus what the load took
    # (C V^2), split evenly between the output's rise and fall
    e_int = res.pop("e_sup_rise") + res.pop("e_sup_fall") - load * v * v
    res["rise_power"] = res["fall_power"] = e_int / 2
    return res


def leakage(net: Netlist, corner: ng.Corner) -> dict[str, float]:
    """Leakage (W) per input state, by DC operating point."""
    inp, out = _pins(net.cell)
    states = [("", None)] if inp is None else [(f"!{inp}", 0.0), (inp, corner.vdd)]
    outv = {}
    for when, vin in states:
        deck = ng.header(f"{net.cell} leakage {when}", corner, resistors=False)
        deck += f".include {net.path}\nVDD vdd 0 {corner.vdd}\nVSS vss 0 0\n"
        if inp:
            deck += f"VIN in 0 {vin}\n"
        deck += instance(net, {inp: "in", out: "out", "VDD": "vdd", "VSS": "vss"})
        deck += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 "op\nwrdata op.dat i(VDD) v(out)\n.endc\n.end\n")
        name = f"rowcells/{net.cell}_{corner.name}_leak{'_' + when.replace('!', 'n') if when else ''}"
        d = ng.run(deck, name, datafile="op.dat")
        outv[when] = (float(-d["i(VDD)"][0] * corner.vdd), float(d["v(out)"][0]))
    return outv


# --- liberty ------------------------------------------------------------------------------
def _fmt_row(vals) -> str:
    return '"' + ", ".join(f"{v:.5f}" for v in vals) + '"'


def _area(cell: str) -> float:
    from ..cmos.rowcells import rowcell
    from ..template import HEIGHT
    b = rowcell(cell).cell.gds_extra[t.gds_layers["prBoundary"]][0]
    return round((b[2] - b[0]) * HEIGHT, 4)


def liberty(corner: ng.Corner, data: dict, sources: dict[str, str]) -> str:
    name = f"fascil_rowcells_{corner.name}"
    kp = sorted(set(sources.values()))
    L = [f"/* {name}: Fascil CMOS row cells, corner {corner.name} "
         f"({corner.mos}, VDD={corner.vdd:g} V, {corner.temp:g} C).",
         " * Written by fascil/sim/char_rowcells.py (make char-rowcells) from ngspice",
         " * benches on the netlists below; do not edit by hand.",
         *[f" *   {c}: {s}" for c, s in sorted(sources.items())],
         " */",
         f"library ({name}) {{",
         '  delay_model : table_lookup;', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1, pf);',
         f"  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};",
         f"  nom_temperature : {corner.temp:g};",
         f"  operating_conditions ({corner.name}) {{ process : 1; voltage : {corner.vdd:g}; "
         f"temperature : {corner.temp:g}; }}",
         f"  default_operating_conditions : {corner.name};",
         f'  voltage_map (VDD, {corner.vdd:g});', '  voltage_map (VSS, 0);',
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {LO * 100:g};",
         f"  slew_lower_threshold_pct_fall : {LO * 100:g};",
         f"  slew_upper_threshold_pct_rise : {HI * 100:g};",
         f"  slew_upper_threshold_pct_fall : {HI * 100:g};",
         "  slew_derate_from_library : 1;",
         "  default_max_transition : 0.6;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.001;", "  default_input_pin_cap : 0.001;",
         "  default_output_pin_cap : 0;", "  default_cell_leakage_power : 0;",
         "  default_leakage_power_density : 0;"]
    for d in (1, 4):
        L += [f"  lu_table_template (delay_x{d}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(f"{s:g}" for s in SLEWS)}");',
              f'    index_2 ("{", ".join(f"{c:g}" for c in LOADS[d])}");', "  }",
              f"  power_lut_template (power_x{d}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(f"{s:g}" for s in SLEWS)}");',
              f'    index_2 ("{", ".join(f"{c:g}" for c in LOADS[d])}");', "  }"]
    for cell, spec in SPECS.items():
        L += [f"  cell ({cell}) {{", f"    area : {_area(cell):g};"]
        if spec.kind == "tap":
            L.append("    is_physical_only : true;")
        if spec.kind == "fill":
            L.append("    is_physical_only : true;")
        if cell in data:
            dd = data[cell]
            leak = dd["leakage"]
            L.append(f"    cell_leakage_power : {np.mean([p for p, _ in leak.values()]) * 1e9:.4f};")
            for when, (p, _) in leak.items():
                if when:
                    L += ["    leakage_power () {", f'      when : "{when}";',
                          f"      value : {p * 1e9:.4f};", "    }"]
        L += ['    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }',
              '    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }']
        if cell not in data:
            L.append("  }")
            continue
        dd = data[cell]
        inp, out = _pins(cell)
        dr = drive(cell)
        if inp:
            cin = dd["cin"]
            L += [f"    pin ({inp}) {{", "      direction : input;",
                  '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                  f"      capacitance : {cin:.5f};",
                  f"      rise_capacitance : {dd['cin_rise']:.5f};",
                  f"      fall_capacitance : {dd['cin_fall']:.5f};", "    }"]
        L += [f"    pin ({out}) {{", "      direction : output;",
              '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
              f'      function : "{FUNCTION[cell]}";']
        if inp:
            L += [f"      max_capacitance : {LOADS[dr][-1]:g};",
                  f"      max_transition : {SLEWS[-1]:g};",
                  "      timing () {", f'        related_pin : "{inp}";',
                  f"        timing_sense : {'negative_unate' if FUNCTION[cell].startswith('!') else 'positive_unate'};",
                  "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                tab = dd["tables"][key]
                L += [f"        {key} (delay_x{dr}) {{",
                      "          values ( \\",
                      *[f"            {_fmt_row(r)}{', ' if i < len(tab) - 1 else ''}\\"
                        for i, r in enumerate(tab)],
                      "          );", "        }"]
            L.append("      }")
            L += ["      internal_power () {", f'        related_pin : "{inp}";']
            for key in ("rise_power", "fall_power"):
                tab = dd["tables"][key]
                L += [f"        {key} (power_x{dr}) {{", "          values ( \\",
                      *[f"            {_fmt_row(r)}{', ' if i < len(tab) - 1 else ''}\\"
                        for i, r in enumerate(tab)],
                      "          );", "        }"]
            L.append("      }")
        L += ["    }", "  }"]
    L.append("}")
    return "\n".join(L) + "\n"


def characterise(corner: ng.Corner, nets: dict[str, Netlist], workers: int) -> dict:
    jobs = [(c, s, l) for c in LOGIC if SPECS[c].inputs
            for s in SLEWS for l in LOADS[drive(c)]]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        results = list(ex.map(lambda j: measure(nets[j[0]], corner, j[1], j[2]), jobs))
        leaks = dict(zip(LOGIC, ex.map(lambda c: leakage(nets[c], corner), LOGIC)))
    data: dict[str, dict] = {}
    for c in LOGIC:
        data[c] = {"leakage": leaks[c]}
        if not SPECS[c].inputs:
            continue
        rs = [r for (cc, _, _), r in zip(jobs, results) if cc == c]
        n = len(LOADS[drive(c)])
        tabs = {}
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                    "rise_power", "fall_power"):
            tabs[key] = [[rs[i * n + j][key] for j in range(n)] for i in range(len(SLEWS))]
        data[c]["tables"] = tabs
        data[c]["cin_rise"] = float(np.mean([r["cin_rise"] for r in rs]))
        data[c]["cin_fall"] = float(np.mean([r["cin_fall"] for r in rs]))
        data[c]["cin"] = (data[c]["cin_rise"] + data[c]["cin_fall"]) / 2
    # sanity: tie cells hold their level, functions hold in DC
    for c in ("fascil_tiehi", "fascil_tielo"):
        vout = list(data[c]["leakage"].values())[0][1]
        want = corner.vdd if FUNCTION[c] == "1" else 0.0
        if abs(vout - want) > 0.05 * corner.vdd:
            raise RuntimeError(f"{c} at {corner.name}: output {vout:.3f} V, want {want} V")
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--out", type=Path, default=LIB_DIR)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    nets = {}
    for c in LOGIC:
        nets[c] = extract(c)
        print(f"{c}: {nets[c].source}", flush=True)
    a.out.mkdir(parents=True, exist_ok=True)
    for cn in a.corners:
        corner = ng.CORNERS[cn]
        data = characterise(corner, nets, a.jobs)
        path = a.out / f"fascil_rowcells_{cn}.lib"
        path.write_text(liberty(corner, data, {c: n.source for c, n in nets.items()}))
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
