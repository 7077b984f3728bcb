#!/usr/bin/env bash
# Create .venv-hdl at the repo root with Hdl21 + ihp-hdl21 from hdl/requirements.txt
# (tools/setup.sh calls this; it also runs alone).
#   bash hdl/setup_venv.sh          # create / update
#   FORCE=1 bash hdl/setup_venv.sh  # reinstall
set -euo pipefail
HERE="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
ROOT="$(cd "$HERE/.." && pwd)"
exec bash "$ROOT/tools/make_venv.sh" "$ROOT/.venv-hdl" "$HERE/requirements.txt" \
    'import hdl21, ihp_hdl21, vlsirtools; print("setup: hdl21", hdl21.__version__)'
