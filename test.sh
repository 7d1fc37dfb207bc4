#!/usr/bin/env bash
# Install, build and run the unit tests
set -euo pipefail
cd "$(dirname "$0")"
scripts/setup.sh
ctest --test-dir build/cmake --output-on-failure -j "$(nproc)"

# Self-tests of the reference checks
for script in tests/reference/sigma_vth_by_formula.py tests/reference/second_simulation.py tests/reference/device_check.py \
  tests/reference/stack_check.py tests/reference/explain_check.py tests/reference/statistical_path_check.py \
  tests/reference/share_check.py tests/reference/recompute_sigma.py tests/reference/spatial_bench.py \
  tests/reference/leakage_check.py tests/reference/constraint_sweep.py scripts/kit_median_report.py; do
  python3 "$script" --self-test
done

# The GDS reader needs the kit tools' Python, which has KLayout
[ -n "${PYTHON_EXE:-}" ] || { echo "test.sh: PYTHON_EXE must name the Python that has the klayout module"; exit 1; }
"$PYTHON_EXE" tests/reference/gds_gates.py --self-test

# The plots need Debian's own interpreter, which has python3-matplotlib
/usr/bin/python3 scripts/plot_shares.py --self-test
