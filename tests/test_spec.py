"""The written spec (spec/targets.toml) and the unmet list (fascil/spec.py).

The evaluation is tested on small reports written here, at each limit and one step
past it on each side; the real spec is tested to read every source it names (a typo in
a file, section or column would otherwise sit in the unmet list as "not measured")."""
import subprocess
import sys

import pytest

from conftest import ROOT
from fascil import spec as S


def _spec(tmp_path, text):
    p = tmp_path / "targets.toml"
    p.write_text(text)
    return S.load(p)


REPORT = """# A report

## tt

Highest error-free rate: **10 Gb/s** (clock 5 GHz)

| cell | corner | swing [V] | C fF |
|---|---|---|---|
| cml_a | tt | 0.300 | 4.40 / 4.00 |
| cml_b | tt | **0.299** | — / — |

## ss

Highest error-free rate: **9.99 Gb/s** (clock 5 GHz)
"""
CSV = "cell,corner,req\ncml_a,tt,0.300\ncml_b,tt,0.300\n"
LOG = "cores,wall_min\n2,70.0\n8,10.0\n2,59.9\n"
#: a figure read from the report's text (per corner section)
RATE = """
[[figure]]
id = "rate"
what = "x"
cells = ["cml_a"]
corners = ["tt", "ss"]
op = ">="
limit = 10.0
unit = "Gb/s"
source = { file = "r.md", section = "{corner}", regex = 'rate: \\*\\*([\\d.]+) Gb/s' }
"""


@pytest.fixture
def root(tmp_path):
    (tmp_path / "r.md").write_text(REPORT)
    (tmp_path / "req.csv").write_text(CSV)
    (tmp_path / "log.csv").write_text(LOG)
    return tmp_path


def _checks(root, body):
    return {(c.figure, c.cell, c.corner, c.column): c
            for c in S.checks(_spec(root, body), root)}


def test_regex_figure_at_the_limit_and_one_step_under(root):
    cs = _checks(root, RATE)
    assert cs[("rate", "cml_a", "tt", "")].value == 10.0 and cs[("rate", "cml_a", "tt", "")].met
    ss = cs[("rate", "cml_a", "ss", "")]
    assert ss.value == 9.99 and not ss.met and "required >= 10" in ss.line()


def test_limit_from_another_file_1_mv_each_side(root):
    cs = _checks(root, """
[[figure]]
id = "swing"
what = "x"
cells = ["cml_a", "cml_b", "cml_c"]
corners = ["tt"]
op = ">="
limit_from = { file = "req.csv", match = { cell = "{cell}", corner = "{corner}" }, columns = ["req"] }
unit = "V"
source = { file = "r.md", section = "tt", match = { cell = "{cell}", corner = "{corner}" }, columns = ["swing [V]"] }
""")
    a, b, c = (cs[("swing", n, "tt", "swing [V]")] for n in ("cml_a", "cml_b", "cml_c"))
    assert a.met and (a.value, a.limit) == (0.300, 0.300)
    assert not b.met and b.value == 0.299          # 1 mV under, bold markup ignored
    assert not c.met and c.value is None and "no row" in c.problem     # not measured


def test_ratio_upper_limit_each_side(root):
    body = """
[[figure]]
id = "cin"
what = "x"
cells = ["cml_a", "cml_b"]
corners = ["tt"]
op = "<="
limit = LIMIT
unit = "x kit"
source = { file = "r.md", section = "tt", match = { cell = "{cell}" }, columns = ["C fF"], ratio = true }
"""
    at = _checks(root, body.replace("LIMIT", "1.10"))
    a = at[("cin", "cml_a", "tt", "C fF")]
    assert a.value == pytest.approx(1.10) and a.met
    under = _checks(root, body.replace("LIMIT", "1.099"))[("cin", "cml_a", "tt", "C fF")]
    assert not under.met
    b = at[("cin", "cml_b", "tt", "C fF")]
    assert not b.met and b.value is None and "no value on both sides" in b.problem


