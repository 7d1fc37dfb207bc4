#!/usr/bin/env bash
# Rebuild etch-sigma in a planted-fault copy and write the spatial study's sigma and Liberty again
set -euo pipefail
scope=tests/faults/spatial_faults.toml
for needed in build/cells/lpflow_isobufsrc_1/tt/sensitivity.json build/cells/lpflow_isobufsrc_1/placement.json; do
  [ -f "$needed" ] || { echo "spatial_rebuild: $needed is missing; characterise scopes/ci.toml first"; exit 1; }
done

# Compile in a build folder of the copy's own: the copied build/cmake still points at the original sources. The
# compiler cache in build/ccache came with the copy, so only the patched file compiles.
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
echo "spatial_rebuild: compiling etch-sigma in build/fault-cmake"
cmake -S . -B build/fault-cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build/fault-cmake --target etch-sigma -j "$(nproc)" >/dev/null

# Write the sigma and the study's Liberty again
for stage in sigma liberty; do
  build/fault-cmake/etch-sigma "$stage" --scope "$scope" -j 1
done
