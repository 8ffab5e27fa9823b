"""The written spec (spec/targets.toml) and the one unmet list.

Every ``[[figure]]`` of the spec is checked per cell, corner and column against the
*committed* measurement it names (a report or CSV file in the repository), under the
condition the figure names (a value measured under another condition is not a
measurement of it); every ``[[item]]`` (a row, cell or fault the spec asks to be built) is checked for
being built.  The unmet list
is every check not met (or not measured) and every item not built; it is empty only
when all are met and built.  No release is cut while it holds a row (README).

``[[limit]]`` entries are written limits the benches read (:func:`limit`), e.g. the
functional bench's required swing per load type and corner.

    python -m fascil.spec                 # print the unmet list (exit 0; 2 on a bad spec)
    python -m fascil.spec --all           # every check, met or not
    python -m fascil.spec --spec FILE --root DIR

The format of the spec file is described at its top.
"""
from __future__ import annotations

import argparse
import csv
import io
import operator
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .paths import ROOT

SPEC = ROOT / "spec" / "targets.toml"


def _within(value: float, limit: tuple[float, float]) -> bool:
    return limit[0] <= value <= limit[1]


#: "within": the limit is [low, high], both ends included
OPS = {">=": operator.ge, "<=": operator.le, "within": _within}
#: a plain decimal number as the reports write them
NUM = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class SpecError(ValueError):
    """The spec file itself is malformed (a missing key, an unknown operator ...)."""


@dataclass
class Check:
    """One figure at one cell, corner and column."""
    figure: str
    what: str
    cell: str | None
    corner: str | None
    column: str
    op: str
    unit: str
    value: float | None = None
    #: a number, or (low, high) for op "within"
    limit: float | tuple[float, float] | None = None
    raw: str = ""           # the measured text as found (e.g. "4.46 / 2.87")
    problem: str = ""       # why there is no value or no limit
    source: str = ""
    note: str = ""
    #: the figure's condition is not stated by the report: why (the value, if any, was
    #: measured under another condition and is no measurement of this figure)
    unmet_condition: str = ""

    @property
    def met(self) -> bool:
        return (not self.unmet_condition and self.value is not None
                and self.limit is not None and OPS[self.op](self.value, self.limit))

    def required(self) -> str:
        if self.op == "within":
            lo, hi = self.limit
            return f"required within {lo:.4g} .. {hi:.4g} {self.unit}"
        return f"required {self.op} {self.limit:.4g} {self.unit}"

    def line(self) -> str:
        where = " ".join(x for x in (self.cell, self.corner) if x)
        col = f" [{self.column}]" if self.column else ""
        if self.unmet_condition:
            got = f"NOT MEASURED: {self.unmet_condition}"
            if self.value is not None:
                got += (f"; the report's {self.value:.4g} {self.unit} is of another "
                        "condition and does not count")
        elif self.value is None or self.limit is None:
            got = f"NOT MEASURED: {self.problem}"
        else:
            try:
                same = float(self.raw) == self.value
            except ValueError:
                same = False
            raw = f" ({self.raw})" if self.raw and not same else ""
            got = f"{self.value:.4g}{raw} {self.unit}, {self.required()}"
        return f"{self.figure:22s} {where}{col}: {got}"


@dataclass
class Item:
    """A row, cell or fault the spec asks to be built, and what is still missing of it."""
    id: str
    what: str
    missing: list[str] = field(default_factory=list)

    @property
    def built(self) -> bool:
        return not self.missing


# ------------------------------------------------------------------ reading reports
def sections(text: str) -> dict[str, list[str]]:
    """Markdown: {heading text: the lines under it up to the next heading}."""
    out: dict[str, list[str]] = {}
    cur = ""
    out[cur] = []
    for ln in text.splitlines():
        m = re.match(r"^#+\s+(.*?)\s*$", ln)
        if m:
            cur = m.group(1)
            out.setdefault(cur, [])
        else:
            out[cur].append(ln)
    return out