#: the CI-time figure on a log with two 2-core rows (70.0, then 59.9 min)
CI_FIGURE = """
[[figure]]
id = "ci"
what = "x"
op = "<="
limit = 60.0
unit = "min"
source = { file = "log.csv", match = { cores = "2" }, columns = ["wall_min"]PICK }
"""


def test_pick_last_row_of_a_log(root):
    (c,) = _checks(root, CI_FIGURE.replace("PICK", ', pick = "last"')).values()
    assert c.value == 59.9 and c.met and c.cell is None and c.corner is None


def test_two_matching_rows_without_pick_are_not_a_measurement(root):
    (c,) = _checks(root, CI_FIGURE.replace("PICK", "")).values()
    assert not c.met and "2 rows" in c.problem


def test_missing_file_section_and_column_are_unmet(root):
    cs = _checks(root, """
[[figure]]
id = "a"
what = "x"
op = ">="
limit = 1
unit = "V"
source = { file = "nothing.md", section = "tt", columns = ["x"] }

[[figure]]
id = "b"
what = "x"
cells = ["cml_a"]
op = ">="
limit = 1
unit = "V"
source = { file = "r.md", section = "ff", match = { cell = "{cell}" }, columns = ["x"] }

[[figure]]
id = "c"
what = "x"
cells = ["cml_a"]
op = ">="
limit = 1
unit = "V"
source = { file = "r.md", section = "tt", match = { cell = "{cell}" }, columns = ["nope"] }
""")
    probs = {k[0]: c.problem for k, c in cs.items()}
    assert all(not c.met for c in cs.values())
    assert "does not exist" in probs["a"] and "no section 'ff'" in probs["b"]
    assert "no column 'nope'" in probs["c"]


@pytest.mark.parametrize("bad,msg", [
    ('op = "=>"\nlimit = 1', "op '=>'"),
    ('op = ">="', "give limit or limit_from"),
    ('op = ">="\nlimit = 1\nlimit_from = { file = "x.csv", columns = ["a"] }',
     "give limit or limit_from"),
    ('op = ">="\nlimit = 1\ncorners = ["typ"]', "corner 'typ'"),
])
def test_malformed_figure_is_refused(tmp_path, bad, msg):
    with pytest.raises(S.SpecError, match=msg):
        _spec(tmp_path, f"""
[[figure]]
id = "f"
what = "x"
unit = "V"
source = {{ file = "r.md", columns = ["a"] }}
{bad}
""")


def test_duplicate_ids_and_bad_items_are_refused(tmp_path):
    fig = '[[figure]]\nid = "f"\nwhat = "x"\nunit = "V"\nop = ">="\nlimit = 1\n' \
          'source = { file = "r.md", columns = ["a"] }\n'
    with pytest.raises(S.SpecError, match=r"ids used twice: \['f'\]"):
        _spec(tmp_path, fig + "\n" + fig)
    with pytest.raises(S.SpecError, match="built_when takes cells and/or files"):
        _spec(tmp_path, '[[item]]\nid = "b"\nwhat = "x"\nbuilt_when = { report = "r.md" }\n')


def test_item_built_only_when_all_its_parts_are(tmp_path):
    (tmp_path / "have.md").write_text("x")
    sp = _spec(tmp_path, """
[[item]]
id = "built"
what = "x"
built_when = { cells = ["cml_buf_500u"], files = ["have.md"] }

[[item]]
id = "half"
what = "x"
built_when = { cells = ["cml_buf_500u", "cml_nothing"], files = ["have.md", "gone.md"] }
""")
    items = {i.id: i for i in S.build_items(sp, tmp_path)}
    assert items["built"].built and not items["built"].missing
    assert not items["half"].built
    assert items["half"].missing == ["cell cml_nothing not in the catalogue", "no gone.md"]


