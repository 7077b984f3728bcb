"""What each of a cell's views is made from, as one digest per view (the incremental
build of `make`, skald.views).

A cell's layout and netlists depend on its stick file, its definition, the template
its stick file draws from and its Hdl21 module (the cell's entry of the schematics'
description, written by one Hdl21 run for every cell), and on the code that draws
them; its extracted netlist on its layout and the extraction's code; its
characterization on its extracted netlist, its definition (the logic it walks), the
characterizer's code and spec.toml (table indices, corners).  The code of a view is every module of the skald package
that its entry module imports, directly or through others (read from the source,
not imported), so a change in the characterizer rebuilds every characterization and
touches no layout.

A view is rebuilt when its digest differs from the one stored beside it
(``inputs.json`` in the cell's folder) or a file of it is missing; a view whose
building fails stores no digest, so the next build makes it again.
"""
from __future__ import annotations

import ast
import hashlib
import json
from functools import lru_cache
from pathlib import Path

PKG = Path(__file__).resolve().parent
ROOT = PKG.parent
STAMP = "inputs.json"

# the entry module of each view's code (skald.views calls these)
ENTRY = {
    "layout": ("skald.build",),
    "pex": ("skald.pex",),
    "char": ("skald.char.characterize", "skald.char.driver", "skald.dual", "skald.liberty"),
}


def _module_file(name: str) -> Path | None:
    rel = name.split(".")[1:]
    base = PKG.joinpath(*rel) if rel else PKG
    for p in (base.with_suffix(".py"), base / "__init__.py"):
        if p.is_file():
            return p
    return None


def _imports(name: str, path: Path) -> set[str]:
    """The skald modules one module imports (absolute and relative, at any depth of
    its body: a function's own import counts)."""
    pkg = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    out: set[str] = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names if a.name.split(".")[0] == "skald"}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = pkg.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1])
                mod = f"{base}.{node.module}" if node.module else base
            else:
                mod = node.module or ""
            if mod.split(".")[0] != "skald":
                continue
            out.add(mod)
            out |= {f"{mod}.{a.name}" for a in node.names}     # 'from . import x'
    return out


@lru_cache(maxsize=None)
def code_files(entries: tuple[str, ...]) -> tuple[Path, ...]:
    """Every source file of the skald package that the entry modules import, directly
    or through others, with the packages on the way (their __init__)."""
    seen: dict[str, Path] = {}
    todo = list(entries)
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        p = _module_file(name)
        if p is None:
            continue                # a name imported from a module, not a module
        seen[name] = p
        parts = name.split(".")
        todo += [".".join(parts[:k]) for k in range(1, len(parts))]
        todo += sorted(_imports(name, p))
    return tuple(sorted(set(seen.values())))


def _digest(parts: list[tuple[str, bytes]]) -> str:
    h = hashlib.sha256()
    for tag, data in parts:
        h.update(tag.encode() + b"\0" + hashlib.sha256(data).digest())
    return h.hexdigest()


def code_digest(view: str) -> str:
    return _digest([(str(p.relative_to(ROOT)), p.read_bytes()) for p in code_files(ENTRY[view])])


def layout_digest(definition: Path, stick: Path, drawing: Path, schematic: dict) -> str:
    """A cell's layout and netlists: its definition, stick file, the file of its
    drawing (its template's when it has one), its Hdl21 module's description and the
    code that draws them."""
    parts = [("definition", definition.read_bytes()), ("stick", stick.read_bytes()),
             ("drawing", drawing.read_bytes()),
             ("schematic", json.dumps(schematic, sort_keys=True).encode()),
             ("code", code_digest("layout").encode())]
    return _digest(parts)


def pex_digest(layout: str) -> str:
    return _digest([("layout", layout.encode()), ("code", code_digest("pex").encode())])


def char_digest(pex_netlist: Path, spec_toml: Path, definition: Path) -> str:
    """A cell's characterization: its extracted netlist, spec.toml, its definition (the
    logic the characterizer walks) and the characterizer's code."""
    return _digest([("netlist", pex_netlist.read_bytes()), ("spec", spec_toml.read_bytes()),
                    ("definition", definition.read_bytes()), ("code", code_digest("char").encode())])


def stored(folder: Path) -> dict:
    p = Path(folder) / STAMP
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError):
        return {}


def store(folder: Path, view: str, digest: str):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    d = stored(folder)
    d[view] = digest
    (folder / STAMP).write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")


def forget(folder: Path, view: str):
    """Drop a view's digest (before building it: a failed build leaves none)."""
    d = stored(folder)
    if view in d:
        del d[view]
        (Path(folder) / STAMP).write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")


def fresh(folder: Path, view: str, digest: str, files: list[Path]) -> bool:
    """The view was built from these inputs and all its files are there."""
    return stored(folder).get(view) == digest and all(Path(f).is_file() for f in files)
