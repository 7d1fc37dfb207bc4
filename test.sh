#!/usr/bin/env bash
# Install, build and run the unit tests
set -euo pipefail
cd "$(dirname "$0")"
scripts/setup.sh
ctest --test-dir build/cmake --output-on-failure -j "$(nproc)"
