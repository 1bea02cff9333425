#!/bin/bash
# Finger lookups against fresh ngspice operating points of one finger at random points of the grid.
# Usage: lut_accuracy.sh DEVICE CORNER COUNT [TABLES], e.g. lut_accuracy.sh sg13_lv_nmos ss_cold 1000
# Run from the project's root after cargo build --release. Points are drawn with a fixed seed.
set -euo pipefail
device=$1 corner=$2 count=$3 tables=${4:-tests/cases/lut}
root=$(pwd)
sarprobe=$root/target/release/sarprobe
[ -x "$sarprobe" ] || { echo "lut_accuracy.sh: build sarprobe first" >&2; exit 1; }
case $corner in
  tt) section=mos_tt temp=27 ;;
  ss_cold) section=mos_ss temp=-40 ;;
  ss_hot) section=mos_ss temp=125 ;;
  ff_cold) section=mos_ff temp=-40 ;;
  ff_hot) section=mos_ff temp=125 ;;
  *) echo "lut_accuracy.sh: unknown corner $corner" >&2; exit 1 ;;
esac
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

python3 - "$device" "$section" "$temp" "$count" "$work" <<'EOP'
import math, random, sys
device, section, temp, count, work = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), sys.argv[5]
random.seed(1)
pmos = device.endswith("pmos")
sign = -1 if pmos else 1
vsb_top = 1.1 if pmos else 0.65
vgs_bottom = -1.122 if pmos else -0.66
points = []
for _ in range(count):
    points.append((round(math.exp(random.uniform(math.log(0.15), math.log(10))), 4),
                   round(math.exp(random.uniform(math.log(0.13), math.log(4))), 4),
                   round(random.uniform(vgs_bottom, 1.32), 4), round(random.uniform(0, 1.32), 4),
                   round(random.uniform(0, vsb_top), 4)))
with open(f"{work}/points.txt", "w") as out:
    for point in points:
        out.write(" ".join(map(str, point)) + "\n")
reads = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd")
lines = [f"* {device} fingers at random points", f".lib cornerMOSlv.lib {section}", f".temp {temp}"]
for k, (w, l, vgs, vds, vsb) in enumerate(points):
    lines += [f"vg{k} g{k} 0 {sign * vgs}", f"vd{k} d{k} 0 {sign * vds}", f"vb{k} b{k} 0 {-sign * vsb}",
              f"x{k} d{k} g{k} 0 b{k} {device} w={w}u l={l}u ng=1"]
lines += [".control", "set num_threads=1", "op"]
for k in range(count):
    values = " ".join(f"$&@n.x{k}.n{device}[{read}]" for read in reads)
    lines.append(f'echo "{values}" >> op.txt')
lines += [".endc", ".end"]
open(f"{work}/deck.sp", "w").write("\n".join(lines) + "\n")
EOP

(cd "$work" && PDK=ihp-sg13g2 ngspice -b deck.sp > deck.log 2>&1) || { tail -5 "$work/deck.log" >&2; exit 1; }
if grep -q "^Error" "$work/deck.log"; then grep "^Error" "$work/deck.log" >&2; exit 1; fi

while read -r w l vgs vds vsb; do
  "$sarprobe" lookup "$device" --corner "$corner" --tables "$tables" --w "$w" --l "$l" --vgs "$vgs" \
    --vds "$vds" --vsb "$vsb" \
    | awk '$1 ~ /^(id|gm|gds|cgg|cgs|cgd|cdd)$/ { printf "%s ", $3 } END { print "" }'
done < "$work/points.txt" > "$work/lookup.txt"

python3 - "$work" <<'EOP'
import sys
work = sys.argv[1]
points = [list(map(float, line.split())) for line in open(f"{work}/points.txt")]
simulated = []
for line in open(f"{work}/op.txt"):
    ids, gm, gds, cgg, cgs, cgd, cdd, cgsol, cgdol, cjd = map(float, line.split())
    simulated.append([ids, gm, gds, cgg + cgsol + cgdol, cgs + cgsol, cgd + cgdol, cdd + cgdol + cjd])
looked_up = [list(map(float, line.split())) for line in open(f"{work}/lookup.txt")]
if len(simulated) != len(looked_up) or any(len(row) != 7 for row in simulated + looked_up):
    sys.exit("lut_accuracy.sh: the two runs do not pair up")
print(f"points = {len(simulated)}")
# Below 100 pA per um the channel is no design point: the cold corners' gm and gds are set by
# leakage terms there. The capacitances are judged at every point.
conducting = [p[0] * 1e-10 < s[0] for p, s in zip(points, simulated)]
print(f"points_above_100pa = {sum(conducting)}")
for column, name in enumerate(("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd")):
    limit = 0.02 if column < 2 else 0.05
    kept = [(s, l) for s, l, on in zip(simulated, looked_up, conducting) if on or column > 2]
    errors = sorted(abs(l[column] / s[column] - 1) for s, l in kept)
    print(f"{name}_median_percent = {100 * errors[len(errors) // 2]:.2f}")
    print(f"{name}_p95_percent = {100 * errors[int(0.95 * len(errors))]:.2f}")
    print(f"{name}_max_percent = {100 * errors[-1]:.2f}")
    print(f"{name}_over_{round(100 * limit)}_percent = {sum(error > limit for error in errors)}")
EOP
