"""Sign-off on everything `make cells` built: kit DRC on each cell and on the abutment
array, kit LVS against the hand-written CDL of each cell that has devices."""
import json
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import BATCHES, BUILD, drc_batch, in_batch
from fascil.catalog import CELLS
from fascil.verify import damage, record
from fascil.verify.__main__ import ARRAY, targets
from fascil.verify.drc import (OUTSIDE, DrcResult, Member, batch_results, load_batch,
                               parse_lyrdb)
from fascil.verify.lvs import run_lvs

ARRAYS = sorted(p.stem for p in (BUILD / "gds").glob(f"{ARRAY}*.gds")) or [ARRAY]
NAMES = [e.name for e in CELLS] + ARRAYS


def _target(name):
    found = {tg.name: tg for tg in targets(BUILD)}
    assert name in found, f"{name} not built: run `make cells` (make test does)"
    return found[name]


def _member(name):
    def make(_dir):
        gds, top = _target(name).drc()
        assert gds.is_file(), f"{gds} missing: run `make cells`"
        return Member(name, gds, top)
    return make


#: A planted fault rides in the same run: a copy of this cell with one Metal1 edge
#: moved below the rule (fascil.verify.damage.spacing_cut).
PLANTED, PLANTED_FROM = "planted_m1_space", "cml_buf_500u"


def _planted(d):
    src, top = _target(PLANTED_FROM).drc()
    out = d / f"{PLANTED}.gds"
    info = damage.spacing_cut(src, out, top=top)
    (d / "edit.json").write_text(json.dumps(info))
    return Member(PLANTED, out, top)


def cells_batch():
    """Every cell alone (tapless row cells between two tap cells) and every abutment
    array file, plus the planted fault, in one kit DRC run
    (fascil.verify.drc.run_drc_batch)."""
    return drc_batch("cells", {**{n: _member(n) for n in NAMES}, PLANTED: _planted})


@in_batch("cells")
@pytest.mark.parametrize("name", NAMES)
def test_drc(name):
    """Each cell alone (tapless row cells between two tap cells), and the array."""
    res = cells_batch()[name]
    record.cell(name, "drc", res["clean"], res["summary"])
    assert res["clean"], f"{name}: {res['summary']}"


@in_batch("cells")
def test_drc_batch_catches_and_attributes_planted_fault():
    """The planted Metal1 spacing fault is caught in the batch run and counted for the
    planted copy only, at the moved edge; its untouched original in the same run is
    clean."""
    res = cells_batch()
    bad, good = res[PLANTED], res[PLANTED_FROM]
    assert not bad["problems"], bad["summary"]
    assert not bad["clean"] and bad["violations"].get("M1.b", 0) >= 1, bad["summary"]
    assert good["clean"], good["summary"]
    info = json.loads((BATCHES / "cells" / PLANTED / "edit.json").read_text())
    bump = kdb.DBox.from_s(info["bump"])
    m1b = [m for m in bad["markers"] if m.startswith("M1.b at ")]
    assert m1b, bad["markers"]
    for m in m1b:
        box = kdb.DBox.from_s(m.split(" at ", 1)[1].split(")")[0] + ")")
        assert box.enlarged(0.2, 0.2).overlaps(bump), f"{m} is not at the bump {bump}"
    others = [n for n, r in res.items() if n != PLANTED and "M1.b" in r.get("violations", {})]
    assert not others, f"the planted M1.b was counted for {others}"


@in_batch("cells")
def test_drc_batch_hit_outside_every_box_fails_all():
    """Re-read the batch report with the planted copy's box taken away: its hits now lie
    outside every box, and every member fails."""
    cells_batch()
    run = BATCHES / "cells" / "run"
    batch = load_batch(run)
    del batch.boxes[PLANTED]
    whole = DrcResult(gds=batch.gds, topcell=batch.top, run_dir=run,
                      violations=sum((parse_lyrdb(p) for p in run.glob("*.lyrdb")),
                                     start=Counter()))
    res = batch_results(batch, whole)
    assert res[PLANTED].problems
    for name in NAMES:
        assert not res[name].clean, name
        assert f"M1.b ({OUTSIDE})" in res[name].violations, res[name].summary()