def md_tables(lines: list[str]) -> list[list[dict[str, str]]]:
    """Every Markdown table in ``lines`` as a list of {header: cell text} rows."""
    tables, block = [], []
    for ln in lines + [""]:
        if ln.lstrip().startswith("|"):
            block.append(ln.strip())
            continue
        if len(block) >= 2:
            split = [[c.strip() for c in b.strip("|").split("|")] for b in block]
            head, rows = split[0], split[2:]
            tables.append([dict(zip(head, r)) for r in rows])
        block = []
    return tables


def _matches(cell_text: str, want: str) -> bool:
    text = cell_text.replace("**", "").strip()
    return text == want or (text.split() or [""])[0] == want


def _fill(s: str, cell: str | None, corner: str | None, alias: str | None = None,
          escape: bool = False) -> str:
    """``s`` with {cell}, {corner} and {alias} (the report's name of the cell) filled
    in; ``escape``: ``s`` is a regular expression, the values are inserted literally."""
    q = re.escape if escape else (lambda x: x)
    return (s.replace("{cell}", q(cell or "")).replace("{corner}", q(corner or ""))
            .replace("{alias}", q(alias or "")))


def _number(text: str, ratio: bool, paren: bool = False) -> tuple[float | None, str]:
    """(value, problem) of a table cell: a number, "ours / kit" -> ours/kit (``ratio``),
    or the number in parentheses (``paren``: the report's own ratio, e.g. of areas
    whose rounded values would not give it)."""
    t = text.replace("**", "").strip()
    if paren:
        m = re.search(rf"\(\s*({NUM})\s*\)", t)
        return (float(m.group(1)), "") if m else (None, f"'{t}': no value in parentheses")
    if ratio:
        parts = [p.strip() for p in re.sub(r"\(.*?\)", "", t).split("/")]
        if len(parts) != 2:
            return None, f"'{t}' is not 'ours / kit'"
        a, b = (re.fullmatch(NUM, p) for p in parts)
        if not a or not b:
            return None, f"'{t}': no value on both sides"
        if float(b.group(0)) == 0:
            return None, f"'{t}': the kit's value is 0"
        return float(a.group(0)) / float(b.group(0)), ""
    if not re.fullmatch(NUM, t):
        return None, f"'{t}' is not a number"
    return float(t), ""


#: a report's own statement quoted in a condition's problem is cut to this length
STATED_CHARS = 120


