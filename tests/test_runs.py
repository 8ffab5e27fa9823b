"""Runs: one run folder a test worker, limits by count and not by
seconds, fixed seeds.

* ngspice run folders are keyed by the pytest-xdist worker (fascil.sim.ngspice.work_dir):
  a bench run twice by one worker reuses its own waveform, another worker runs it in its
  own folder; outside xdist the folder is build/sim/<name> as for the make targets.
* no run in the listed modules has a time limit in seconds; the searches' step counts
  (fascil.sim.steps) are the number of steps their loops take, and a setup / hold
  bisection takes exactly that many;
* the block flow states one fixed seed and two runs give the same routed block, byte for
  byte; every PRBS comes from a constant seed and is the same sequence twice.
"""
import ast
import re
import shutil

import pytest

from conftest import ROOT
from fascil.sim import ngspice as ng
from fascil.sim import steps

# --- one run folder a worker ---------------------------------------------------------------


def test_run_folder_is_keyed_by_the_worker(monkeypatch):
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw7")
    assert ng.work_dir("rowcells/inv_tt") == ng.BUILD / "gw7" / "rowcells" / "inv_tt"
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw8")
    assert ng.work_dir("rowcells/inv_tt") == ng.BUILD / "gw8" / "rowcells" / "inv_tt"
    # outside xdist (the make targets): build/sim/<name>, as before
    monkeypatch.delenv("PYTEST_XDIST_WORKER")
    assert ng.work_dir("rowcells/inv_tt") == ROOT / "build" / "sim" / "rowcells" / "inv_tt"


DIVIDER_DECK = """* resistive divider: 1.2 V over 1k / 3k
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(b)
.endc
.end
"""


def test_reuse_stays_within_a_worker(monkeypatch):
    """A worker reads back its own run (reuse=True: no ngspice started); another worker
    does not see it and runs the bench in its own folder."""
    ng_run = ng.subprocess.run
    name = "test_runs/divider"
    for w in ("gw_a", "gw_b"):                # nothing left by an earlier session
        shutil.rmtree(ng.BUILD / w / name, ignore_errors=True)
    calls = []

    def counting_run(cmd, *a, **k):
        if "-b" in cmd:                      # a bench (not the version query)
            calls.append(k.get("cwd"))
        return ng_run(cmd, *a, **k)
    monkeypatch.setattr(ng.subprocess, "run", counting_run)
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw_a")
    d = ng.run(DIVIDER_DECK, name, datafile="op.dat", reuse=True)
    assert float(d["v(b)"][0]) == pytest.approx(1.2 * 3 / 4, rel=1e-6)
    assert calls == [ng.BUILD / "gw_a" / name]
    d = ng.run(DIVIDER_DECK, name, datafile="op.dat", reuse=True)
    assert float(d["v(b)"][0]) == pytest.approx(0.9, rel=1e-6)
    assert len(calls) == 1, "the same worker ran the same bench again"
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw_b")
    ng.run(DIVIDER_DECK, name, datafile="op.dat", reuse=True)
    assert calls[1:] == [ng.BUILD / "gw_b" / name]
    assert (ng.BUILD / "gw_b" / name / "deck.sp").is_file()
    for w in ("gw_a", "gw_b"):
        shutil.rmtree(ng.BUILD / w, ignore_errors=True)


# --- limits by count, not by seconds ---------------------------------------------------
#: every Python file of the package, the scripts and the tests
NO_SECONDS = sorted(str(p.relative_to(ROOT)) for d in ("fascil", "scripts", "tests")
                    for p in (ROOT / d).rglob("*.py"))


@pytest.mark.parametrize("path", NO_SECONDS)
def test_no_time_limit_in_seconds(path):
    """No call passes a number of seconds as ``timeout`` and no function takes a
    ``timeout`` other than an optional one that defaults to none."""
    tree = ast.parse((ROOT / path).read_text())
    bad = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            for kw in node.keywords:
                if kw.arg == "timeout" and isinstance(kw.value, ast.Constant) \
                        and kw.value.value is not None:
                    bad.append(f"line {node.lineno}: timeout={kw.value.value}")
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            a = node.args
            args = a.posonlyargs + a.args
            defaults = dict(zip([x.arg for x in args[len(args) - len(a.defaults):]],
                                a.defaults))
            defaults.update({x.arg: d for x, d in zip(a.kwonlyargs, a.kw_defaults)})
            names = [x.arg for x in args + a.kwonlyargs]
            d = defaults.get("timeout")
            if "timeout" in names and not (isinstance(d, ast.Constant) and d.value is None):
                bad.append(f"{node.name}(timeout{'' if d is None else '=' + ast.unparse(d)})")
    assert not bad, f"{path}: {bad}"


def _loop_count(lo, hi, done, step):
    n = 0
    while not done(lo, hi):
        lo, hi = step(lo, hi)
        n += 1
    return n


@pytest.mark.parametrize("span,res", [(2.0, 0.001), (0.6, 0.005), (2.0, 0.5), (1.0, 0.25)])
def test_halvings_is_the_bisection_count(span, res):
    want = _loop_count(0.0, span, lambda a, b: b - a <= res,
                       lambda a, b: (a, (a + b) / 2))
    assert steps.halvings(span, res) == want


@pytest.mark.parametrize("ratio,rel", [(2.0, 0.05), (1.5, 0.02), (3.0, 0.01)])
def test_log_halvings_is_the_bisection_count(ratio, rel):
    want = _loop_count(1.0, ratio, lambda a, b: (b - a) / a <= rel,
                       lambda a, b: (a, (a * b) ** 0.5))
    assert steps.log_halvings(ratio, rel) == want


