"""The spec inventory (inventory.toml) against UNMET.md and a CI run.

    python3 -m skald.inventory [--inventory inventory.toml] [--unmet UNMET.md]

inventory.toml holds an entry per item of the spec: each cell, each view of each
cell, each test structure, proof, CI check, fault, later-release cell and numeric
limit.  An entry is either

* ``built``: it names the CI steps that prove it (``proof``), each as ``"step"`` or
  ``"step: regex"`` (the step's output must also hold a line the regex finds), or
* ``unmet``: it names its row of UNMET.md (``row``), which gives the reason.

An entry with ``per_cell = true`` stands for one entry per cell of the library
(cells/*.toml, optionally only the ``classes`` given): ``<cell>`` in its id and
its proofs is the cell's name.  An entry with ``cells`` names library cells.

UNMET.md is the one list of what is not met: Markdown tables whose first column is
the row's id.  A row whose id starts with ``tests/`` is a test case of ours that
fails (a pytest node id): the unit step expects it to fail (judge_cases).  Every
other row must be named by an entry.

What fails (each a problem):
* static(): an entry that cannot be read; an unmet entry without its row; a row no
  entry names; a proof naming a step CI does not have; a cell named that the
  library lacks, a library cell no cell entry names;
* run(): a built entry whose step did not run, did not pass, or whose output lacks
  the line its proof asks for.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INVENTORY = ROOT / "inventory.toml"
UNMET = ROOT / "UNMET.md"
KINDS = ("input", "view", "invariant", "template", "cell", "structure", "proof", "check",
         "fault", "later", "limit", "figure")
STATUSES = ("built", "unmet")
CASE_PREFIX = "tests/"
CELL = "<cell>"


class InventoryError(ValueError):
    """A file that cannot be read as an inventory or as UNMET.md."""


@dataclass
class Entry:
    id: str
    kind: str
    spec: str
    status: str
    proof: list[tuple[str, str | None]] = field(default_factory=list)   # (step, regex or None)
    row: str | None = None
    cells: list[str] = field(default_factory=list)


@dataclass
class Row:
    id: str
    cells: list[str]
    table: str
    line: int

    @property
    def case(self) -> bool:
        return self.id.startswith(CASE_PREFIX)


# ------------------------------------------------------------------ reading
def _proof(text: str, where: str) -> tuple[str, str | None]:
    if not isinstance(text, str) or not text.strip():
        raise InventoryError(f"{where}: a proof must be 'step' or 'step: regex', got {text!r}")
    step, sep, rx = text.partition(":")
    step = step.strip()
    if not re.fullmatch(r"[a-z][a-z0-9-]*", step):
        raise InventoryError(f"{where}: {step!r} is not a step name")
    rx = rx.strip() if sep else None
    if sep and not rx:
        raise InventoryError(f"{where}: an empty regex after '{step}:'")
    return step, rx


def load(path: Path = INVENTORY, library: dict[str, str] | None = None) -> list[Entry]:
    """The entries of inventory.toml, per-cell ones expanded over ``library`` (cell ->
    class; by default the cell definitions)."""
    path = Path(path)
    if not path.is_file():
        raise InventoryError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise InventoryError(f"{path}: {e}") from None
    items = data.get("item")
    if set(data) != {"item"} or not isinstance(items, list) or not items:
        raise InventoryError(f"{path}: wants [[item]] tables only, at least one (got {sorted(data)})")
    if library is None:
        from . import cells as D
        library = {c.name: c.cls for c in D.library()}
    out: list[Entry] = []
    for k, it in enumerate(items, 1):
        where = f"{path}: item {k} ({it.get('id', '?')})"
        allowed = {"id", "kind", "spec", "status", "proof", "row", "cells", "per_cell", "classes"}
        extra = sorted(set(it) - allowed)
        if extra:
            raise InventoryError(f"{where}: unknown key(s) {', '.join(extra)}")
        for key in ("id", "kind", "spec", "status"):
            if not isinstance(it.get(key), str) or not it[key].strip():
                raise InventoryError(f"{where}: '{key}' must be a non-empty string")
        if it["kind"] not in KINDS:
            raise InventoryError(f"{where}: kind {it['kind']!r} is not one of {', '.join(KINDS)}")
        if it["status"] not in STATUSES:
            raise InventoryError(f"{where}: status {it['status']!r} is not built or unmet")
        proofs = it.get("proof", [])
        if not isinstance(proofs, list):
            raise InventoryError(f"{where}: 'proof' must be a list")
        proof = [_proof(p, where) for p in proofs]
        row = it.get("row")
        if it["status"] == "built":
            if not proof:
                raise InventoryError(f"{where}: a built entry names the CI steps that prove it (proof)")
            if row is not None:
                raise InventoryError(f"{where}: a built entry has no UNMET.md row")
        else:
            if not isinstance(row, str) or not row.strip():
                raise InventoryError(f"{where}: an unmet entry names its UNMET.md row (row)")
            if proof:
                raise InventoryError(f"{where}: an unmet entry names no proof")
        cells = it.get("cells", [])
        if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
            raise InventoryError(f"{where}: 'cells' must be a list of cell names")
        per_cell = it.get("per_cell", False)
        if not isinstance(per_cell, bool):
            raise InventoryError(f"{where}: 'per_cell' must be true or false")
        classes = it.get("classes")
        if classes is not None and not per_cell:
            raise InventoryError(f"{where}: 'classes' only with per_cell = true")
        has_mark = CELL in it["id"] or any(CELL in (rx or "") for _, rx in proof)
        if per_cell:
            if CELL not in it["id"]:
                raise InventoryError(f"{where}: a per-cell id holds {CELL}")
            if cells:
                raise InventoryError(f"{where}: per_cell and cells together")
            chosen = [c for c, cls in sorted(library.items()) if classes is None or cls in classes]
            if not chosen:
                raise InventoryError(f"{where}: no library cell of class(es) {classes}")
            for c in chosen:
                out.append(Entry(it["id"].replace(CELL, c), it["kind"], it["spec"], it["status"],
                                 [(s, rx.replace(CELL, re.escape(c)) if rx else None) for s, rx in proof],
                                 row, [c]))
        else:
            if has_mark:
                raise InventoryError(f"{where}: {CELL} outside a per-cell entry")
            out.append(Entry(it["id"], it["kind"], it["spec"], it["status"], proof, row, list(cells)))
    for e in out:
        for _, rx in e.proof:
            if rx is not None:
                try:
                    re.compile(rx)
                except re.error as err:
                    raise InventoryError(f"{path}: {e.id}: regex {rx!r}: {err}") from None
    return out


def parse_unmet(path: Path = UNMET) -> list[Row]:
    """The rows of UNMET.md's tables.  Every table's first header cell is 'id'; every
    line that starts with '|' belongs to a table and has that table's column count."""
    path = Path(path)
    if not path.is_file():
        raise InventoryError(f"{path}: no such file")
    rows: list[Row] = []
    head: list[str] | None = None
    state = "out"          # out | head | body
    table = ""
    section = ""
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if line.startswith("#"):
            section = line.lstrip("#").strip()
        if not line.startswith("|"):
            state, head = "out", None
            continue
        if not line.endswith("|") or len(line) < 2:
            raise InventoryError(f"{path}:{n}: a table line that does not end with '|'")
        cells = [c.strip() for c in line[1:-1].split("|")]
        if state == "out":
            if not cells or cells[0] != "id":
                raise InventoryError(f"{path}:{n}: a table whose first column is not 'id'")
            head, state, table = cells, "head", section
            continue
        if len(cells) != len(head):
            raise InventoryError(f"{path}:{n}: {len(cells)} columns where the table has {len(head)}")
        if state == "head":
            if not all(re.fullmatch(r":?-{3,}:?", c) for c in cells):
                raise InventoryError(f"{path}:{n}: the line under a table's header is not its rule")
            state = "body"
            continue
        rid = cells[0].strip("`").strip()
        if not rid or not re.fullmatch(r"[A-Za-z0-9_./:\[\]-]+", rid):
            raise InventoryError(f"{path}:{n}: row id {cells[0]!r} is empty or holds spaces")
        if any(not c for c in cells):
            raise InventoryError(f"{path}:{n}: row {rid}: an empty cell")
        rows.append(Row(rid, cells, table, n))
    seen: dict[str, int] = {}
    for r in rows:
        if r.id in seen:
            raise InventoryError(f"{path}:{r.line}: row id {r.id} also at line {seen[r.id]}")
        seen[r.id] = r.line
    return rows


