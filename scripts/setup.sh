#!/usr/bin/env bash
# Installs what the Makefile, the benches and the tests use, on a fresh machine with the EDA image.
set -euo pipefail

if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then
    export HOME="$(mktemp -d)"
fi

export DEBIAN_FRONTEND=noninteractive
apt-get update -q
apt-get install -y -q --no-install-recommends make patch
python3 -m pip install --no-cache-dir -q pytest numpy matplotlib

for tool in ngspice magic netgen signoff python3 make patch; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is missing" >&2; exit 1; }
done
"${PYTHON_EXE:-python3}" -c "import klayout.db" || { echo "setup: the klayout module is missing" >&2; exit 1; }
