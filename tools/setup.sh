#!/usr/bin/env bash
# Set up a fresh machine for Skald: the tools on PATH, the project venv (.venv) and the
# Hdl21 venv (.venv-hdl).  Called by `make` and `make test`; idempotent.
#
#   1. every tool the project runs is looked up on PATH; the missing ones that Debian
#      packages are installed with apt-get (apt-get update first); any tool still
#      missing is named and the script fails;
#   2. .venv gets requirements.txt (pinned), .venv-hdl gets hdl/requirements.txt
#      (both by tools/make_venv.sh, with Python 3.11); a stamp per venv skips a
#      reinstall when nothing changed.
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"

# tool on PATH -> Debian package that provides it ('-' when Debian has none)
TOOLS=(
  "make:make" "git:git" "tclsh:tcl"
  "klayout:klayout" "magic:magic" "ngspice:ngspice"
  "iverilog:iverilog" "vvp:iverilog" "yosys:yosys"
  "openroad:-" "sta:-"
)

missing_tools() {
    local t
    for pair in "${TOOLS[@]}"; do
        t="${pair%%:*}"
        command -v "$t" >/dev/null 2>&1 || echo "$pair"
    done
}

miss="$(missing_tools)"
if [ -n "$miss" ]; then
    pkgs=$(echo "$miss" | cut -d: -f2 | { grep -v '^-$' || true; } | sort -u | tr '\n' ' ')
    if [ -n "${pkgs// /}" ]; then
        echo "setup: tools missing: $(echo "$miss" | cut -d: -f1 | tr '\n' ' ')"
        echo "setup: apt-get install $pkgs"
        SUDO=""
        [ "$(id -u)" -eq 0 ] || SUDO="sudo"
        export DEBIAN_FRONTEND=noninteractive
        $SUDO apt-get update -q || echo "setup: apt-get update failed" >&2
        # shellcheck disable=SC2086
        $SUDO apt-get install -y -q $pkgs || echo "setup: apt-get install failed" >&2
    fi
    miss="$(missing_tools)"
    if [ -n "$miss" ]; then
        echo "setup: still missing from PATH: $(echo "$miss" | cut -d: -f1 | tr '\n' ' ')" >&2
        echo "setup: OpenROAD and OpenSTA are not Debian packages: install them (with ORFS at \$FLOW_HOME) and put them on PATH" >&2
        exit 1
    fi
fi
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || {
    echo "setup: FLOW_HOME is not set to the ORFS flow folder" >&2; exit 1; }
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.tech" ] || {
    echo "setup: nokit: no ihp-sg13g2 kit at \$PDK_ROOT=${PDK_ROOT:-<unset>}" >&2; exit 1; }

bash "$ROOT/tools/make_venv.sh" "$ROOT/.venv" "$ROOT/requirements.txt" \
    'import klayout.db, pytest; print("setup: pytest", pytest.__version__, "and klayout.db")'
bash "$ROOT/hdl/setup_venv.sh"
