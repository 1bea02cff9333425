#!/bin/bash
# Design review R2 and R4 on the switch with ideal gates, at the five corners.
# Usage: review_sweeps.sh [-j JOBS] NMOS_W NMOS_L PMOS_W PMOS_L HOLD_SIDE, sizes in um, JOBS from the environment or 4
set -euo pipefail

here=$(dirname "$(readlink -f "$0")")
jobs=${JOBS:-4}

fail() {
  echo "review_sweeps.sh: $*" >&2
  exit 1
}

scale() {
  awk "BEGIN { printf \"%.6g\", $1 * $2 }"
}

# arguments and tools
if [ "${1:-}" = -j ]; then
  jobs=${2:-}
  shift 2 || fail "-j needs a number of runs"
fi
[ $# -eq 5 ] || fail "usage: review_sweeps.sh [-j JOBS] NMOS_W NMOS_L PMOS_W PMOS_L HOLD_SIDE, sizes in um"
nmos_w=$1 nmos_l=$2 pmos_w=$3 pmos_l=$4 hold_side=$5
for size in "$@"; do
  [[ $size =~ ^[0-9]*\.?[0-9]+$ ]] || fail "size '$size' is not a positive number of um"
done
[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "JOBS must be a positive whole number"
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[ -f "$here/ideal_switch.sh" ] || fail "ideal_switch.sh is missing beside this script"

results=$(mktemp -d)
trap 'rm -rf "$results"' EXIT

# variants as name, pmos width and hold side
variants="given $pmos_w $hold_side
pmos_0.25 $(scale "$pmos_w" 0.25) $hold_side
pmos_0.5 $(scale "$pmos_w" 0.5) $hold_side
pmos_2 $(scale "$pmos_w" 2) $hold_side
hold_quarter $pmos_w $(scale "$hold_side" 0.5)"
corners="tt ss_cold ss_hot ff_cold ff_hot"

# run list, long THD runs first
{
  for corner in $corners; do
    while read -r variant width side; do
      echo "$corner $variant $width $side thd"
    done <<< "$variants"
  done
  for corner in $corners; do
    while read -r variant width side; do
      for level in 0.25 0.45 0.65; do
        echo "$corner $variant $width $side dc $level"
      done
    done <<< "$variants"
  done
} > "$results/runs"

# runs
export here results nmos_w nmos_l pmos_l
status=0
xargs -P "$jobs" -L 1 bash -c '
  corner=$1 variant=$2 width=$3 side=$4 kind=$5 level=${6:-}
  name=$corner.$variant.$kind${level:+.$level}
  if ! bash "$here/ideal_switch.sh" "$kind" "$corner" "$nmos_w" "$nmos_l" "$width" "$pmos_l" "$side" $level \
      > "$results/$name.txt" 2> "$results/$name.err"; then
    echo "review_sweeps.sh: run $name failed" >&2
    cat "$results/$name.err" >&2
    rm -f "$results/$name.txt"
    exit 1
  fi' _ < "$results/runs" || status=$?

# table
python3 - "$results" "$variants" "$corners" <<'EOP' || status=$?
import sys
from pathlib import Path

folder = Path(sys.argv[1])
variants = [line.split() for line in sys.argv[2].splitlines()]
corners = sys.argv[3].split()
levels = ("0.25", "0.45", "0.65")
labels = {
    "given": "as given",
    "pmos_0.25": "R2, pmos 0.25 W",
    "pmos_0.5": "R2, pmos 0.5 W",
    "pmos_2": "R2, pmos 2 W",
    "hold_quarter": "R4, hold C / 4",
}

def figures(name):
    path = folder / f"{name}.txt"
    if not path.exists():
        return None
    return {key: float(value) for key, value in (line.split(" = ") for line in path.read_text().splitlines())}

missing = 0
print("| Corner | Variant | PMOS W (um) | Hold side (um) | THD (dBc) | Worst offset (mV) | Worst feedthrough (dB) |")
print("|---|---|---|---|---|---|---|")
for corner in corners:
    for variant, width, side in variants:
        thd = figures(f"{corner}.{variant}.thd")
        dc = [figures(f"{corner}.{variant}.dc.{level}") for level in levels]
        thd_cell = f"{thd['thd_dbc']:.1f}" if thd else "failed"
        if all(dc):
            offset_cell = f"{max((run['offset_mv'] for run in dc), key=abs):+.2f}"
            feedthrough_cell = f"{max(run['feedthrough_db'] for run in dc):.1f}"
        else:
            offset_cell = feedthrough_cell = "failed"
        missing += thd is None or not all(dc)
        print(f"| {corner} | {labels[variant]} | {width} | {side} | {thd_cell} | {offset_cell} | {feedthrough_cell} |")
sys.exit(1 if missing else 0)
EOP

[ "$status" -eq 0 ] || fail "some runs failed, see above"
