#!/bin/bash
# Switch and hold core with ideal gate drive, for comparison with the sizing's predictions.
# Usage: ideal_switch.sh dc|tone|bandwidth|thd CORNER NMOS_W NMOS_L PMOS_W PMOS_L HOLD_SIDE [LEVEL|K]
set -euo pipefail

script=$(readlink -f "$0")
usage="usage: ideal_switch.sh dc|tone|bandwidth|thd CORNER NMOS_W NMOS_L PMOS_W PMOS_L HOLD_SIDE [LEVEL|K], sizes in um"

fail() {
  echo "ideal_switch.sh: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { printf \"%.12g\", ($1) }"
}

# arguments
[ $# -ge 7 ] || fail "$usage"
kind=$1 corner=$2 nmos_w=$3 nmos_l=$4 pmos_w=$5 pmos_l=$6 hold_side=$7 arg=${8:-}
for size in "$nmos_w" "$nmos_l" "$pmos_w" "$pmos_l" "$hold_side"; do
  [[ $size =~ ^[0-9]*\.?[0-9]+$ ]] || fail "size '$size' is not a positive number of um"
done

# corners of signoff/monitor.limits.toml
case $corner in
  tt) mos=mos_tt cap=cap_typ vdd=1.2 temp=27 ;;
  ss_cold) mos=mos_ss cap=cap_wcs vdd=1.08 temp=-40 ;;
  ss_hot) mos=mos_ss cap=cap_wcs vdd=1.08 temp=125 ;;
  ff_cold) mos=mos_ff cap=cap_bcs vdd=1.32 temp=-40 ;;
  ff_hot) mos=mos_ff cap=cap_bcs vdd=1.32 temp=125 ;;
  *) fail "unknown corner '$corner', expected tt, ss_cold, ss_hot, ff_cold or ff_hot" ;;
esac

# tools and kit
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
spiceinit=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
[ -f "$spiceinit" ] || fail "no kit .spiceinit at '$spiceinit', check PDK_ROOT"

# common circuit after the title line, from the source, the nmos gate, the delay and the period
circuit() {
  cat <<EOS
.lib cornerMOSlv.lib $mos
.lib cornerCAP.lib $cap
.temp $temp
.param vdd=$vdd
vdd vdd 0 {vdd}

* bench source
$1
rsrc src in 1k
cin in 0 10f

* ideal gates, 0.5 ns at half height
$2
vgp gp 0 pulse({vdd} 0 $3 30p 30p 0.47n $4)

* switch and hold
xn in gn hold 0 sg13_lv_nmos w=${nmos_w}u l=${nmos_l}u ng=1
xp in gp hold vdd sg13_lv_pmos w=${pmos_w}u l=${pmos_l}u ng=1
xhold hold 0 cap_cmim w=${hold_side}u l=${hold_side}u

* The buffer's input capacitance is an ideal capacitor here. That is allowed in a study, never in a block.
cbuf hold 0 42f
EOS
}

# run the deck in the work folder
simulate() {
  cp "$spiceinit" "$work/"
  status=0
  (cd "$work" && PDK=ihp-sg13g2 ngspice -b deck.sp > deck.log 2>&1) || status=$?
  if [ "$status" -ne 0 ] || grep -qiE 'error|abort|too small' "$work/deck.log"; then
    { grep -iE 'error|abort|too small' "$work/deck.log" || tail -n 5 "$work/deck.log"; } | head -n 5 >&2
    fail "ngspice failed on the $kind deck at $corner (exit status $status)"
  fi
}

