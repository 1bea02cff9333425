#!/bin/bash
# The schematic sampler with the committed wiring in ngspice, for the gate model's cross-check
# Usage: study/gate_model.sh [JOBS] [RUNS], from the project's root after make views, where RUNS
# is a sign-off run's spec folder (build/signoff/monitor/spec), whose decks give each corner's
# model sections
set -euo pipefail
jobs=${1:-2}
runs=${2:-build/signoff/monitor/spec}
netlist=build/spice/sampler.spice
wiring=src/blocks/sampler.wiring
work=build/study/gate_model
corners="tt ss_cold ss_hot ff_cold ff_hot"
spiceinit=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2

[ -f "$spiceinit" ] || { echo "gate_model: no kit .spiceinit at '$spiceinit', check PDK_ROOT" >&2; exit 1; }
[ -f "$netlist" ] || { echo "gate_model: no $netlist, run make views" >&2; exit 1; }
[ -f "$wiring" ] || { echo "gate_model: no $wiring" >&2; exit 1; }
for corner in $corners; do
    [ -f "$runs/sampler_dc/$corner/run.sp" ] || { echo "gate_model: no $runs/sampler_dc/$corner/run.sp" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# Flat sampler
# The three cells are flattened into the sampler, an inner net taking Magic's name
# x<instance>_<net>, so that every pair of the wiring file lands on its net as a capacitor.
python3 - "$netlist" "$wiring" > "$work/sampler_flat.spice" <<'EOP'
import sys
netlist, wiring = sys.argv[1], sys.argv[2]
cells, order, current = {}, [], None
for line in open(netlist):
    words = line.split()
    if not words or words[0].startswith('*'):
        continue
    if words[0].lower() == '.subckt':
        current = words[1]
        cells[current] = (words[2:], [])
        order.append(current)
    elif words[0].lower() == '.ends':
        current = None
    elif current:
        cells[current][1].append(words)
terminals = {'sg13_lv_nmos': 4, 'sg13_lv_pmos': 4, 'cap_cmim': 2, 'ntap1': 2, 'ptap1': 2}
ports, lines = cells['sampler']
print('* sampler, flat, with the wiring of ' + wiring)
print('.subckt sampler ' + ' '.join(ports))
nets = set(ports)
def device(words, rename, prefix):
    model = next((word for word in words[1:] if word in terminals), None)
    if model is None or words.index(model) != 1 + terminals[model]:
        sys.exit('gate_model: cannot read ' + ' '.join(words))
    nodes = [rename(node) for node in words[1:1 + terminals[model]]]
    nets.update(nodes)
    print(' '.join([prefix + words[0]] + nodes + words[1 + terminals[model]:]))
for words in lines:
    cell = words[-1]
    if cell in cells:
        instance = words[0].lower()
        outer = dict(zip(cells[cell][0], words[1:-1]))
        rename = lambda net: outer.get(net, instance + '_' + net)
        for inner in cells[cell][1]:
            device(inner, rename, instance + '_')
    else:
        device(words, lambda net: net, '')
for number, line in enumerate(list(open(wiring))[1:]):
    a, b, value = line.split()
    for net in (a, b):
        if net not in nets:
            sys.exit('gate_model: the wiring names ' + net + ', which the netlist does not have')
    print('Cw%d %s %s %s' % (number, a, b, value))
print('.ends sampler')
EOP

# The kit's MOS default to pre_layout=1, whose longer overlap stands in for wiring that is not
# drawn yet, and which the lookup tables were swept with. Magic's extraction sets pre_layout=0
# and adds the wiring itself. The second copy of the sampler has pre_layout=0 on every MOS.
sed -E 's/^(x[a-z]+_XM[A-Z0-9]+ .* sg13_lv_[np]mos .*)$/\1 pre_layout=0/' \
    "$work/sampler_flat.spice" > "$work/sampler_layout.spice"
[ "$(grep -c 'pre_layout=0' "$work/sampler_layout.spice")" -eq "$(grep -cE 'sg13_lv_[np]mos' "$work/sampler_flat.spice")" ] \
    || { echo "gate_model: not every MOS of the sampler has pre_layout=0" >&2; exit 1; }

# Decks
# The gate deck holds in and follow at 0.45 V and reads one pulse as sampler_dc reads its last
# one. The DC deck is sampler_dc itself on the flat schematic.
header() {
    sed -n '/^\.include cells\.spice$/q;p' "$runs/sampler_dc/$1/run.sp"
    echo ".include ../../../$2.spice"
}
for variant in flat layout; do
for corner in $corners; do
    for deck in gate dc; do
        mkdir -p "$work/$variant/$corner/$deck"
        cp "$spiceinit" "$work/$variant/$corner/$deck/"
    done
    {
        header "$corner" "sampler_$variant"
        cat <<'EOD'
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n 100n)
vin in 0 0.45
vfollow follow 0 0.45
xdut in sample follow hold vdd 0 sampler
cbuffer hold 0 42f
.ic v(hold)=0.45
.control
set num_threads=1
tran 1p 7n 0 2p
let supply = v(vdd)[0]
let gate_in = v(xdut.gate_n) - v(in)
meas tran gate_boost_v max gate_in from=5n to=6n
meas tran gate_top max v(xdut.gate_n) from=5n to=6n
let low = 0.1 * gate_top
let high = 0.9 * gate_top
let half = 0.5 * gate_top
meas tran boost_rise trig v(xdut.gate_n) val=$&low rise=1 td=5n targ v(xdut.gate_n) val=$&high rise=1 td=5n
let boost_rise_ps = 1e12 * boost_rise
meas tran nmos_off when v(xdut.gate_n)=$&half fall=1 td=5n
let p_half = 0.5 * supply
let p_low = 0.1 * supply
let p_high = 0.9 * supply
meas tran pmos_off when v(xdut.gate_p)=$&p_half rise=1 td=5.5n
meas tran pmos_rise trig v(xdut.gate_p) val=$&p_low rise=1 td=5.5n targ v(xdut.gate_p) val=$&p_high rise=1 td=5.5n
let turn_off_skew_ps = 1e12 * (nmos_off - pmos_off)
let pmos_rise_ps = 1e12 * pmos_rise
print gate_boost_v boost_rise_ps turn_off_skew_ps pmos_rise_ps
.endc
.end
EOD
    } > "$work/$variant/$corner/gate/run.sp"
    {
        header "$corner" "sampler_$variant"
        sed -n '/^vsupply /,$p' tb/sampler_dc.sp
    } > "$work/$variant/$corner/dc/run.sp"
done
done

# Runs
run() {
    cd "$1" && ngspice -b run.sp > run.log 2>&1
}
export -f run
find "$work" -name run.sp -printf '%h\n' | sort | xargs -P "$jobs" -I{} bash -c 'run {}'

# Figures
for variant in flat layout; do
    for corner in $corners; do
        for deck in gate dc; do
            log=$work/$variant/$corner/$deck/run.log
            if grep -qiE '^error|no such vector|failed' "$log"; then
                echo "gate_model: $log has an error" >&2
                exit 1
            fi
        done
        echo "$variant $corner gate: $(grep -E '^(gate_boost_v|boost_rise_ps|turn_off_skew_ps|pmos_rise_ps) =' "$work/$variant/$corner/gate/run.log" | tr -s ' ' | tr '\n' ' ')"
        echo "$variant $corner dc: $(grep -E '^(gate_boost_v|boost_rise_ps|kickback_mv|feedthrough_db)_[0-9]+mv =' "$work/$variant/$corner/dc/run.log" | tr -s ' ' | tr '\n' ' ')"
    done
done