# ------------------------------------------------------------------ judging
def static(entries: list[Entry], rows: list[Row], steps: list[str], library: dict[str, str]) -> list[str]:
    """What is wrong without a run: ids, rows, steps and cells."""
    probs = []
    ids: set[str] = set()
    for e in entries:
        if e.id in ids:
            probs.append(f"entry {e.id}: id used twice")
        ids.add(e.id)
    row_ids = {r.id for r in rows}
    named = set()
    for e in entries:
        for s, _ in e.proof:
            if s not in steps:
                probs.append(f"entry {e.id}: proof step {s!r} is not a CI step")
        for c in e.cells:
            if c not in library:
                probs.append(f"entry {e.id}: cell {c} is not in the library")
        if e.status == "unmet":
            named.add(e.row)
            if e.row not in row_ids:
                probs.append(f"entry {e.id}: unmet, and UNMET.md has no row {e.row}")
    for r in rows:
        if r.case:
            continue
        if r.id not in named:
            probs.append(f"UNMET.md row {r.id} (line {r.line}): no inventory entry names it")
    in_cell_entries = {c for e in entries if e.kind == "cell" for c in e.cells}
    for c in sorted(set(library) - in_cell_entries):
        probs.append(f"library cell {c}: no cell entry of the inventory names it")
    return probs


