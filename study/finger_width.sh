#!/bin/bash
# The finger-width error of the tables before and after the width data, at three points per device.
# Usage: finger_width.sh [TABLES], from the project's root after cargo build --release.
# Before is the 1 um finger of the reference table scaled to W, as the sizing read it until the
# width data existed; after is the finger of width W. Both are against ngspice at tt.
set -euo pipefail
tables=${1:-tests/cases/lut}
sarprobe=$(pwd)/target/release/sarprobe
[ -x "$sarprobe" ] || { echo "finger_width.sh: build sarprobe first" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

# device w l vgs vds vsb, magnitudes for the pmos
points="sg13_lv_nmos 5 0.5 0.7 0.6 0
sg13_lv_nmos 5 0.5 0.25 0.6 0
sg13_lv_nmos 0.8 0.13 0.8 0.02 0.45
sg13_lv_pmos 5 0.5 0.7 0.6 0
sg13_lv_pmos 5 0.5 0.25 0.6 0
sg13_lv_pmos 2 1 0.6 0.6 0"

{
  echo "* fingers at the points of the finger-width comparison"
  echo ".lib cornerMOSlv.lib mos_tt"
  echo ".temp 27"
  k=0
  while read -r device w l vgs vds vsb; do
    sign=1; [ "$device" = sg13_lv_pmos ] && sign=-1
    echo "vg$k g$k 0 $(echo "$sign * $vgs" | bc -l)"
    echo "vd$k d$k 0 $(echo "$sign * $vds" | bc -l)"
    echo "vb$k b$k 0 $(echo "-1 * $sign * $vsb" | bc -l)"
    echo "x$k d$k g$k 0 b$k $device w=${w}u l=${l}u ng=1"
    k=$((k + 1))
  done <<< "$points"
  echo ".control"
  echo "set num_threads=1"
  echo "op"
  k=0
  while read -r device rest; do
    echo "echo \"\$&@n.x$k.n$device[ids] \$&@n.x$k.n$device[gm]\" >> op.txt"
    k=$((k + 1))
  done <<< "$points"
  echo ".endc"
  echo ".end"
} > "$work/deck.sp"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b deck.sp > deck.log 2>&1) || { tail -5 "$work/deck.log" >&2; exit 1; }
if grep -q "^Error" "$work/deck.log"; then grep "^Error" "$work/deck.log" >&2; exit 1; fi

value() { awk -v name="$1" '$1 == name { print $3 }'; }
printf "%-13s %5s %5s %5s %5s %5s %12s %12s %9s %9s %9s %9s\n" device w l vgs vds vsb id gm \
  id_before gm_before id_after gm_after
k=1
while read -r device w l vgs vds vsb; do
  read -r id gm < <(sed -n "${k}p" "$work/op.txt")
  lookup=("$sarprobe" lookup "$device" --corner tt --tables "$tables" --l "$l" --vgs "$vgs" --vds "$vds" --vsb "$vsb")
  reference=$("${lookup[@]}")
  finger=$("${lookup[@]}" --w "$w")
  awk -v d="$device" -v w="$w" -v l="$l" -v vgs="$vgs" -v vds="$vds" -v vsb="$vsb" -v id="$id" -v gm="$gm" \
    -v id1="$(value id <<< "$reference")" -v gm1="$(value gm <<< "$reference")" \
    -v idw="$(value id <<< "$finger")" -v gmw="$(value gm <<< "$finger")" 'BEGIN {
      printf "%-13s %5s %5s %5s %5s %5s %12.4e %12.4e %+8.1f%% %+8.1f%% %+8.2f%% %+8.2f%%\n", d, w, l, vgs, vds, vsb,
        id, gm, 100 * (id1 * w / id - 1), 100 * (gm1 * w / gm - 1), 100 * (idw / id - 1), 100 * (gmw / gm - 1) }'
  k=$((k + 1))
done <<< "$points"
