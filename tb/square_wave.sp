* square_wave: largest gate-oxide voltage in the sampler on a full-range square wave

* A 10 MHz square wave from 0.25 V to 0.65 V with 0.3 ns edges drives in through the benches'
* source of 1 kohm with 10 fF. Its sign-off row sets vdd to 1.32 V at every corner, because the
* oxide is judged at the highest supply. follow copies hold through a slew-limited follower of 1 V/us, the
* slowest that the buffer may be, and 42 fF at hold stands for the buffer's input.
* Pulses come every 1/f + 1/(256 f), so 256 of them trace one period after 3 us of settling.
.param period={1/10e6 + 1/(256*10e6)}
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n {period})
vsource source 0 pulse(0.65 0.25 12.9n 0.3n 0.3n 49.7n 100n)
rsource source in 1k
cin in 0 10f
xdut in sample follow hold vdd 0 sampler
cbuffer hold 0 42f

* follower: a tanh-limited current into 1 pF gives 1 V/us and a 50 ns small-signal time constant
bfollow 0 follow i = 1u * tanh((v(hold) - v(follow)) / 50m)
cfollow follow 0 1p
.ic v(hold)=0.45 v(follow)=0.45

* The pulse's charge needs tighter tolerances than ngspice's default (monitor document,
* Benches).
.option reltol=1e-4 trtol=1

.control
set num_threads=1
let period = 1/10e6 + 1/(256*10e6)
let settle = 5e-9 + 30 * period
let stop = settle + 256 * period
tran 0.1n $&stop

* gate to source and gate to drain of every transistor after settling, by cell
let oxide_switch_v = 0
let oxide_bootstrap_v = 0
let oxide_driver_v = 0
let across = abs(v(xdut.gate_n) - v(in))
meas tran pair_0 max across from=$&settle to=$&stop
if pair_0 > oxide_switch_v
  let oxide_switch_v = pair_0
end
let across = abs(v(xdut.gate_n) - v(hold))
meas tran pair_1 max across from=$&settle to=$&stop
if pair_1 > oxide_switch_v
  let oxide_switch_v = pair_1
end
let across = abs(v(xdut.gate_p) - v(in))
meas tran pair_2 max across from=$&settle to=$&stop
if pair_2 > oxide_switch_v
  let oxide_switch_v = pair_2
end
let across = abs(v(xdut.gate_p) - v(hold))
meas tran pair_3 max across from=$&settle to=$&stop
if pair_3 > oxide_switch_v
  let oxide_switch_v = pair_3
end
let across = abs(v(xdut.gate_n) - v(xdut.xbootstrap.boost))
meas tran pair_4 max across from=$&settle to=$&stop
if pair_4 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_4
end
let across = abs(v(xdut.gate_n) - v(vdd))
meas tran pair_5 max across from=$&settle to=$&stop
if pair_5 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_5
end
let across = abs(v(xdut.reset) - v(xdut.xbootstrap.base))
meas tran pair_6 max across from=$&settle to=$&stop
if pair_6 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_6
end
let across = abs(v(xdut.reset) - 0)
meas tran pair_7 max across from=$&settle to=$&stop
if pair_7 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_7
end
let across = abs(v(xdut.gate_n) - v(follow))
meas tran pair_8 max across from=$&settle to=$&stop
if pair_8 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_8
end
let across = abs(v(xdut.gate_n) - v(xdut.xbootstrap.base))
meas tran pair_9 max across from=$&settle to=$&stop
if pair_9 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_9
end
let across = abs(v(xdut.xbootstrap.control) - v(xdut.gate_n))
meas tran pair_10 max across from=$&settle to=$&stop
if pair_10 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_10
end
let across = abs(v(xdut.xbootstrap.control) - v(xdut.xbootstrap.boost))
meas tran pair_11 max across from=$&settle to=$&stop
if pair_11 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_11
end
let across = abs(v(xdut.phi) - v(xdut.xbootstrap.control))
meas tran pair_12 max across from=$&settle to=$&stop
if pair_12 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_12
end
let across = abs(v(xdut.phi) - v(xdut.xbootstrap.base))
meas tran pair_13 max across from=$&settle to=$&stop
if pair_13 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_13
end
let across = abs(v(xdut.phi) - v(vdd))
meas tran pair_14 max across from=$&settle to=$&stop
if pair_14 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_14
end
let across = abs(v(vdd) - v(xdut.gate_n))
meas tran pair_15 max across from=$&settle to=$&stop
if pair_15 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_15
end
let across = abs(v(vdd) - v(xdut.xbootstrap.cascode))
meas tran pair_16 max across from=$&settle to=$&stop
if pair_16 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_16
end
let across = abs(v(xdut.reset) - v(xdut.xbootstrap.cascode))
meas tran pair_17 max across from=$&settle to=$&stop
if pair_17 > oxide_bootstrap_v
  let oxide_bootstrap_v = pair_17