def run(entries: list[Entry], results: dict[str, tuple[bool, list[str]]]) -> list[str]:
    """What a run leaves unproven: a built entry whose proof step did not run, failed,
    or printed no line its regex finds.  results: step -> (passed, output lines)."""
    probs = []
    for e in entries:
        if e.status != "built":
            continue
        for s, rx in e.proof:
            if s not in results:
                probs.append(f"entry {e.id}: step {s} did not run")
                continue
            ok, lines = results[s]
            if ok is not True:
                probs.append(f"entry {e.id}: step {s} did not pass")
            elif rx is not None and not any(re.search(rx, l) for l in lines):
                probs.append(f"entry {e.id}: step {s} printed no line matching /{rx}/")
    return probs


def counts(entries: list[Entry]) -> dict[str, int]:
    c = {s: 0 for s in STATUSES}
    for e in entries:
        c[e.status] += 1
    return c


def judge_cases(junit: Path, rows: list[Row]) -> tuple[list[str], list[str]]:
    """The unit step's verdict from pytest's JUnit XML: every case that failed or
    erred must be a row of UNMET.md (a test case of ours that fails: it stays in and
    does not fail CI); every such row must name a case that ran and failed; no case
    may be skipped.  Returns (lines, problems)."""
    junit = Path(junit)
    if not junit.is_file():
        return [], [f"{junit}: pytest wrote no JUnit report"]
    try:
        root = ET.parse(junit).getroot()
    except ET.ParseError as e:
        return [], [f"{junit}: not readable as XML: {e}"]
    cases = list(root.iter("testcase"))
    if not cases:
        return [], [f"{junit}: no test case in the report"]
    listed = {r.id for r in rows if r.case}
    outcome: dict[str, str] = {}
    for c in cases:
        cls, name, f = c.get("classname", ""), c.get("name", ""), c.get("file")
        if not name:
            return [], [f"{junit}: a test case without a name"]
        # classname "tests.test_x" (or "tests.test_x.TestK") -> the node id pytest prints
        parts = cls.split(".")
        mod = [p for p in parts if not p[:1].isupper()]
        klass = [p for p in parts if p[:1].isupper()]
        path = (f or "/".join(mod) + ".py")
        node = "::".join([path] + klass + [name])
        kinds = {ch.tag for ch in c}
        if "error" in kinds:
            res = "error"
        elif "failure" in kinds:
            res = "failed"
        elif "skipped" in kinds:
            res = "skipped"
        else:
            res = "passed"
        if node in outcome and outcome[node] != "passed":
            res = outcome[node]     # a teardown error after a call: the worse result stays
        outcome[node] = res
    probs = []
    for node, res in sorted(outcome.items()):
        if res == "skipped":
            probs.append(f"{node}: skipped (nothing is skipped: a case runs, or fails as a row of UNMET.md)")
        elif res in ("failed", "error") and node not in listed:
            probs.append(f"{node}: {res}, and UNMET.md has no row for it")
        elif res == "passed" and node in listed:
            probs.append(f"{node}: passes, and UNMET.md still lists it as failing: remove its row")
    for node in sorted(listed - set(outcome)):
        probs.append(f"UNMET.md row {node}: no such test case ran")
    n = {k: sum(1 for v in outcome.values() if v == k) for k in ("passed", "failed", "error", "skipped")}
    lines = [f"test cases: {len(outcome)} ({n['passed']} passed, {n['failed']} failed, {n['error']} erred, "
             f"{n['skipped']} skipped); failing cases listed in UNMET.md: {len(listed)}"]
    lines += [f"  failing as UNMET.md lists: {node}" for node in sorted(listed) if outcome.get(node) in
              ("failed", "error")]
    return lines, probs


def check(results: dict[str, tuple[bool, list[str]]] | None, steps: list[str],
          inventory: Path = INVENTORY, unmet: Path = UNMET,
          library: dict[str, str] | None = None) -> tuple[bool, list[str]]:
    """The inventory's verdict: static problems, and with ``results`` those of the run."""
    try:
        if library is None:
            from . import cells as D
            library = {c.name: c.cls for c in D.library()}
        entries = load(inventory, library)
        rows = parse_unmet(unmet)
    except InventoryError as e:
        return False, [f"inventory cannot be read: {e}"]
    probs = static(entries, rows, steps, library)
    if results is not None:
        probs += run(entries, results)
    c = counts(entries)
    kinds = {}
    for e in entries:
        kinds.setdefault(e.kind, [0, 0])[0 if e.status == "built" else 1] += 1
    lines = [f"inventory: {len(entries)} entries, {c['built']} built, {c['unmet']} unmet "
             f"({', '.join(f'{k} {b}/{b + u}' for k, (b, u) in kinds.items())} built)",
             f"UNMET.md: {len(rows)} rows ({sum(r.case for r in rows)} failing test cases)"]
    lines += [f"  PROBLEM {p}" for p in probs]
    return not probs, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--inventory", default=str(INVENTORY))
    ap.add_argument("--unmet", default=str(UNMET))
    a = ap.parse_args(argv)
    from .ci import step_names
    ok, lines = check(None, step_names(), Path(a.inventory), Path(a.unmet))
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
