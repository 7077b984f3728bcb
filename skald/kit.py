"""Where the IHP SG13G2 kit lives, and the one error a missing kit gives."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path


class NoKit(RuntimeError):
    """Raised when the kit (or a tool of it) is not found: the message holds 'nokit'."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set")
    p = Path(root) / "ihp-sg13g2"
    if not (p / "libs.tech").is_dir():
        raise NoKit(f"nokit: no ihp-sg13g2 kit at {p} (PDK_ROOT={root})")
    return p


def kit_file(*parts: str) -> Path:
    f = pdk_root().joinpath(*parts)
    if not f.exists():
        raise NoKit(f"nokit: kit file missing: {f}")
    return f


def kit_python() -> str:
    """Python with the klayout module, for the kit's run_drc.py / run_lvs.py:
    $PYTHON_EXE when set, else the Python running Skald (the project venv, whose
    requirements.txt pins klayout)."""
    exe = os.environ.get("PYTHON_EXE") or sys.executable or shutil.which("python3")
    if not exe:
        raise NoKit("nokit: no Python for the kit's scripts (set PYTHON_EXE)")
    return exe


def kit_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    env["KLAYOUT_PATH"] = str(pdk_root() / "libs.tech" / "klayout")
    return env


def stdcell_gds() -> Path:
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
