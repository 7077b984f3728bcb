#!/usr/bin/env bash
# Make or update one venv from a pinned requirements file, with Python 3.11
# ($PYTHON when set; hdl21 7.0.0 needs < 3.13).  Idempotent: a stamp of the Python
# version and the requirements' hash skips the install when nothing changed.
#   bash tools/make_venv.sh VENV REQUIREMENTS 'import a, b'   (FORCE=1 reinstalls)
set -euo pipefail
VENV="$1"; REQ="$2"; CHECK="$3"
STAMP="$VENV/.skald-stamp"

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
    echo "setup: no Python 3.11 on PATH (set PYTHON=/path/to/python3.11)" >&2
    exit 1
fi

want="$("$PY" -c 'import sys; print(sys.version.split()[0])') $(sha256sum "$REQ" | cut -d' ' -f1)"
if [ -z "${FORCE:-}" ] && [ -x "$VENV/bin/python" ] && [ -f "$STAMP" ] &&
   [ "$(cat "$STAMP")" = "$want" ]; then
    echo "setup: $VENV up to date"
    exit 0
fi
[ -x "$VENV/bin/python" ] || "$PY" -m venv "$VENV"
rm -f "$STAMP"
"$VENV/bin/python" -m pip install --disable-pip-version-check -q -r "$REQ"
"$VENV/bin/python" -c "$CHECK"
echo "$want" > "$STAMP"
echo "setup: $VENV ready"