class Reports:
    """The committed reports under ``root``, each read once."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self._text: dict[str, str | None] = {}

    def text(self, rel: str) -> str | None:
        if rel not in self._text:
            p = self.root / rel
            self._text[rel] = p.read_text(encoding="utf-8") if p.is_file() else None
        return self._text[rel]

    def section(self, rel: str, section: str | None) -> tuple[str | None, str]:
        """(text, problem): Markdown file ``rel``'s lines under heading ``section``
        (None: the whole file)."""
        text = self.text(rel)
        if text is None:
            return None, f"{rel} does not exist"
        if section is None:
            return text, ""
        secs = sections(text)
        if section not in secs:
            return None, f"{rel}: no section '{section}'"
        return "\n".join(secs[section]), ""

    def condition(self, cond: dict, default_file: str, cell: str | None,
                  corner: str | None, alias: str | None = None) -> str:
        """"" when the report states the condition ``cond`` (its ``regex`` matches in
        its file and section), else why it does not count, naming the condition and
        quoting what the report states instead (``stated``)."""
        rel = cond.get("file", default_file)
        sec = _fill(cond["section"], cell, corner, alias) if "section" in cond else None
        where = f"{rel}" + (f" '{sec}'" if sec is not None else "")
        text, problem = self.section(rel, sec)
        if text is None:
            return f"condition not stated ({cond['what']}): {problem}"
        if re.search(_fill(cond["regex"], cell, corner, alias, escape=True), text, re.M):
            return ""
        msg = f"condition not stated ({cond['what']}): {where} does not state it"
        if "stated" in cond:
            m = re.search(_fill(cond["stated"], cell, corner, alias, escape=True), text,
                          re.M)
            if m:
                said = m.group(1).strip()
                said = said if len(said) <= STATED_CHARS else said[:STATED_CHARS - 3] + "..."
                msg += f"; it states '{said}'"
        return msg

    def read(self, src: dict, cell: str | None, corner: str | None,
             column: str | None, alias: str | None = None) -> tuple[float | None, str, str]:
        """(value, raw text, problem) of one source at one cell/corner/column."""
        rel = src["file"]
        text = self.text(rel)
        if text is None:
            return None, "", f"{rel} does not exist"
        if rel.endswith(".csv"):
            rows = list(csv.DictReader(io.StringIO(text)))
            where = rel
        else:
            name = _fill(src.get("section", ""), cell, corner, alias)
            body, problem = self.section(rel, name)
            if body is None:
                return None, "", problem
            if "regex" in src:
                rx = _fill(src["regex"], cell, corner, alias, escape=True)
                m = re.search(rx, body)
                if not m:
                    return None, "", f"{rel} '{name}': no text matching {rx!r}"
                return float(m.group(1)), m.group(1), ""
            rows = [r for t in md_tables(body.splitlines()) for r in t]
            where = f"{rel} '{name}'"
        want = {k: _fill(v, cell, corner, alias) for k, v in src.get("match", {}).items()}
        hit = [r for r in rows if all(k in r and _matches(r[k], v) for k, v in want.items())]
        if not hit:
            return None, "", f"{where}: no row with {want}"
        if len(hit) > 1 and src.get("pick") != "last":
            return None, "", f"{where}: {len(hit)} rows with {want}"
        row = hit[-1]
        if column not in row:
            return None, "", f"{where}: no column '{column}' (have {list(row)})"
        raw = row[column]
        v, problem = _number(raw, bool(src.get("ratio")), bool(src.get("paren")))
        return v, raw.replace("**", "").strip(), (f"{where} [{column}]: {problem}"
                                                  if problem else "")


# ------------------------------------------------------------------ the spec
def _is_number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def _check_figure(path, f: dict, corners) -> None:
    fid = f.get("id", "?")
    for key in ("id", "what", "op", "unit", "source"):
        if key not in f:
            raise SpecError(f"{path}: figure {fid} has no '{key}'")
    if f["op"] not in OPS:
        raise SpecError(f"{path}: figure {fid}: op {f['op']!r} is not one of {list(OPS)}")
    if ("limit" in f) == ("limit_from" in f):
        raise SpecError(f"{path}: figure {fid}: give limit or limit_from, one")
    if f["op"] == "within":
        lim = f.get("limit")
        if not (isinstance(lim, list) and len(lim) == 2 and all(map(_is_number, lim))
                and lim[0] < lim[1]):
            raise SpecError(f"{path}: figure {fid}: op 'within' takes limit = [low, high] "
                            f"with low < high, not {lim!r}")
    elif "limit" in f and not _is_number(f["limit"]):
        raise SpecError(f"{path}: figure {fid}: limit {f['limit']!r} is not a number")
    for c in f.get("corners", []):
        if c not in corners:
            raise SpecError(f"{path}: figure {fid}: corner {c!r} is not one of "
                            f"{list(corners)}")
    src = f["source"]
    if "file" not in src or not ("regex" in src or src.get("columns")):
        raise SpecError(f"{path}: figure {fid}: source needs file and columns (or regex)")
    conds = f.get("condition", [])
    for cond in conds if isinstance(conds, list) else [conds]:
        if not isinstance(cond, dict) or not {"what", "regex"} <= set(cond):
            raise SpecError(f"{path}: figure {fid}: a condition needs what and regex")
        unknown = set(cond) - {"what", "regex", "file", "section", "stated"}
        if unknown:
            raise SpecError(f"{path}: figure {fid}: condition keys {sorted(unknown)} "
                            "unknown (what, regex, file, section, stated)")
    alias = f.get("alias")
    uses = "{alias}" in repr([src, f.get("limit_from"), conds])
    if alias is not None:
        cells = f.get("cells")
        if not isinstance(alias, dict) or not isinstance(cells, list) \
                or set(alias) != set(cells):
            raise SpecError(f"{path}: figure {fid}: alias must name every cell of its "
                            "cells list, and no other")
    elif uses:
        raise SpecError(f"{path}: figure {fid}: uses {{alias}} but has no alias table")


def _check_limit(path, lim: dict, corners) -> None:
    lid = lim.get("id", "?")
    for key in ("id", "what", "unit", "by", "value", "reason"):
        if key not in lim:
            raise SpecError(f"{path}: limit {lid} has no '{key}'")
    by = lim["by"]
    if not (isinstance(by, list) and by and all(isinstance(b, str) for b in by)):
        raise SpecError(f"{path}: limit {lid}: by must be a list of key names")

    def walk(node, depth: int, where: str):
        if depth == len(by):
            if not _is_number(node):
                raise SpecError(f"{path}: limit {lid} {where}: {node!r} is not a number")
            return
        if not isinstance(node, dict) or not node:
            raise SpecError(f"{path}: limit {lid} {where}: expected a table by "
                            f"{by[depth]}, got {node!r}")
        for k, v in node.items():
            if by[depth] == "corner" and k not in corners:
                raise SpecError(f"{path}: limit {lid}: corner {k!r} is not one of "
                                f"{list(corners)}")
            walk(v, depth + 1, f"{where}{by[depth]}={k} ")
    walk(lim["value"], 0, "")


def load(path: Path = SPEC) -> dict:
    try:
        spec = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SpecError(f"{path}: {exc}") from None
    from .sim.ngspice import CORNERS      # the corners the benches simulate
    ids = []
    for f in spec.get("figure", []):
        _check_figure(path, f, CORNERS)
        ids.append(f["id"])
    for lim in spec.get("limit", []):
        _check_limit(path, lim, CORNERS)
        ids.append(lim["id"])
    for b in spec.get("item", []):
        for key in ("id", "what", "built_when"):
            if key not in b:
                raise SpecError(f"{path}: item {b.get('id', '?')} has no '{key}'")
        unknown = set(b["built_when"]) - {"cells", "files"}
        if unknown or not b["built_when"]:
            raise SpecError(f"{path}: item {b['id']}: built_when takes cells and/or "
                            f"files, not {sorted(unknown) or 'nothing'}")
        ids.append(b["id"])
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise SpecError(f"{path}: ids used twice: {dup}")
    return spec


def limit(lid: str, spec_path: Path = SPEC, **keys: str) -> float:
    """The written limit ``lid`` (a ``[[limit]]`` of the spec) at ``keys`` (one value per
    name of its ``by`` list), e.g. ``limit("swing.functional", res="rppd", corner="tt")``.
    A limit the spec does not have, keys other than its ``by``, or a value the spec does
    not give raise :class:`SpecError` naming the spec key."""
    spec = load(spec_path)
    lims = {x["id"]: x for x in spec.get("limit", [])}
    if lid not in lims:
        raise SpecError(f"{spec_path}: no [[limit]] with id = {lid!r} (have {sorted(lims)})")
    lim = lims[lid]
    if set(keys) != set(lim["by"]):
        raise SpecError(f"{spec_path}: limit {lid!r} is given by {lim['by']}, not by "
                        f"{sorted(keys)}")
    node, path = lim["value"], []
    for k in lim["by"]:
        path.append(f"{k}={keys[k]}")
        if keys[k] not in node:
            raise SpecError(f"{spec_path}: limit {lid!r} has no value at "
                            f"{', '.join(path)} ({k} has {sorted(node)})")
        node = node[keys[k]]
    return float(node)


def cells_of(figure: dict) -> list[str | None]:
    cells = figure.get("cells")
    if cells is None:
        return [None]
    if cells == "@current_mode":
        from .sim.functional import current_mode_cells
        return list(current_mode_cells())
    if isinstance(cells, str):
        raise SpecError(f"figure {figure['id']}: cells {cells!r} is neither a list nor "
                        "'@current_mode'")
    return list(cells)


def checks(spec: dict, root: Path = ROOT) -> list[Check]:
    rep = Reports(root)
    out = []
    for f in spec.get("figure", []):
        src = f["source"]
        cols = src.get("columns") or [""]
        conds = f.get("condition", [])
        conds = conds if isinstance(conds, list) else [conds]
        for cell in cells_of(f):
            alias = f.get("alias", {}).get(cell) if cell else None
            for corner in f.get("corners") or [None]:
                unstated = "; ".join(x for x in (rep.condition(cd, src["file"], cell, corner,
                                                               alias) for cd in conds) if x)
                for col in cols:
                    c = Check(f["id"], f["what"], cell, corner, col, f["op"], f["unit"],
                              source=src["file"], note=f.get("note", ""),
                              unmet_condition=unstated)
                    c.value, c.raw, c.problem = rep.read(src, cell, corner, col or None,
                                                         alias)
                    if "limit" in f:
                        lim = f["limit"]
                        c.limit = (tuple(float(x) for x in lim) if f["op"] == "within"
                                   else float(lim))
                    else:
                        lf = f["limit_from"]
                        c.limit, _, lp = rep.read(lf, cell, corner, lf["columns"][0], alias)
                        if c.limit is None:
                            c.problem = "; ".join(x for x in (c.problem, f"limit: {lp}")
                                                  if x)
                    out.append(c)
    return out


def build_items(spec: dict, root: Path = ROOT) -> list[Item]:
    from .catalog import CELLS
    names = {e.name for e in CELLS}
    out = []
    for b in spec.get("item", []):
        it = Item(b["id"], b["what"])
        bw = b["built_when"]
        it.missing += [f"cell {c} not in the catalogue" for c in bw.get("cells", [])
                       if c not in names]
        it.missing += [f"no {p}" for p in bw.get("files", []) if not (Path(root) / p).exists()]
        out.append(it)
    return out


def report(spec: dict, root: Path = ROOT, show_all: bool = False) -> str:
    cs = checks(spec, root)
    items = build_items(spec, root)
    bad = [c for c in cs if not c.met]
    todo = [i for i in items if not i.built]
    n = len(bad) + len(todo)
    L = [f"== UNMET LIST (spec/targets.toml): {n} row(s)"
         + ("" if n == 0 else "; no release is cut while it holds a row"),
         f"   figures: {len(cs) - len(bad)} of {len(cs)} checks met; items: "
         f"{len(items) - len(todo)} of {len(items)} built", ""]
    if bad:
        L.append(f"Figures not met ({len(bad)}):")
        notes = {}
        for c in bad:
            L.append("  " + c.line())
            notes.setdefault(c.figure, (c.source, c.note))
        L.append("  measured in:")
        L += [f"    {k:20s} {s}" + (f": {nt}" if nt else "") for k, (s, nt) in notes.items()]
        L.append("")
    if todo:
        L.append(f"Items not built ({len(todo)}):")
        for i in todo:
            L.append(f"  {i.id:22s} {i.what}: {'; '.join(i.missing)}")
        L.append("")
    if show_all:
        L.append("Every check:")
        L += [f"  {'met    ' if c.met else 'NOT MET'} {c.line()}" for c in cs]
    return "\n".join(L).rstrip() + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--root", type=Path, default=ROOT,
                    help="the repository whose committed reports are read")
    ap.add_argument("--all", action="store_true", help="also list the checks that are met")
    a = ap.parse_args(argv)
    try:
        spec = load(a.spec)
        text = report(spec, a.root, a.all)
    except SpecError as exc:
        print(f"spec error: {exc}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
