#!/bin/bash
# sampler_step and square_wave at crossings of the specification's ranges that no corner covers
# Usage: study/crossings.sh [JOBS], from the project's root after signoff run signoff/monitor.toml
set -euo pipefail
jobs=${1:-2}
runs=build/signoff/monitor/spec
work=build/study/crossings
spiceinit=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2

# Crossings
# Each starts from the deck of the sign-off corner named second. Sign-off runs square_wave at
# 1.32 V only, so its decks come from those runs.
crossings="
ss_cold_bcs  ss_cold ss -40 1.08 bcs
ff_hot_low   ff_hot  ff 125 1.08 bcs
ss_cold_high ss_cold ss -40 1.32 wcs
"

[ -f "$spiceinit" ] || { echo "crossings: no kit .spiceinit at '$spiceinit', check PDK_ROOT" >&2; exit 1; }

# Decks with corner, temperature and supply replaced
change() {
    local deck=$1 pattern=$2 replacement=$3
    grep -qE "$pattern" "$deck" || { echo "crossings: no line '$pattern' in $deck" >&2; exit 1; }
    sed -i -E "s|$pattern|$replacement|" "$deck"
}

rm -rf "$work"
while read -r crossing base process temp vdd corner; do
    [ -n "$crossing" ] || continue
    for bench in sampler_step square_wave; do
        source=$runs/$bench/$base
        [ "$bench" = square_wave ] && source=${source}_vdd_1.32
        [ -f "$source/run.sp" ] || { echo "crossings: no $source/run.sp" >&2; exit 1; }
        folder=$work/$bench/$crossing
        mkdir -p "$folder"
        cp "$source/run.sp" "$source/cells.spice" "$spiceinit" "$folder/"
        deck=$folder/run.sp
        before=$(sed -nE 's/^\.param vdd=([0-9.]+)$/\1/p' "$deck" | head -n 1)

        change "$deck" '^\* run at .*$' "* run at $process, $vdd V, $temp C, res $corner, cap $corner, hbt $corner"
        change "$deck" '^(\.lib .*/cornerMOSlv\.lib) mos_[a-z]+$' "\\1 mos_$process"
        change "$deck" '^(\.lib .*/cornerMOShv\.lib) mos_[a-z]+$' "\\1 mos_$process"
        change "$deck" '^(\.lib .*/cornerRES\.lib) res_[a-z]+$' "\\1 res_$corner"
        change "$deck" '^(\.lib .*/cornerCAP\.lib) cap_[a-z]+$' "\\1 cap_$corner"
        change "$deck" '^(\.lib .*/cornerHBT\.lib) hbt_[a-z]+$' "\\1 hbt_$corner"
        change "$deck" '^(\.lib .*/cornerDIO\.lib) dio_[a-z]+$' "\\1 dio_$process"
        change "$deck" '^\.temp .*$' ".temp $temp"
        change "$deck" '^\.param vdd=.*$' ".param vdd=$vdd"

        # The supply and the sample pulse read {vdd}. A literal of the old supply left anywhere
        # else would run at the old value, so it stops the script.
        if [ "$before" != "$vdd" ] && grep -nE "(^|[^0-9.])${before//./\\.}([^0-9]|$)" "$deck" >&2; then
            echo "crossings: $deck still holds the supply $before V" >&2
            exit 1
        fi
    done
done <<< "$crossings"

# Runs
run() {
    cd "$1" && ngspice -b run.sp > run.log 2>&1 || { echo "crossings: ngspice failed in $1" >&2; exit 1; }
}
export -f run
status=0
find "$work" -name run.sp -printf '%h\n' | sort | xargs -P "$jobs" -I{} bash -c 'run {}' || status=1

# Figures
# A figure missing from a log prints as - and ends the script non-zero after the table.
figures() {
    local log=$1
    shift
    [ -f "$log" ] || { echo "crossings: no $log" >&2; log=/dev/null; }
    awk -v names="$*" '
        BEGIN { count = split(names, list) }
        $2 == "=" { value[$1] = $3 }
        END {
            for (i = 1; i <= count; i++) {
                if (list[i] in value) printf " %11.4f", value[list[i]]
                else { printf " %11s", "-"; missing = 1 }
            }
            exit missing
        }' "$log"
}

printf '%-13s %11s %11s %11s %11s %11s %11s %11s %11s\n' crossing alpha_250 alpha_450 alpha_650 \
    hold_err_mv oxide_max_v switch_v bootstrap_v driver_v
while read -r crossing _; do
    [ -n "$crossing" ] || continue
    step=$work/sampler_step/$crossing/run.log
    square=$work/square_wave/$crossing/run.log
    step_figures=$(figures "$step" alpha_250mv alpha_450mv alpha_650mv hold_error_mv) \
        || { echo "crossings: a figure is missing from $step" >&2; status=1; }
    square_figures=$(figures "$square" oxide_max_v oxide_switch_v oxide_bootstrap_v oxide_driver_v) \
        || { echo "crossings: a figure is missing from $square" >&2; status=1; }
    printf '%-13s%s%s\n' "$crossing" "$step_figures" "$square_figures"
done <<< "$crossings"
exit "$status"
