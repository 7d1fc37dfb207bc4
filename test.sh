#!/usr/bin/env bash
# Install, build and run the unit tests
set -euo pipefail
cd "$(dirname "$0")"
scripts/setup.sh
ctest --test-dir build/cmake --output-on-failure -j "$(nproc)"

# Self-tests of the reference checks
for script in tests/reference/sigma_vth_by_formula.py tests/reference/second_simulation.py tests/reference/device_check.py tests/reference/stack_check.py; do
  python3 "$script" --self-test
done
