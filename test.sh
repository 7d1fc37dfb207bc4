#!/usr/bin/env bash
# Install, build and run the unit tests
set -euo pipefail
cd "$(dirname "$0")"
scripts/setup.sh
ctest --test-dir build/cmake --output-on-failure -j "$(nproc)"

# Self-tests of the reference checks
for script in tests/reference/sigma_vth_by_formula.py tests/reference/second_simulation.py tests/reference/device_check.py \
  tests/reference/stack_check.py tests/reference/explain_check.py tests/reference/statistical_path_check.py \
  tests/reference/share_check.py; do
  python3 "$script" --self-test
done

# The plots need Debian's own interpreter, which has python3-matplotlib
/usr/bin/python3 scripts/plot_shares.py --self-test