def test_growths_covers_the_growth_to_the_limit():
    # divider fmax: x1.5 from 1 GHz until above 80 GHz (the point above it fails)
    f, n = 1e9, 0
    while f <= 80e9:
        f *= 1.5
        n += 1
    assert steps.growths(1e9, 80e9, 1.5) == n


def test_steps_stop_a_search_past_its_count():
    s = steps.Steps(3, "probe search")
    for _ in range(3):
        s()
    with pytest.raises(steps.StepLimit, match="probe search: not converged in 3 steps"):
        s()
    with pytest.raises(ValueError):
        steps.halvings(0.0, 0.1)


def test_setup_bisection_takes_its_count(monkeypatch):
    """The row latch's setup search (char_rowcells.latch_constraint) on a stub bench
    passing from 0.3217 ns: the bracket's two ends, then exactly halvings(2 ns, CRES)
    trials, ending within CRES above the threshold."""
    from fascil.sim import char_rowcells as ch
    trials = []

    def stub(net, corner, kind, d_rise, s_clk, s_d, off, tag):
        trials.append(off)
        return off >= 0.3217
    monkeypatch.setattr(ch, "_constraint_pass", stub)
    got = ch.latch_constraint(None, ng.CORNERS["tt"], "setup", True, 0.01, 0.01)
    assert len(trials) == 2 + steps.halvings(2.0, ch.CRES) == 13
    assert 0.3217 <= got <= 0.3217 + ch.CRES


# --- fixed seeds ---------------------------------------------------------------------------
FLOW = ROOT / "fascil" / "block" / "flow.tcl"


def test_block_flow_states_its_seed():
    tcl = FLOW.read_text()
    m = re.search(r"^set seed (\d+)$", tcl, re.M)
    assert m, "flow.tcl sets no seed"
    lines = [ln for ln in tcl.splitlines() if not ln.lstrip().startswith("#")]
    dr = [ln for ln in lines if ln.startswith("detailed_route ")]
    assert dr and all("-or_seed $seed" in ln for ln in dr), dr
    gr = next(i for i, ln in enumerate(lines) if ln.startswith("global_route "))
    assert any(ln.startswith("set_global_routing_random -seed $seed")
               for ln in lines[:gr]), "global route without its seed"
    assert not any(re.search(r"-random\b|-random_seed", ln) for ln in lines)


def test_block_flow_twice_gives_the_same_block(tmp_path):
    """The OpenROAD flow alone (no GDS merge, no kit checks; seconds) run twice: the
    same routed DEF, netlist and timing report, byte for byte, and the seed in the
    log."""
    from fascil.block import FLOP_CELLS, NETLIST, TOP, geometry
    from fascil.block.__main__ import run_flow
    from fascil.block.netlist import read_verilog
    from fascil.tools import require
    require("openroad")
    mod = read_verilog(NETLIST)
    geom = geometry([(i, c) for c, i, _ in mod.instances if c.startswith("cml_")])
    flops = [i for c, i, _ in mod.instances if c in FLOP_CELLS]
    outs = []
    for k in ("a", "b"):
        out = tmp_path / k
        out.mkdir()
        rc, log = run_flow(out, geom, flops)
        assert rc == 0, log[-2000:]
        seed = re.search(r"^set seed (\d+)$", FLOW.read_text(), re.M)[1]
        assert f"block flow: seed {seed}" in log
        assert "block flow: route DRC violations 0" in log
        outs.append(out)
    for f in (f"{TOP}.def", f"{TOP}.v", "sta.rpt"):
        a, b = ((o / f).read_bytes() for o in outs)
        assert a and a == b, f"{f} differs between two runs of the flow"


def _prbs7(n, seed):
    """PRBS7 x^7 + x^6 + 1 as a recurrence on the bit stream: x[k] = x[k-6] ^ x[k-7],
    the seed's bit i being x[-1-i] (the state register of fascil.sim.functional.prbs,
    written out independently)."""
    seed &= 0x7F
    x = [(seed >> i) & 1 for i in range(6, -1, -1)]      # x[-7] .. x[-1]
    for _ in range(n):
        x.append(x[-6] ^ x[-7])
    return x[7:]


def test_prbs_seeds_are_fixed():
    from fascil.sim import eye
    from fascil.sim import functional as fn
    assert isinstance(eye.SEED, int) and eye.SEED == 0x5A
    assert eye.bits() == eye.bits() == _prbs7(eye.N_BITS, 0x5A)
    # every functional-bench stimulus (its PRBS data) is the same twice and fixed by
    # its constant seeds
    for kind in sorted({fn.cell_of(c).kind for c in fn.current_mode_cells()}):
        a, b = fn.stimulus(kind), fn.stimulus(kind)
        assert a.events == b.events and a.samples == b.samples, kind
    st = fn.stimulus("cml_buf")
    bits = [v for _, v in st.events["INP"][1:]]
    assert bits == _prbs7(len(bits), 0x5A)


def test_no_random_number_generator():
    """No module of the package or its scripts draws from a random-number generator:
    the stimuli are PRBS from constant seeds, the flow's seeds are in flow.tcl."""
    pat = re.compile(r"^\s*(import random|from random import)|np\.random\.|default_rng\(|"
                     r"\buuid\.uuid4\(", re.M)
    found = [str(p.relative_to(ROOT)) for d in ("fascil", "scripts")
             for p in sorted((ROOT / d).rglob("*.py")) if pat.search(p.read_text())]
    assert not found, found
