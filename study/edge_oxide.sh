#!/bin/bash
# Switch oxide voltage on a fast input edge when the boost reference is a slew-limited copy of the hold node.
# Usage: edge_oxide.sh CORNER VDD TEMP CLAMP, e.g. edge_oxide.sh ff 1.32 -40 none or edge_oxide.sh ss 1.08 -40 1.55
# CLAMP is none or the highest gate level in volts.
set -e
corner=$1 vdd=$2 temp=$3 clamp=$4
m=256
pulses=$(( 2 * m + 40 ))
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if [ "$clamp" = none ]; then gatemax=10; else gatemax=$clamp; fi

cat > "$work/edge.sp" <<EOS
* square wave against a slew-limited boost reference
.lib cornerMOSlv.lib mos_$corner
.param vdd=$vdd fin=10e6 m=$m gatemax=$gatemax
.param ts={1/fin + 1/(fin*m)}
vdd vdd 0 {vdd}

* square wave through the bench source impedance
vsrc src 0 pulse(0.65 0.25 12.9n 0.3n 0.3n 49.7n 100n)
rsrc src in 1k
cin in 0 10f

* buffer model
* A tanh-limited current into 1 pF gives a 1 V/us slew and a 50 ns small-signal time constant (3.2 MHz).
bbuf 0 out i = 1u*tanh((v(hold)-v(out))/50m)
cbuf out 0 1p

* pulses and ideal boosted gate
vph ph 0 pulse(0 {vdd} 5n 30p 30p 0.47n {ts})
vphb phb 0 pulse({vdd} 0 5n 30p 30p 0.47n {ts})
bg g 0 v = v(ph)/{vdd}*min(v(out)+{vdd}, {gatemax})

* switch and hold
xn in g hold 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp in phb hold vdd sg13_lv_pmos w=2u l=0.13u ng=1
ch hold 0 100f
.ic v(hold)=0.65 v(out)=0.65

.control
set num_threads=1
set wr_singlescale
option temp=$temp
let tstop = 5e-9 + $pulses*(1/10e6 + 1/(10e6*$m)) + 1e-9
tran 10p \$&tstop 0 50p uic
wrdata $work/wave.txt v(src) v(in) v(hold) v(out) v(g)
.endc
.end
EOS

cat > "$work/ron.sp" <<EOS
* switch resistance at 0.65 V in, clamped and free gate
.lib cornerMOSlv.lib mos_$corner
.param vdd=$vdd gatemax=$gatemax
vdd vdd 0 {vdd}
vin in 0 0.65
vclamped gc 0 {min(0.65+vdd, gatemax)}
vfree gf 0 {0.65+vdd}

* nmos alone
eclamped nc 0 in 0 1
vmc nc ncx 10m
xnc in gc ncx 0 sg13_lv_nmos w=1u l=0.13u ng=1
efree nf 0 in 0 1
vmf nf nfx 10m
xnf in gf nfx 0 sg13_lv_nmos w=1u l=0.13u ng=1

* nmos and pmos
etgclamped tc 0 in 0 1
vmtc tc tcx 10m
xntc in gc tcx 0 sg13_lv_nmos w=1u l=0.13u ng=1
xptc in 0 tcx vdd sg13_lv_pmos w=2u l=0.13u ng=1
etgfree tf 0 in 0 1
vmtf tf tfx 10m
xntf in gf tfx 0 sg13_lv_nmos w=1u l=0.13u ng=1
xptf in 0 tfx vdd sg13_lv_pmos w=2u l=0.13u ng=1

.control
set num_threads=1
option temp=$temp
op
let gate_clamped = v(gc)
let gate_free = v(gf)
let nmos_clamped = 0.01/abs(i(vmc))
let nmos_free = 0.01/abs(i(vmf))
let pair_clamped = 0.01/abs(i(vmtc))
let pair_free = 0.01/abs(i(vmtf))
echo "gate clamped \$&gate_clamped V  free \$&gate_free V"
echo "ron nmos clamped \$&nmos_clamped ohm  free \$&nmos_free ohm"
echo "ron gate pair clamped \$&pair_clamped ohm  free \$&pair_free ohm"
.endc
.end
EOS

cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b edge.sp > edge.log 2>&1)
(cd "$work" && PDK=ihp-sg13g2 ngspice -b ron.sp 2>&1 | grep -E '^(gate|ron)')

python3 - "$work/wave.txt" "$m" "$pulses" <<'EOP'
import sys
import numpy as np
fin, m, pulses = 10e6, int(sys.argv[2]), int(sys.argv[3])
ts = 1 / fin + 1 / (fin * m)
t, src, vin, hold, out, gate = np.loadtxt(sys.argv[1]).T
start = 5e-9 + np.arange(pulses) * ts

# worst gate to input per pulse
gate_in = gate - vin
gate_channel = gate - np.minimum(vin, hold)
worst = np.array([gate_in[(t >= s) & (t <= s + 0.53e-9)].max() for s in start])
worst_channel = np.array([gate_channel[(t >= s) & (t <= s + 0.53e-9)].max() for s in start])
print(f"gate minus in max {worst.max():.3f} V at pulse {worst.argmax()}  gate minus channel max {worst_channel.max():.3f} V")
for period in range(2):
    block = worst[period * m:(period + 1) * m]
    counts = "  ".join(f"> {level:.2f} V: {np.sum(block > level)}" for level in (1.32, 1.33, 1.42))
    print(f"period {period + 1} pulses {counts}")
print("pulses over 1.32 V: " + " ".join(f"{k} ({worst[k]:.3f})" for k in np.flatnonzero(worst > 1.32)))

# settling after each edge of the first period
held = np.interp(start + 0.6e-9, t, hold)
# pulses 19, 147 and 275 overlap the start of an edge
for name, first, last in (("falling", 20, 146), ("rising", 148, 274)):
    error = held[first:last + 1] - held[last]
    settled = np.flatnonzero(np.abs(error) > 1e-3)
    count = settled[-1] + 1 if settled.size else 0
    print(f"{name} edge: pulses to settle within 1 mV {count}  final error {1e3 * (held[last] - src[np.searchsorted(t, start[last])]):.2f} mV")
EOP
