#!/usr/bin/env bash
# Create .venv-hdl at the repo root with Hdl21 + ihp-hdl21 from hdl/requirements.txt.
# Idempotent: skips the install when the stamp file matches requirements.txt.
#   bash hdl/setup_venv.sh          # create / update
#   FORCE=1 bash hdl/setup_venv.sh  # reinstall
set -euo pipefail

HERE="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
ROOT="$(cd "$HERE/.." && pwd)"
VENV="$ROOT/.venv-hdl"
REQ="$HERE/requirements.txt"
STAMP="$VENV/.skald-hdl-stamp"

# Python 3.11 (hdl21 7.0.0 wants < 3.13)
PY="${PYTHON:-}"
if [ -z "$PY" ]; then
    for cand in python3.11 python3; do
        if command -v "$cand" >/dev/null 2>&1 &&
           "$cand" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))'; then
            PY="$cand"; break
        fi
    done
fi
if [ -z "$PY" ]; then
    echo "setup_venv: no Python 3.11 found (set PYTHON=/path/to/python3.11)" >&2
    exit 1
fi

want="$("$PY" -c 'import sys; print(sys.version.split()[0])') $(sha256sum "$REQ" | cut -d' ' -f1)"
if [ -z "${FORCE:-}" ] && [ -x "$VENV/bin/python" ] && [ -f "$STAMP" ] &&
   [ "$(cat "$STAMP")" = "$want" ]; then
    echo "setup_venv: $VENV up to date"
    exit 0
fi

if [ ! -x "$VENV/bin/python" ]; then
    "$PY" -m venv "$VENV"
fi
rm -f "$STAMP"
"$VENV/bin/python" -m pip install --disable-pip-version-check -q -r "$REQ"
"$VENV/bin/python" -c 'import hdl21, ihp_hdl21, vlsirtools; print("setup_venv: hdl21", hdl21.__version__)'
echo "$want" > "$STAMP"
echo "setup_venv: $VENV ready"