def test_report_counts_every_unmet_row(root):
    sp = _spec(root, RATE + """
[[item]]
id = "tree"
what = "a tree"
built_when = { files = ["tree.md"] }
""")
    text = S.report(sp, root)
    assert text.startswith("== UNMET LIST (spec/targets.toml): 2 row(s)")
    assert "cml_a ss: 9.99 Gb/s, required >= 10 Gb/s" in text and "cml_a tt" not in text
    assert "tree" in text and "no tree.md" in text
    (root / "tree.md").write_text("built")
    (root / "r.md").write_text(REPORT.replace("9.99 Gb/s", "10.5 Gb/s"))
    assert S.report(sp, root).startswith("== UNMET LIST (spec/targets.toml): 0 row(s)\n")


# ------------------------------------------------------------------ conditions
#: a report whose Bench states its clock, and a figure that counts only under the
#: library's clock driver
CLOCKED = """# A sweep

## Bench

* Data: PRBS7.
* Clock: CLOCK_LINE

## tt

Highest error-free rate: **RATE Gb/s**
"""
DRIVER = "the library's clock driver (ac-coupled CML buffer) at the corner's levels; more"
IDEAL = "half rate, ideal sine, 600 mV peak; more"
COND_FIGURE = r"""
[[figure]]
id = "rate"
what = "x"
cells = ["cml_a"]
corners = ["tt"]
op = ">="
limit = 10.0
unit = "Gb/s"
source = { file = "s.md", section = "{corner}", regex = 'rate: \*\*([\d.]+) Gb/s' }
condition = { what = "the library's clock driver", section = "Bench", regex = "^\\* Clock: the library's clock driver\\b", stated = '^\* Clock: (.*?)(?:;|$)' }
"""


def _clocked(root, clock, rate):
    (root / "s.md").write_text(CLOCKED.replace("CLOCK_LINE", clock).replace("RATE", rate))
    (c,) = _checks(root, COND_FIGURE).values()
    return c


def test_condition_stated_the_figure_is_measured_at_the_limit_and_under(root):
    at = _clocked(root, DRIVER, "10")
    assert at.value == 10.0 and not at.unmet_condition and at.met
    under = _clocked(root, DRIVER, "9.99")
    assert under.value == 9.99 and not under.unmet_condition and not under.met
    assert "9.99 Gb/s, required >= 10 Gb/s" in under.line()


def test_condition_not_stated_is_not_measured_whatever_the_value(root):
    """An ideal clock or no clock line at all: the value is of another condition and
    never counts as met, not even far above the limit; the line names the condition
    and quotes the clock the report states."""
    for clock in (IDEAL, "ideal source; the library's clock driver is not used"):
        c = _clocked(root, clock, "25")
        assert c.value == 25.0 and not c.met, clock
        line = c.line()
        assert "NOT MEASURED: condition not stated (the library's clock driver)" in line
        assert "s.md 'Bench' does not state it" in line and "does not count" in line
    assert "it states 'half rate, ideal sine, 600 mV peak'" in _clocked(root, IDEAL, "25").line()
    (root / "s.md").write_text(CLOCKED.replace("* Clock: CLOCK_LINE\n", "")
                               .replace("RATE", "25"))
    (c,) = _checks(root, COND_FIGURE).values()
    assert not c.met and "does not state it" in c.unmet_condition
    assert "it states" not in c.unmet_condition


def test_condition_in_a_missing_section_or_file_is_not_measured(root):
    (root / "s.md").write_text(CLOCKED.replace("## Bench", "## Setup")
                               .replace("CLOCK_LINE", DRIVER).replace("RATE", "25"))
    (c,) = _checks(root, COND_FIGURE).values()
    assert not c.met and "no section 'Bench'" in c.unmet_condition
    other = COND_FIGURE.replace('condition = { what', 'condition = { file = "gone.md", what')
    (c,) = _checks(root, other).values()
    assert not c.met and "gone.md does not exist" in c.unmet_condition


