"""Running ngspice: one run folder per simulation, a worker pool, .meas parsing."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK = "ihp-sg13g2"


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, PDK).is_dir():
        raise RuntimeError(f"PDK_ROOT={root} holds no {PDK}")
    return root


def prepare_run_dir(run_dir: Path) -> Path:
    """Fresh run folder with the kit's .spiceinit plus num_threads=1."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    src = Path(pdk_root(), PDK, "libs.tech", "ngspice", ".spiceinit")
    text = src.read_text()
    (run_dir / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return run_dir


def run_ngspice(run_dir: Path, deck: str, name: str = "deck") -> dict:
    """Write ``deck`` into ``run_dir`` and run ngspice in batch mode there.

    Returns {'meas': {name: value or None}, 'log': path, 'seconds': float}.
    """
    prepare_run_dir(run_dir)
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    env = dict(os.environ, PDK_ROOT=pdk_root(), PDK=PDK, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", cir.name], cwd=run_dir, env=env,
                          capture_output=True, text=True)
    secs = time.monotonic() - t0
    log = run_dir / f"{name}.log"
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed (rc {proc.returncode}) in {run_dir}; see {log}")
    return {"meas": parse_meas(proc.stdout), "log": str(log), "seconds": secs}


_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s+=\s+(\S+)", re.M)


def parse_meas(text: str) -> dict:
    """Results of .meas lines in an ngspice batch log ('failed' -> None)."""
    res = {}
    part = text.split("Measurements for Transient Analysis", 1)
    body = part[1] if len(part) > 1 else text
    for m in _MEAS.finditer(body):
        try:
            res[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            res[m.group(1).lower()] = None
    # "name failed!" style messages from ngspice
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=?\s*failed", text, re.M | re.I):
        res.setdefault(m.group(1).lower(), None)
    return res


def read_raw_ascii(path) -> dict:
    """An ngspice ASCII raw file (set filetype=ascii; write): {'names': [vector names],
    'points': [[value per name] per point]} (real data only)."""
    text = Path(path).read_text()
    head, sep, body = text.partition("Values:\n")
    if not sep:
        raise ValueError(f"{path}: no Values section (not an ASCII raw file?)")
    m = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    k = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not m or not k or "Flags: real" not in head:
        raise ValueError(f"{path}: not a real ASCII raw file")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    nv, npts = int(m.group(1)), int(k.group(1))
    if len(names) != nv:
        raise ValueError(f"{path}: {len(names)} variable names for {nv} variables")
    toks = body.split()
    if len(toks) != npts * (nv + 1):
        raise ValueError(f"{path}: {len(toks)} numbers for {npts} points of {nv} variables")
    points = [[float(x) for x in toks[i * (nv + 1) + 1:(i + 1) * (nv + 1)]] for i in range(npts)]
    return {"names": names, "points": points}


def run_pool(jobs, workers: int = 2):
    """Run callables in a pool of ``workers`` threads (each starts one
    ngspice process); results in job order."""
    workers = max(1, int(workers))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: j(), jobs))
