#!/bin/bash
# The buffer's candidates at schematic level: tail, loop, input capacitance and recovery of out
# Usage: study/buffer_candidates.sh [CORNERS] [JOBS], from the project's root after signoff run
# signoff/monitor.toml, whose decks give each corner's models. CORNERS defaults to ss_cold.
set -euo pipefail
corners=${1:-ss_cold}
jobs=${2:-2}
runs=build/signoff/monitor/spec/buffer_static
work=build/study/buffer_candidates
spiceinit=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
candidates="landed deep pmos sized"
export PDK=ihp-sg13g2

[ -f "$spiceinit" ] || { echo "buffer_candidates: no kit .spiceinit at '$spiceinit', check PDK_ROOT" >&2; exit 1; }
[ -f build/spice/buffer.spice ] || { echo "buffer_candidates: no build/spice/buffer.spice, run make views" >&2; exit 1; }
for corner in $corners; do
    [ -f "$runs/$corner/run.sp" ] || { echo "buffer_candidates: no $runs/$corner/run.sp" >&2; exit 1; }
done

# Decks
# Each level has three followers with 10 pF: one with the loop broken between out and minus for
# the loop gain, one driven from an ac source at plus for the input capacitance, and one whose
# out gives 201 fC in 0.5 ns every sample period, the largest draw of design review R14. The
# landed and deep candidates' tail is an nmos to ground, the others' a pmos from vdd.
deck() {
    local corner=$1 cell=$2 tail=$3
    sed -n '1,11p' "$runs/$corner/run.sp" | sed 's/^\.include cells.spice$//'
    echo ".include cell.spice"
    echo "vsupply vdd 0 {vdd}"
    for level in 250 450 650; do
        volts=0.$level
        cat <<DECK
vplus_$level plus_$level 0 $volts
ibias_$level vdd ibias_$level 2u
xloop_$level plus_$level minus_$level out_$level ibias_$level vdd 0 buffer
vinject_$level minus_$level out_$level dc 0 ac 1
cload_$level out_$level 0 10p
vinput_$level input_$level 0 $volts ac 1
ibias_input_$level vdd ibias_input_$level 2u
xinput_$level input_$level follow_$level follow_$level ibias_input_$level vdd 0 buffer
cinput_$level follow_$level 0 10p
vdrawn_$level drawn_in_$level 0 $volts
ibias_drawn_$level vdd ibias_drawn_$level 2u
xdrawn_$level drawn_in_$level drawn_$level drawn_$level ibias_drawn_$level vdd 0 buffer
cdrawn_$level drawn_$level 0 10p
idraw_$level drawn_$level 0 pulse(0 402u 10n 1p 1p 0.5n 100.390625n)
DECK
    done
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    for level in 250 450 650; do
        if [ "$tail" = nmos ]; then
            echo "let tail_vds_mv_$level = 1000 * v(xloop_$level.tail)"
        else
            echo "let tail_vds_mv_$level = 1000 * (v(vdd) - v(xloop_$level.tail))"
        fi
    done
    echo "let supply_ua = -i(vsupply) / 9 * 1e6 - 2"
    echo "print tail_vds_mv_250 tail_vds_mv_450 tail_vds_mv_650 supply_ua"
    echo "ac dec 40 1k 2g"
    for level in 250 450 650; do
        cat <<DECK
let loop_db_$level = db(-v(out_$level) / v(minus_$level))
meas ac loop_mhz_$level when loop_db_$level=0 fall=1
let input_ff_$level = 1e15 * imag(-i(vinput_$level)) / (2 * pi * frequency)
meas ac cin_1meg_ff_$level find input_ff_$level at=1meg
meas ac cin_1g_ff_$level find input_ff_$level at=1g
DECK
    done
    echo "tran 0.05n 815n"
    for level in 250 450 650; do
        cat <<DECK
meas tran quiet_$level find v(drawn_$level) at=9n
meas tran left_$level find v(drawn_$level) at=812.7n
let recovery_mv_$level = 1000 * (left_$level - quiet_$level)
DECK
    done
    echo "let bow = recovery_mv_450 - (recovery_mv_250 + recovery_mv_650) / 2"
    echo "let recovery_hd2_dbc = 20 * log10((abs(bow) + 1e-12) / 1000 / 2 / 0.2)"
    echo "print recovery_mv_250 recovery_mv_450 recovery_mv_650 recovery_hd2_dbc"
    echo ".endc"
    echo ".end"
}
rm -rf "$work"
for corner in $corners; do
    for candidate in $candidates; do
        folder=$work/$corner/$candidate
        mkdir -p "$folder"
        cp "$spiceinit" "$folder/"
        case $candidate in
            sized) cp build/spice/buffer.spice "$folder/cell.spice" ;;
            *) cp "study/buffer_candidates/$candidate.spice" "$folder/cell.spice" ;;
        esac
        case $candidate in
            landed|deep) tail=nmos ;;
            *) tail=pmos ;;
        esac
        deck "$corner" cell.spice "$tail" > "$folder/run.sp"
    done
done

# Runs
run() {
    cd "$1" && ngspice -b run.sp > run.log 2>&1
}
export -f run
find "$work" -name run.sp -printf '%h\n' | sort | xargs -P "$jobs" -I{} bash -c 'run {}'

# Figures
# A figure missing from a log, or a log with an error, ends the script non-zero after the table.
status=0
figures="tail_vds_mv_250 tail_vds_mv_650 loop_mhz_250 loop_mhz_450 loop_mhz_650 cin_1meg_ff_450 cin_1meg_ff_650 cin_1g_ff_450 recovery_mv_250 recovery_mv_450 recovery_mv_650 recovery_hd2_dbc supply_ua"
printf '%-8s %-7s' corner cell
for figure in $figures; do printf ' %s' "$figure"; done
printf '\n'
for corner in $corners; do
    for candidate in $candidates; do
        log=$work/$corner/$candidate/run.log
        if grep -q -i '^error\|failed' "$log"; then
            echo "buffer_candidates: $log has an error" >&2
            status=1
        fi
        printf '%-8s %-7s' "$corner" "$candidate"
        for figure in $figures; do
            value=$(awk -v name="$figure" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$log")
            if [ -z "$value" ]; then
                echo "buffer_candidates: no $figure in $log" >&2
                status=1
                value=-
            fi
            printf ' %s' "$value"
        done
        printf '\n'
    done
done
exit $status