def test_condition_per_corner_and_every_condition_of_a_list(root):
    """{corner} in the condition's section: each corner needs its own statement; with a
    list, every condition must hold."""
    (root / "s.md").write_text(REPORT.replace("## tt\n", "## tt\n\nClock: driver tt\n"))
    body = RATE.replace('regex = \'rate', 'regex = \'rate') + \
        'condition = { what = "driver", section = "{corner}", regex = "^Clock: driver {corner}$" }\n'
    cs = _checks(root, body.replace("r.md", "s.md"))
    tt, ss = cs[("rate", "cml_a", "tt", "")], cs[("rate", "cml_a", "ss", "")]
    assert tt.met and not tt.unmet_condition
    assert not ss.met and "'ss' does not state it" in ss.unmet_condition
    two = body.replace("condition = {", "condition = [{").rstrip("\n") + \
        ', { what = "second", regex = "^Second$" }]\n'
    cs = _checks(root, two.replace("r.md", "s.md"))
    tt = cs[("rate", "cml_a", "tt", "")]
    assert not tt.met and "condition not stated (second)" in tt.unmet_condition


@pytest.mark.parametrize("cond,msg", [
    ('{ regex = "x" }', "a condition needs what and regex"),
    ('{ what = "x" }', "a condition needs what and regex"),
    ('{ what = "x", regex = "x", secton = "Bench" }', r"condition keys \['secton'\] unknown"),
])
def test_malformed_condition_is_refused(tmp_path, cond, msg):
    with pytest.raises(S.SpecError, match=msg):
        _spec(tmp_path, RATE + f"condition = {cond}\n")


# ------------------------------------------------------------------ two-sided limits
RATIO_REPORT = """## Arcs

| cell | corner | ratio |
|---|---|---|
| lo_out | tt | 0.8999 |
| lo_at | tt | 0.9000 |
| hi_at | tt | 1.1000 |
| hi_out | tt | 1.1001 |
| mid | tt | 1.0000 |
"""
WITHIN = """
[[figure]]
id = "arc"
what = "x"
cells = ["lo_out", "lo_at", "hi_at", "hi_out", "mid"]
corners = ["tt"]
op = "within"
limit = [0.90, 1.10]
unit = "x"
source = { file = "a.md", section = "Arcs", match = { cell = "{cell}", corner = "{corner}" }, columns = ["ratio"] }
"""


def test_within_each_end_and_just_past_it(root):
    (root / "a.md").write_text(RATIO_REPORT)
    cs = {k[1]: c for k, c in _checks(root, WITHIN).items()}
    assert cs["lo_at"].met and cs["hi_at"].met and cs["mid"].met
    assert not cs["lo_out"].met and not cs["hi_out"].met
    assert "0.8999 x, required within 0.9 .. 1.1 x" in cs["lo_out"].line()
    assert "1.1 x, required within" in cs["hi_at"].line()


@pytest.mark.parametrize("lim", ["1.10", "[1.10, 0.90]", "[0.9, 0.9]", "[0.9]",
                                 '[0.9, "1.1"]'])
def test_within_needs_low_and_high(tmp_path, lim):
    with pytest.raises(S.SpecError, match="op 'within' takes limit = \\[low, high\\]"):
        _spec(tmp_path, WITHIN.replace("limit = [0.90, 1.10]", f"limit = {lim}"))
    with pytest.raises(S.SpecError, match="op 'within' takes limit"):
        _spec(tmp_path, WITHIN.replace("limit = [0.90, 1.10]",
                                       'limit_from = { file = "x.csv", columns = ["a"] }'))


def test_limit_must_be_a_number(tmp_path):
    with pytest.raises(S.SpecError, match="limit '1.1' is not a number"):
        _spec(tmp_path, RATE.replace("limit = 10.0", 'limit = "1.1"'))


