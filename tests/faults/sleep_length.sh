#!/usr/bin/env bash
# Deliberate test bug: doubles the length of lpflow_isobufsrc_1's SLEEP-gated pull-down in the copied netlist
# and characterises again from it, so the written tables no longer describe the extracted layout.
set -euo pipefail
netlist=build/netlists/lpflow_isobufsrc_1.spice
[ -f "$netlist" ] || { echo "sleep_length: $netlist is missing"; exit 1; }

# Double l of the nfet whose gate is SLEEP
python3 - "$netlist" <<'PY'
import re, sys
path = sys.argv[1]
lines = open(path).read().split("\n")
changed = 0
for index, line in enumerate(lines):
    words = line.split()
    if len(words) > 5 and words[0].upper().startswith("X") and words[2] == "SLEEP" and "nfet" in words[5]:
        lines[index] = re.sub(r"\bl=([0-9.]+)", lambda match: f"l={2 * float(match.group(1)):g}", line)
        changed += 1
if changed != 1:
    sys.exit(f"sleep_length: expected one SLEEP-gated nfet, found {changed}")
open(path, "w").write("\n".join(lines))
print(f"sleep_length: doubled the length of the SLEEP-gated nfet in {path}")
PY

# Characterise again from the changed netlist, without extracting it anew, on the scope file beside this script:
# only the faulted cell at the faulted corner, through the stages that the row it must fail reads. "means" writes
# the mean tables again and leaves the sigma as it was.
mode=${1:-sigma}
case "$mode" in
  means) scope=tests/faults/sleep_length_arcs.toml; stages="tables liberty" ;;
  sigma) scope=tests/faults/sleep_length_sigma.toml; stages="devices tables sensitivity sigma liberty benches" ;;
  *) echo "sleep_length: unknown mode $mode (means or sigma)"; exit 1 ;;
esac
for stage in $stages; do
  build/cmake/etch-sigma "$stage" --scope "$scope" -j "$(nproc)"
done