run_dc() {
  level=$arg
  [[ $level =~ ^[0-9]*\.?[0-9]+$ ]] || fail "dc needs the input level in V"
  delay=2e-9 period=20e-9 pulses=12
  tstop=$(calc "$delay + $pulses * $period")

  {
    echo "* switch and hold, DC input at $level V"
    circuit "vsrc src 0 $level" "vgn gn 0 pulse(0 {$level + vdd} $delay 30p 30p 0.47n $period)" $delay $period
    cat <<EOS
* The operating point starts the hold 50 mV low. We leave out uic, which starts the inner node of
* cap_cmim and the device charges at zero and so moves the starting hold voltage.
.ic v(hold)=$(calc "$level - 0.05")

.control
set num_threads=1
set wr_singlescale
tran 1p $tstop 0 1p
wrdata wave.txt v(in) v(hold)
.endc
.end
EOS
  } > "$work/deck.sp"
  simulate

  python3 - "$work/wave.txt" "$level" "$vdd" "$delay" "$period" "$pulses" <<'EOP'
import sys
import numpy as np

level, vdd, delay, period = map(float, sys.argv[2:6])
pulses = int(sys.argv[6])
t, vin, hold = np.loadtxt(sys.argv[1], ndmin=2).T
end = delay + pulses * period
if t[-1] < end * (1 - 1e-9):
    sys.exit(f"ideal_switch.sh: the transient stopped at {t[-1]:.4g} s of {end:.4g} s")

def at(time):
    return float(np.interp(time, t, hold))

# alpha from the first two pulses
initial, first, second = at(delay), at(delay + period), at(delay + 2 * period)
alpha = 1 - (second - first) / (first - initial)

# last whole period
start = delay + (pulses - 1) * period
window = (t >= start) & (t <= end)
held = at(end)
excursion = np.ptp(hold[window])

# The falling edge of the gates starts 0.5 ns after the pulse start and lasts 30 ps.
step = at(start + 0.58e-9) - at(start + 0.5e-9)

figures = {
    "held_v": held,
    "offset_mv": 1e3 * (held - level),
    "excursion_mv": 1e3 * excursion,
    "feedthrough_db": 20 * np.log10(excursion / vdd),
    "kickback_mv": 1e3 * np.abs(vin[window] - level).max(),
    "step_mv": 1e3 * step,
    "alpha": alpha,
}
for name, value in figures.items():
    if not np.isfinite(value):
        sys.exit(f"ideal_switch.sh: {name} could not be read")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
EOP
}

run_tone() {
  k=$arg
  [[ $k =~ ^[0-9]+$ ]] || fail "tone needs the integer k"
  period=10e-9 delay=2e-9 discard=16 record=64
  step=$(calc "$period / 50")
  frequency=$(calc "($k + 1 / $record) / $period")
  tstop=$(calc "$delay + ($discard + $record) * $period")

  # Take at least 200 steps per tone period. At 1 GHz and tt, 5 ps agrees with 0.5 ps within 0.05%.
  tmax=$(calc "1 / (200 * $frequency) < 5e-12 ? 1 / (200 * $frequency) : 5e-12")

  {
    echo "* switch and hold, tone $k"
    circuit "vsrc src 0 sin(0.45 0.05 $frequency)" "vph ph 0 pulse(0 {vdd} $delay 30p 30p 0.47n $period)
bgn gn 0 v = v(ph)/{vdd}*(v(src)+{vdd})" $delay $period
    cat <<EOS
.ic v(hold)=0.45

* Output is interpolated onto the tstep grid, which holds every pulse start.
.option interp

.control
set num_threads=1
set wr_singlescale
tran $step $tstop 0 $tmax
wrdata wave.txt v(hold)
.endc
.end
EOS
  } > "$work/deck.sp"
  simulate

  python3 - "$work/wave.txt" "$frequency" "$period" "$delay" "$step" "$discard" "$record" <<'EOP'
import sys
import numpy as np

frequency, period, delay, step = map(float, sys.argv[2:6])
discard, record = map(int, sys.argv[6:8])
t, hold = np.loadtxt(sys.argv[1], ndmin=2).T

# held value one grid step before each pulse
times = delay + np.arange(discard + 1, discard + record + 1) * period - step
if t[-1] < times[-1] - 1e-3 * step:
    sys.exit(f"ideal_switch.sh: the transient stopped at {t[-1]:.4g} s")
samples = np.interp(times, t, hold)
gain = np.abs(np.fft.rfft(samples)[1]) * 2 / record / 0.05
if not np.isfinite(gain) or gain <= 0:
    sys.exit("ideal_switch.sh: gain could not be read")
print(f"gain = {gain:.6g}")
print(f"f_mhz = {frequency / 1e6:.6g}")
EOP
}

