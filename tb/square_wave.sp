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