end
let across = abs(v(sample) - v(xdut.xdriver.sample_b))
meas tran pair_18 max across from=$&settle to=$&stop
if pair_18 > oxide_driver_v
  let oxide_driver_v = pair_18
end
let across = abs(v(sample) - 0)
meas tran pair_19 max across from=$&settle to=$&stop
if pair_19 > oxide_driver_v
  let oxide_driver_v = pair_19
end
let across = abs(v(sample) - v(vdd))
meas tran pair_20 max across from=$&settle to=$&stop
if pair_20 > oxide_driver_v
  let oxide_driver_v = pair_20
end
let across = abs(v(xdut.xdriver.sample_b) - v(xdut.phi))
meas tran pair_21 max across from=$&settle to=$&stop
if pair_21 > oxide_driver_v
  let oxide_driver_v = pair_21
end
let across = abs(v(xdut.xdriver.sample_b) - 0)
meas tran pair_22 max across from=$&settle to=$&stop
if pair_22 > oxide_driver_v
  let oxide_driver_v = pair_22
end
let across = abs(v(xdut.xdriver.sample_b) - v(vdd))
meas tran pair_23 max across from=$&settle to=$&stop
if pair_23 > oxide_driver_v
  let oxide_driver_v = pair_23
end
let across = abs(v(xdut.phi) - v(xdut.xdriver.phi_b))
meas tran pair_24 max across from=$&settle to=$&stop
if pair_24 > oxide_driver_v
  let oxide_driver_v = pair_24
end
let across = abs(v(xdut.phi) - 0)
meas tran pair_25 max across from=$&settle to=$&stop
if pair_25 > oxide_driver_v
  let oxide_driver_v = pair_25
end
let across = abs(v(xdut.xdriver.phi_b) - v(xdut.xdriver.late))
meas tran pair_26 max across from=$&settle to=$&stop
if pair_26 > oxide_driver_v
  let oxide_driver_v = pair_26
end
let across = abs(v(xdut.xdriver.phi_b) - 0)
meas tran pair_27 max across from=$&settle to=$&stop
if pair_27 > oxide_driver_v
  let oxide_driver_v = pair_27
end
let across = abs(v(xdut.xdriver.phi_b) - v(vdd))
meas tran pair_28 max across from=$&settle to=$&stop
if pair_28 > oxide_driver_v
  let oxide_driver_v = pair_28
end
let across = abs(v(xdut.xdriver.late) - 0)
meas tran pair_29 max across from=$&settle to=$&stop
if pair_29 > oxide_driver_v
  let oxide_driver_v = pair_29
end
let across = abs(v(xdut.xdriver.late) - v(vdd))
meas tran pair_30 max across from=$&settle to=$&stop
if pair_30 > oxide_driver_v
  let oxide_driver_v = pair_30
end
let across = abs(v(xdut.phi) - v(xdut.reset))
meas tran pair_31 max across from=$&settle to=$&stop
if pair_31 > oxide_driver_v
  let oxide_driver_v = pair_31
end
let across = abs(v(xdut.phi) - v(xdut.xdriver.nor))
meas tran pair_32 max across from=$&settle to=$&stop
if pair_32 > oxide_driver_v
  let oxide_driver_v = pair_32
end
let across = abs(v(xdut.xdriver.late) - v(xdut.reset))
meas tran pair_33 max across from=$&settle to=$&stop
if pair_33 > oxide_driver_v
  let oxide_driver_v = pair_33
end
let across = abs(v(xdut.xdriver.late) - v(xdut.xdriver.nor))
meas tran pair_34 max across from=$&settle to=$&stop
if pair_34 > oxide_driver_v
  let oxide_driver_v = pair_34
end
let across = abs(v(xdut.reset) - v(xdut.xdriver.reset_b))
meas tran pair_35 max across from=$&settle to=$&stop
if pair_35 > oxide_driver_v
  let oxide_driver_v = pair_35
end
let across = abs(v(xdut.reset) - v(vdd))
meas tran pair_36 max across from=$&settle to=$&stop
if pair_36 > oxide_driver_v
  let oxide_driver_v = pair_36
end
let across = abs(v(xdut.xdriver.reset_b) - v(xdut.gate_p))
meas tran pair_37 max across from=$&settle to=$&stop
if pair_37 > oxide_driver_v
  let oxide_driver_v = pair_37
end
let across = abs(v(xdut.xdriver.reset_b) - 0)
meas tran pair_38 max across from=$&settle to=$&stop
if pair_38 > oxide_driver_v
  let oxide_driver_v = pair_38
end
let across = abs(v(xdut.xdriver.reset_b) - v(vdd))
meas tran pair_39 max across from=$&settle to=$&stop
if pair_39 > oxide_driver_v
  let oxide_driver_v = pair_39
