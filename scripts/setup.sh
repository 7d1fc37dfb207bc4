#!/usr/bin/env bash
# Install what is missing and build etch-sigma
set -euo pipefail
cd "$(dirname "$0")/.."

packages="cmake ccache g++ make python3 python3-matplotlib libeigen3-dev libgtest-dev libtomlplusplus-dev nlohmann-json3-dev libssl-dev"

# Install missing Debian packages
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  sudo_cmd=""
  [ "$(id -u)" -eq 0 ] || sudo_cmd="sudo"
  $sudo_cmd apt-get install -y --no-install-recommends $missing || {
    $sudo_cmd apt-get update
    $sudo_cmd apt-get install -y --no-install-recommends $missing
  }
fi

# Check the tools the flow calls
for tool in ngspice signoff magic netgen sta yosys; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT must hold sky130A"; exit 1; }
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c "import klayout.db, numpy" 2>/dev/null || {
  echo "setup: PYTHON_EXE must name a Python with the klayout module and NumPy (the placement stage reads the GDS with it)"; exit 1; }

# Build through a compiler cache inside build/, which signoff copies with the project, so that a planted fault's
# rebuild in that copy compiles only the file its patch touches
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build/cmake -j "$(nproc)"
echo "setup: built build/cmake/etch-sigma"
