#!/usr/bin/env bash
# Install, build and characterise a scope (default scopes/full.toml)
set -euo pipefail
cd "$(dirname "$0")"
scripts/setup.sh
build/cmake/etch-sigma run -j "$(nproc)" "$@"