# ------------------------------------------------------------------ aliases
ALIAS_REPORT = """## fmax

| variant | corner | fmax (GHz) |
|---|---|---|
| 500 uA | tt | 10.0 |
| 1000 uA | tt | 9.99 |
"""
ALIAS = """
[[figure]]
id = "fmax"
what = "x"
cells = ["div_500u", "div_1000u"]
alias = { div_500u = "500 uA", div_1000u = "1000 uA" }
corners = ["tt"]
op = ">="
limit = 10.0
unit = "GHz"
source = { file = "d.md", section = "fmax", match = { variant = "{alias}", corner = "{corner}" }, columns = ["fmax (GHz)"] }
"""


def test_alias_names_each_cell_as_the_report_does(root):
    (root / "d.md").write_text(ALIAS_REPORT)
    cs = {k[1]: c for k, c in _checks(root, ALIAS).items()}
    assert cs["div_500u"].value == 10.0 and cs["div_500u"].met
    assert cs["div_1000u"].value == 9.99 and not cs["div_1000u"].met


def test_alias_must_cover_the_cells_and_be_there_when_used(tmp_path):
    with pytest.raises(S.SpecError, match="alias must name every cell"):
        _spec(tmp_path, ALIAS.replace(', div_1000u = "1000 uA"', ""))
    with pytest.raises(S.SpecError, match="alias must name every cell"):
        _spec(tmp_path, ALIAS.replace('div_1000u = "1000 uA"',
                                      'div_1000u = "1000 uA", div_2000u = "2000 uA"'))
    with pytest.raises(S.SpecError, match=r"uses \{alias\} but has no alias table"):
        _spec(tmp_path, ALIAS.replace(
            'alias = { div_500u = "500 uA", div_1000u = "1000 uA" }\n', ""))


# ------------------------------------------------------------------ written limits
LIMITS = """
[[limit]]
id = "swing.functional"
what = "x"
unit = "V"
by = ["res", "corner"]
value.rppd = { tt = 0.2812, ss = 0.25555 }
value.rsil = { tt = 0.23275 }
reason = "a measurement"
"""


def test_limit_reads_the_value_by_its_keys(tmp_path):
    p = tmp_path / "targets.toml"
    p.write_text(LIMITS)
    assert S.limit("swing.functional", p, res="rppd", corner="ss") == 0.25555
    assert S.limit("swing.functional", p, res="rsil", corner="tt") == 0.23275


@pytest.mark.parametrize("lid,keys,msg", [
    ("swing.other", {"res": "rppd", "corner": "tt"}, "no \\[\\[limit\\]\\] with id = 'swing.other'"),
    ("swing.functional", {"res": "rxx", "corner": "tt"},
     "limit 'swing.functional' has no value at res=rxx \\(res has \\['rppd', 'rsil'\\]\\)"),
    ("swing.functional", {"res": "rsil", "corner": "ss"},
     "limit 'swing.functional' has no value at res=rsil, corner=ss"),
    ("swing.functional", {"res": "rppd"}, "limit 'swing.functional' is given by"),
    ("swing.functional", {"res": "rppd", "corner": "tt", "view": "x"}, "is given by"),
])
def test_limit_missing_entry_names_the_spec_key(tmp_path, lid, keys, msg):
    p = tmp_path / "targets.toml"
    p.write_text(LIMITS)
    with pytest.raises(S.SpecError, match=msg):
        S.limit(lid, p, **keys)


@pytest.mark.parametrize("edit,msg", [
    (("value.rsil = { tt = 0.23275 }", 'value.rsil = { tt = "0.23" }'),
     "res=rsil corner=tt : '0.23' is not a number"),
    (("value.rsil = { tt = 0.23275 }", "value.rsil = { typ = 0.23 }"), "corner 'typ'"),
    (("value.rsil = { tt = 0.23275 }", "value.rsil = 0.23"), "expected a table by corner"),
    (('reason = "a measurement"\n', ""), "limit swing.functional has no 'reason'"),
    (('by = ["res", "corner"]', "by = []"), "by must be a list of key names"),
])
def test_malformed_limit_is_refused(tmp_path, edit, msg):
    with pytest.raises(S.SpecError, match=msg):
        _spec(tmp_path, LIMITS.replace(*edit))


