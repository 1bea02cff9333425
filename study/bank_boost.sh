#!/bin/bash
# One bank channel whose boosted nmos gate follows its own hold node or another channel's level.
# Usage: bank_boost.sh CORNER VDD TEMP REF INPUT [HOLD0], e.g. bank_boost.sh ss 1.08 -40 0.25 sine
# REF is own (gate at hold + vdd) or the selected channel's level in volts (gate at REF + vdd).
# INPUT is sine (10 MHz, 0.4 Vpp at 0.45 V, M = 256) or a DC level in volts, with the hold starting at HOLD0.
set -e
corner=$1 vdd=$2 temp=$3 ref=$4 input=$5 hold0=${6:-0.45}
m=256
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if [ "$ref" = own ]; then reference="eref ref 0 hold 0 1"; else reference="vref ref 0 $ref"; fi
if [ "$input" = sine ]; then
  source="vsrc src 0 sin(0.45 0.2 {fin})"
  pulses=$(( m * 13 / 10 ))
else
  source="vsrc src 0 $input"
  pulses=100
fi

cat > "$work/deck.sp" <<EOS
* bank channel boost reference
.lib cornerMOSlv.lib mos_$corner
.param vdd=$vdd fin=10e6 m=$m
.param ts={1/fin + 1/(fin*m)}
vdd vdd 0 {vdd}

* input through the bench source impedance
$source
rsrc src in 1k
cin in 0 10f

* pulses and ideal boosted gate
vph ph 0 pulse(0 {vdd} 5n 30p 30p 0.47n {ts})
vphb phb 0 pulse({vdd} 0 5n 30p 30p 0.47n {ts})
$reference
bg g 0 v = v(ph)/{vdd}*(v(ref)+{vdd})

* switch and hold
xn in g hold 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp in phb hold vdd sg13_lv_pmos w=2u l=0.13u ng=1
ch hold 0 100f
.ic v(hold)=$hold0

.control
set num_threads=1
set wr_singlescale
option temp=$temp
let tstop = 5e-9 + $pulses*(1/10e6 + 1/(10e6*$m)) + 1e-9
tran 10p \$&tstop 0 50p uic
wrdata $work/wave.txt v(src) v(in) v(hold) v(g)
.endc
.end
EOS

cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b deck.sp > deck.log 2>&1)

python3 - "$work/wave.txt" "$m" "$pulses" "$input" <<'EOP'
import sys
import numpy as np
fin, m, pulses, mode = 10e6, int(sys.argv[2]), int(sys.argv[3]), sys.argv[4]
ts = 1 / fin + 1 / (fin * m)
t, src, vin, hold, gate = np.loadtxt(sys.argv[1]).T
start = 5e-9 + np.arange(pulses) * ts

# held value against the input at mid-pulse
held = np.interp(start + 0.6e-9, t, hold)
target = np.interp(start + 0.25e-9, t, src)
error = held - target

# gate to channel during pulses
oxide = gate - np.minimum(vin, hold)
vox_max = oxide[gate > 0.1].max()
vgs_mid = np.interp(start + 0.25e-9, t, oxide)
print(f"vox_max {vox_max:.3f} V  vgs_mid_min {vgs_mid.min():.3f} V")

if mode == "sine":
    samples = held[-m:]
    spectrum = np.abs(np.fft.rfft(samples)) / m * 2
    thd = np.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1]
    print(f"amplitude {spectrum[1]:.4f} V  mean {samples.mean():.4f} V  thd {20 * np.log10(thd):.1f} dBc")
    print(f"tracking error max {1e3 * np.abs(error[-m:]).max():.1f} mV  rms {1e3 * np.sqrt(np.mean(error[-m:] ** 2)):.1f} mV")
else:
    settled = np.searchsorted(start, 3e-6)
    print(f"error at 3 us {1e3 * error[settled]:.2f} mV  at {1e6 * start[-1]:.1f} us {1e3 * error[-1]:.2f} mV")
    print(f"error after pulses 1 2 5 10 20: " + " ".join(f"{1e3 * error[k - 1]:.1f}" for k in (1, 2, 5, 10, 20)) + " mV")
EOP
