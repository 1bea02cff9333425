#!/bin/bash
# sampler_thd and sampler_bandwidth at tt with a smaller largest time step, from sign-off's runs
# Usage: study/time_step.sh [JOBS], from the project's root after signoff run signoff/monitor.toml
set -euo pipefail
jobs=${1:-2}
runs=build/signoff/monitor/spec
work=build/study/time_step
sarprobe=target/release/sarprobe
spiceinit=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2

[ -f "$spiceinit" ] || { echo "time_step: no kit .spiceinit at '$spiceinit', check PDK_ROOT" >&2; exit 1; }
[ -x "$sarprobe" ] || { echo "time_step: $sarprobe is not built" >&2; exit 1; }

# Decks with the largest step replaced
# Sign-off runs both benches with a largest step of 1 ns. Each copy here changes only that.
rm -rf "$work"
make_deck() {
    local bench=$1 step=$2 pattern=$3
    local deck=$runs/$bench/tt/run.sp folder=$work/$bench/$step
    [ -f "$deck" ] || { echo "time_step: no $deck" >&2; exit 1; }
    grep -qE "$pattern" "$deck" || { echo "time_step: no tran line '$pattern' in $deck" >&2; exit 1; }
    mkdir -p "$folder"
    cp "$runs/$bench/tt/cells.spice" "$spiceinit" "$folder/"
    sed -E "s/$pattern/\\1 $step/" "$deck" > "$folder/run.sp"
}
for step in 0.1n 0.5n 2n; do
    make_deck sampler_thd "$step" '^(tran 1n \$&stop 0) 1n$'
done
for step in 100p 20p; do
    make_deck sampler_bandwidth "$step" '^(tran 10p \$&stop 0) 1n$'
done

# Runs
run() {
    cd "$1" && ngspice -b run.sp > run.log 2>&1
}
export -f run
find "$work" -name run.sp -printf '%h\n' | sort | xargs -P "$jobs" -I{} bash -c 'run {}'

# Figures
for step in 0.1n 0.5n 2n; do
    folder=$work/sampler_thd/$step
    thd=$("$sarprobe" fft "$folder/hold.txt" --periods 1 | awk '$1 == "thd_dbc" { value = $3 } END { if (value == "") exit 1; print value }') \
        || { echo "time_step: no THD from $folder/hold.txt" >&2; exit 1; }
    echo "sampler_thd tt, largest step $step: hold THD $thd dBc"
done
for step in 100p 20p; do
    log=$work/sampler_bandwidth/$step/run.log
    bandwidth=$(awk '$1 == "bandwidth_mhz" && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$log") \
        || { echo "time_step: no bandwidth_mhz in $log" >&2; exit 1; }
    echo "sampler_bandwidth tt, largest step $step: $bandwidth MHz"
done