def test_limit_id_shared_with_a_figure_is_refused(tmp_path):
    with pytest.raises(S.SpecError, match=r"ids used twice: \['rate'\]"):
        _spec(tmp_path, RATE + LIMITS.replace('"swing.functional"', '"rate"'))


# ------------------------------------------------------------------ the real spec
def test_the_spec_reads_every_source_it_names():
    """Every figure of spec/targets.toml finds its file, section and column; a row may
    be missing (a cell not yet measured there), a value may be unmet, but a check that
    cannot find its column is a broken spec."""
    sp = S.load()
    cs = S.checks(sp)
    assert len(cs) >= 80
    broken = [c.line() for c in cs if c.value is None or c.limit is None
              if "no row" not in c.problem]
    assert not broken, "\n".join(broken)
    ids = {f["id"] for f in sp["figure"]}
    assert {"demux12.prbs7_rate", "div2.fmax", "cml.swing_rc", "rowcell.delay",
            "rowcell.cin", "rowcell.area", "ci.minutes_2core"} <= ids


def test_clocked_figures_count_only_under_the_library_clock_driver():
    """div2.fmax (the three rppd dividers) and demux12.prbs7_rate name the clock
    condition; today's reports drive an ideal 600 mV sine: every check of both is NOT
    MEASURED, naming the condition."""
    sp = S.load()
    figs = {f["id"]: f for f in sp["figure"]}
    assert figs["div2.fmax"]["cells"] == ["cml_div2_500u", "cml_div2_1000u", "cml_div2_2000u"]
    cs = [c for c in S.checks(sp) if c.figure in ("div2.fmax", "demux12.prbs7_rate")]
    assert len(cs) == 8
    for c in cs:
        assert c.value is not None and not c.met, c.line()
        assert "NOT MEASURED: condition not stated (the clock from the library's clock " \
            "driver" in c.line(), c.line()


def test_arc_resim_covers_every_timed_cell_at_the_arc_check_corners():
    from fascil.verify import arccheck
    sp = S.load()
    got = {(c.cell, c.corner, c.column) for c in S.checks(sp)
           if c.figure == "rowcell.arc_resim"}
    timed = arccheck.timed_cells(arccheck.lib_path(ROOT).read_text())
    assert got == {(c, k, col) for c in timed for k in arccheck.CORNERS
                   for col in ("rise ratio", "fall ratio")}


def test_swing_limit_of_the_spec_covers_both_load_types_at_every_corner():
    from fascil.sim.ngspice import CORNERS
    for res in ("rppd", "rsil"):
        for corner in CORNERS:
            assert 0.1 < S.limit("swing.functional", res=res, corner=corner) < 0.35


def test_swing_rc_covers_every_current_mode_cell_at_tt_and_ss():
    from fascil.sim.functional import current_mode_cells
    sp = S.load()
    got = {(c.cell, c.corner) for c in S.checks(sp) if c.figure == "cml.swing_rc"}
    assert got == {(c, k) for c in current_mode_cells() for k in ("tt", "ss")}


def test_make_unmet_prints_the_list_and_exits_0():
    r = subprocess.run([sys.executable, "-m", "fascil.spec"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.startswith("== UNMET LIST (spec/targets.toml): ")


def test_bad_spec_file_exits_2(tmp_path):
    p = tmp_path / "t.toml"
    p.write_text('[[figure]]\nid = "x"\n')
    r = subprocess.run([sys.executable, "-m", "fascil.spec", "--spec", str(p)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 2 and "figure x has no 'what'" in r.stderr