end

* base below ground, and every driver node above vdd and below ground, after settling
meas tran base_low min v(xdut.xbootstrap.base) from=$&settle to=$&stop
let base_dip_mv = -1000 * base_low
let driver_overshoot_mv = -1000
let driver_undershoot_mv = -1000
let past = v(xdut.xdriver.sample_b) - v(vdd)
meas tran high_sample_b max past from=$&settle to=$&stop
meas tran low_sample_b min v(xdut.xdriver.sample_b) from=$&settle to=$&stop
let overshoot_mv_sample_b = 1000 * high_sample_b
let undershoot_mv_sample_b = -1000 * low_sample_b
if overshoot_mv_sample_b > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_sample_b
end
if undershoot_mv_sample_b > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_sample_b
end
let past = v(xdut.phi) - v(vdd)
meas tran high_phi max past from=$&settle to=$&stop
meas tran low_phi min v(xdut.phi) from=$&settle to=$&stop
let overshoot_mv_phi = 1000 * high_phi
let undershoot_mv_phi = -1000 * low_phi
if overshoot_mv_phi > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_phi
end
if undershoot_mv_phi > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_phi
end
let past = v(xdut.xdriver.phi_b) - v(vdd)
meas tran high_phi_b max past from=$&settle to=$&stop
meas tran low_phi_b min v(xdut.xdriver.phi_b) from=$&settle to=$&stop
let overshoot_mv_phi_b = 1000 * high_phi_b
let undershoot_mv_phi_b = -1000 * low_phi_b
if overshoot_mv_phi_b > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_phi_b
end
if undershoot_mv_phi_b > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_phi_b
end
let past = v(xdut.xdriver.late) - v(vdd)
meas tran high_late max past from=$&settle to=$&stop
meas tran low_late min v(xdut.xdriver.late) from=$&settle to=$&stop
let overshoot_mv_late = 1000 * high_late
let undershoot_mv_late = -1000 * low_late
if overshoot_mv_late > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_late
end
if undershoot_mv_late > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_late
end
let past = v(xdut.xdriver.nor) - v(vdd)
meas tran high_nor max past from=$&settle to=$&stop
meas tran low_nor min v(xdut.xdriver.nor) from=$&settle to=$&stop
let overshoot_mv_nor = 1000 * high_nor
let undershoot_mv_nor = -1000 * low_nor
if overshoot_mv_nor > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_nor
end
if undershoot_mv_nor > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_nor
end
let past = v(xdut.reset) - v(vdd)
meas tran high_reset max past from=$&settle to=$&stop
meas tran low_reset min v(xdut.reset) from=$&settle to=$&stop
let overshoot_mv_reset = 1000 * high_reset
let undershoot_mv_reset = -1000 * low_reset
if overshoot_mv_reset > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_reset
end
if undershoot_mv_reset > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_reset
end
let past = v(xdut.xdriver.reset_b) - v(vdd)
meas tran high_reset_b max past from=$&settle to=$&stop
meas tran low_reset_b min v(xdut.xdriver.reset_b) from=$&settle to=$&stop
let overshoot_mv_reset_b = 1000 * high_reset_b
let undershoot_mv_reset_b = -1000 * low_reset_b
if overshoot_mv_reset_b > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_reset_b
end
if undershoot_mv_reset_b > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_reset_b
end
let past = v(xdut.gate_p) - v(vdd)
meas tran high_gate_p max past from=$&settle to=$&stop
meas tran low_gate_p min v(xdut.gate_p) from=$&settle to=$&stop
let overshoot_mv_gate_p = 1000 * high_gate_p
let undershoot_mv_gate_p = -1000 * low_gate_p
if overshoot_mv_gate_p > driver_overshoot_mv
  let driver_overshoot_mv = overshoot_mv_gate_p
end
if undershoot_mv_gate_p > driver_undershoot_mv
  let driver_undershoot_mv = undershoot_mv_gate_p
end
print base_dip_mv driver_overshoot_mv driver_undershoot_mv overshoot_mv_sample_b overshoot_mv_phi overshoot_mv_phi_b overshoot_mv_late overshoot_mv_nor overshoot_mv_reset overshoot_mv_reset_b overshoot_mv_gate_p
print undershoot_mv_sample_b undershoot_mv_phi undershoot_mv_phi_b undershoot_mv_late undershoot_mv_nor undershoot_mv_reset undershoot_mv_reset_b undershoot_mv_gate_p

* worst of the three cells
let oxide_max_v = oxide_switch_v
if oxide_bootstrap_v > oxide_max_v
  let oxide_max_v = oxide_bootstrap_v
end
if oxide_driver_v > oxide_max_v
  let oxide_max_v = oxide_driver_v
end
print oxide_max_v oxide_switch_v oxide_bootstrap_v oxide_driver_v
.endc
.end
