#!/usr/bin/env bash
# Install what the project uses: Debian packages, then a virtual environment in .venv
set -euo pipefail
cd "$(dirname "$0")/.."

export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch python3-venv >/dev/null

# A virtual environment, since a machine's own Python may be externally managed.
# The Makefile puts .venv/bin first on PATH, so the benches' python3 is this one.
python3 -m venv .venv
.venv/bin/python -m pip install --no-cache-dir --disable-pip-version-check -q \
  numpy pytest matplotlib cocotb==1.9.2
echo "setup: .venv ready ($(.venv/bin/python --version))"