run_thd() {
  frequency=10e6 record=256 delay_steps=4
  period=$(calc "1 / $frequency + 1 / ($record * $frequency)")
  step=$(calc "$period / 64")
  delay=$(calc "$delay_steps * $step")
  first=$(calc "int((3e-6 - $delay) / $period) + 1")
  tstop=$(calc "$delay + ($first + $record - 1) * $period")

  {
    echo "* switch and hold, 10 MHz sine"
    circuit "vsrc src 0 sin(0.45 0.2 $frequency)" "vph ph 0 pulse(0 {vdd} $delay 30p 30p 0.47n $period)
bgn gn 0 v = v(ph)/{vdd}*(v(src)+{vdd})" $delay $period
    cat <<EOS
.ic v(hold)=0.45

* Output is interpolated onto the tstep grid, which holds every pulse start.
.option interp

.control
set num_threads=1
set wr_singlescale
* At tt a 20 ps step gave THD within 0.2 dB of a 5 ps step in a quarter of the time.
tran $step $tstop 0 20p
wrdata wave.txt v(hold)
.endc
.end
EOS
  } > "$work/deck.sp"
  simulate

  python3 - "$work/wave.txt" "$period" "$delay" "$step" "$first" "$record" <<'EOP'
import sys
import numpy as np

period, delay, step = map(float, sys.argv[2:5])
first, record = map(int, sys.argv[5:7])
t, hold = np.loadtxt(sys.argv[1], ndmin=2).T

# held value one grid step before each pulse after the first 3 us
times = delay + np.arange(first, first + record) * period - step
if t[-1] < times[-1] - 1e-3 * step:
    sys.exit(f"ideal_switch.sh: the transient stopped at {t[-1]:.4g} s")
samples = np.interp(times, t, hold)
spectrum = np.abs(np.fft.rfft(samples)) * 2 / record
thd = np.sqrt(np.sum(spectrum[2:11] ** 2)) / spectrum[1]
figures = {"thd_dbc": 20 * np.log10(thd), "amplitude_v": spectrum[1], "mean_v": samples.mean()}
for name, value in figures.items():
    if not np.isfinite(value):
        sys.exit(f"ideal_switch.sh: {name} could not be read")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
EOP
}

# Each tone is a run of this script, up to four at once, and the search stops at the first batch
# that brings a tone below -3 dB. Four more tones then split that bracket in five, because the
# first given tones are 1 GHz apart and the -3 dB point of these switches lies among them.
run_bandwidth() {
  tones=$(mktemp -d)
  trap 'rm -rf "$tones"' EXIT

  run_tones() {
    pids=()
    for k in "$@"; do
      bash "$script" tone "$corner" "$nmos_w" "$nmos_l" "$pmos_w" "$pmos_l" "$hold_side" "$k" \
        > "$tones/$k.txt" 2> "$tones/$k.err" &
      pids+=($!)
    done
    failed=""
    for index in "${!pids[@]}"; do
      wait "${pids[$index]}" || failed="$failed ${@:index+1:1}"
    done
    if [ -n "$failed" ]; then
      cat "$tones"/*.err >&2
      fail "tone run failed for k =$failed at $corner"
    fi
  }

  # gain ratio per tone and the bracketing pair
  summary() {
    python3 - "$tones" "$1" <<'EOP'
import sys
from pathlib import Path
import numpy as np

folder, mode = Path(sys.argv[1]), sys.argv[2]
tones = {}
for path in folder.glob("*.txt"):
    figures = dict(line.split(" = ") for line in path.read_text().splitlines())
    tones[int(path.stem)] = (float(figures["gain"]), float(figures["f_mhz"]))
reference = tones[0][0]
ks = sorted(k for k in tones if k > 0)
ratio = {k: 20 * np.log10(tones[k][0] / reference) for k in ks}

below = [k for k in ks if ratio[k] < -3]
bracket = None
if below:
    upper = below[0]
    lower = max((k for k in ks if k < upper), default=0)
    bracket = (lower, upper)

if mode == "bracket":
    if bracket:
        print(*bracket)
    sys.exit(0)

for k in ks:
    print(f"ratio_db_{k:03d} = {ratio[k]:.4g}")
if not bracket:
    sys.exit("ideal_switch.sh: no tone fell below -3 dB, so the bandwidth is not bracketed")
lower, upper = bracket
low_db = ratio.get(lower, 0.0)
low_mhz, high_mhz = tones[lower][1], tones[upper][1]
bandwidth = low_mhz + (high_mhz - low_mhz) * (-3 - low_db) / (ratio[upper] - low_db)
print(f"bw3db_mhz = {bandwidth:.5g}")
EOP
  }

  bracket=""
  for batch in "0 10 20 40" "60 80 100 150" "200 300"; do
    run_tones $batch
    bracket=$(summary bracket)
    [ -n "$bracket" ] && break
  done

  # fill the bracket
  if [ -n "$bracket" ]; then
    read -r lower upper <<< "$bracket"
    fill=$(awk -v a="$lower" -v b="$upper" 'BEGIN { for (i = 1; i <= 4; i++) { k = int(a + (b - a) * i / 5 + 0.5); if (k > a && k < b && k != last) printf "%d ", k; last = k } }')
    [ -n "$fill" ] && run_tones $fill
  fi

  summary report
}

case $kind in
  dc | tone | thd)
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
    "run_$kind"
    ;;
  bandwidth) run_bandwidth ;;
  *) fail "unknown kind '$kind'. $usage" ;;
esac
