#!/bin/bash
# sampler_step and sampler_thd again with follow on an ideal copy of hold, from sign-off's runs
# Usage: study/ideal_follow.sh [JOBS], from the project's root after signoff run signoff/monitor.toml
set -euo pipefail
jobs=${1:-2}
runs=build/signoff/monitor/spec
work=build/study/ideal_follow
sarprobe=target/release/sarprobe
corners="tt ss_cold ss_hot ff_cold ff_hot"
spiceinit=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2

[ -f "$spiceinit" ] || { echo "ideal_follow: no kit .spiceinit at '$spiceinit', check PDK_ROOT" >&2; exit 1; }
[ -x "$sarprobe" ] || { echo "ideal_follow: $sarprobe is not built" >&2; exit 1; }
for bench in sampler_step sampler_thd; do
    for corner in $corners; do
        [ -f "$runs/$bench/$corner/run.sp" ] || { echo "ideal_follow: no $runs/$bench/$corner/run.sp" >&2; exit 1; }
    done
done

# Decks with the buffer on follow replaced
# Each buffer that drives a sampler's follow becomes a unity copy of hold, with 42 fF on hold for
# the buffer's input as in sampler_dc. Its bias source goes too, since its node would float.
# The replica buffer of sampler_thd stays, and its out_error figures mean nothing here.
rm -rf "$work"
for bench in sampler_step sampler_thd; do
    for corner in $corners; do
        folder=$work/$bench/$corner
        mkdir -p "$folder"
        cp "$runs/$bench/$corner/cells.spice" "$spiceinit" "$folder/"
        sed -E \
            -e 's/^xbuffer(_?[a-z0-9_]*) ([a-z0-9_]+) ([a-z0-9_]+) [a-z0-9_]+ [a-z0-9_]+ vdd 0 buffer$/efollow\1 \3 0 \2 0 1\ncbuffer\1 \2 0 42f/' \
            -e '/^ibias(_step)?(_[0-9]+)? /d' \
            "$runs/$bench/$corner/run.sp" > "$folder/run.sp"
        if grep -q '^xbuffer' "$folder/run.sp"; then
            echo "ideal_follow: a buffer on follow is left in $folder/run.sp" >&2
            exit 1
        fi
    done
done

# Runs
run() {
    cd "$1" && ngspice -b run.sp > run.log 2>&1
}
export -f run
find "$work" -name run.sp -printf '%h\n' | sort | xargs -P "$jobs" -I{} bash -c 'run {}'

# Figures
# out is the unity copy of hold here, so only the hold record is read. A corner whose record is
# not coherent prints no THD, and the script ends non-zero after the table.
status=0
printf '%-8s %9s %9s %9s %12s %10s\n' corner alpha_250 alpha_450 alpha_650 fundamental hold_thd
for corner in $corners; do
    step=$work/sampler_step/$corner/run.log
    alphas=$(for level in 250 450 650; do
        awk -v name="alpha_${level}mv" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$step" \
            || { echo "ideal_follow: no alpha_${level}mv in $step" >&2; exit 1; }
    done)
    if figures=$("$sarprobe" fft "$work/sampler_thd/$corner/hold.txt" --periods 1); then
        fundamental=$(awk '$1 == "fundamental_mv" { print $3 }' <<< "$figures")
        thd=$(awk '$1 == "thd_dbc" { print $3 }' <<< "$figures")
    else
        fundamental=-
        thd=-
        status=1
    fi
    printf '%-8s %9.3f %9.3f %9.3f %12s %10s\n' "$corner" $alphas "$fundamental" "$thd"
done
exit "$status"