def test_drc_batch_hit_in_a_shared_cell_counts_for_every_user(tmp_path):
    """A marker the deck reports inside a cell placed in two members (and twice in one)
    is mapped up through the report's cell references: it counts for both members and
    for no third one."""
    import klayout.rdb as rdbm

    from fascil.verify.drc import attribute
    db = rdbm.ReportDatabase("t")
    top, a, b, leaf = (db.create_cell(n) for n in ("drc_batch", "a", "b", "leaf"))
    a.add_reference(rdbm.RdbReference(kdb.DCplxTrans(0, 0), top.rdb_id()))
    b.add_reference(rdbm.RdbReference(kdb.DCplxTrans(200, 0), top.rdb_id()))
    for parent, x in ((a, 1), (b, 1), (b, 30)):
        leaf.add_reference(rdbm.RdbReference(kdb.DCplxTrans(x, 0), parent.rdb_id()))
    cat = db.create_category("M1.b")
    item = db.create_item(leaf.rdb_id(), cat.rdb_id())
    item.add_value(kdb.DBox(0, 0, 0.1, 1))
    db.save(str(tmp_path / "t.lyrdb"))
    boxes = {"a": kdb.DBox(0, 0, 50, 10), "b": kdb.DBox(200, 0, 250, 10),
             "c": kdb.DBox(400, 0, 450, 10)}
    hits, where = attribute(tmp_path / "t.lyrdb", boxes)
    assert hits["a"]["M1.b"] == 1 and hits["b"]["M1.b"] == 1
    assert not hits["c"] and not hits[OUTSIDE]
    del boxes["b"]
    hits, _ = attribute(tmp_path / "t.lyrdb", boxes)
    assert hits["a"]["M1.b"] == 1 and hits[OUTSIDE]["M1.b"] == 1   # b's placements


def test_drc_batch_copies_exactly(tmp_path):
    """The batch holds each member's shapes and texts unchanged (cells of equal content
    shared, cells of one name and other content kept apart), members BATCH_GAP apart."""
    from fascil.verify.drc import BATCH_GAP, combine
    names = [ARRAYS[0], ARRAYS[-1], PLANTED_FROM, "fascil_inv_x1"]
    members = [Member(n, *_target(n).drc()) for n in names]
    # a cell named like a shared one but with other content
    members.append(_planted(tmp_path))
    batch = combine(members, tmp_path / "batch.gds")
    ly = kdb.Layout()
    ly.read(str(batch.gds))
    top = ly.cell(batch.top)
    names = [c.name for c in ly.each_cell()]
    assert len(names) == len(set(names))
    polys = kdb.Shapes.SBoxes | kdb.Shapes.SPolygons | kdb.Shapes.SPaths
    for m in members:
        src = kdb.Layout()
        src.read(str(m.gds))
        sc = src.cell(m.topcell)
        ox, oy = (round(v * 1000) for v in batch.origins[m.name])
        inst = [i for i in top.each_inst() if i.trans.disp == kdb.Vector(ox, oy)]
        assert len(inst) == 1, m.name
        for li in src.layer_indexes():
            tli = ly.find_layer(src.get_info(li))
            a_it, b_it = sc.begin_shapes_rec(li), inst[0].cell.begin_shapes_rec(tli)
            a_it.shape_flags = b_it.shape_flags = polys
            assert (kdb.Region(a_it) ^ kdb.Region(b_it)).is_empty(), (m.name, src.get_info(li))
            ta = sorted(str(t) for t in kdb.Texts(sc.begin_shapes_rec(li)).each())
            tb = sorted(str(t) for t in kdb.Texts(inst[0].cell.begin_shapes_rec(tli)).each())
            assert ta == tb, (m.name, src.get_info(li))
    boxes = list(batch.boxes.values())
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert not a.enlarged(BATCH_GAP - 0.001, BATCH_GAP - 0.001).overlaps(b)


@pytest.mark.parametrize("entry", [e for e in CELLS if e.cdl], ids=lambda e: e.name)
def test_lvs(entry, tmp_path):
    tg = _target(entry.name)
    res = run_lvs(tg.gds, entry.cdl_path, topcell=entry.name, run_dir=tmp_path)
    record.cell(entry.name, "lvs", res.clean, res.summary())
    assert res.clean, f"{entry.name}: {res.summary()}"


def test_every_cell_has_lvs_or_a_reason():
    for e in CELLS:
        assert bool(e.cdl) != bool(e.no_lvs), f"{e.name}: give a cdl or a reason"
        if e.cdl:
            assert e.cdl_path.is_file(), f"{e.name}: {e.cdl_path} missing"
