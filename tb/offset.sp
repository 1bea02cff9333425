* offset: out minus the source at three DC levels, averaged over the pulses after settling

* The source is the benches' 1 kohm with 10 fF at in, and pulses come every 100 ns. Each level
* starts from hold at the level, and out is averaged over the last two pulse periods, from 305 ns
* to 505 ns. The offset is out minus the source, so it holds the pedestal, the buffer's offset and
* the error that the bootstrap's charge leaves on out. Each level's figure is kept in a variable,
* since every run makes a plot of its own.
.param level = 0.25
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n 100n)
ibias vdd ibias 2u
vsource source 0 {level}
rsource source in 1k
cin in 0 10f
xdut in sample out ibias vdd 0 monitor
cload out 0 10p

.ic v(xdut.hold)={level}

* The pulse's charge needs tighter tolerances than ngspice's default (monitor document,
* Benches).
.option reltol=1e-4 trtol=1

.control
set num_threads=1

tran 1n 505n
meas tran out_250 avg v(out) from=305n to=505n
let offset = 1000 * (out_250 - 0.25)
set offset_250 = "$&offset"

alterparam level = 0.45
reset
tran 1n 505n
meas tran out_450 avg v(out) from=305n to=505n
let offset = 1000 * (out_450 - 0.45)
set offset_450 = "$&offset"

alterparam level = 0.65
reset
tran 1n 505n
meas tran out_650 avg v(out) from=305n to=505n
let offset = 1000 * (out_650 - 0.65)
set offset_650 = "$&offset"

* largest magnitude of the three levels, with its sign
let offset_mv_250mv = $offset_250
let offset_mv_450mv = $offset_450
let offset_mv_650mv = $offset_650
let offset_mv = offset_mv_250mv
if abs(offset_mv_450mv) > abs(offset_mv)
  let offset_mv = offset_mv_450mv
end
if abs(offset_mv_650mv) > abs(offset_mv)
  let offset_mv = offset_mv_650mv
end
print offset_mv offset_mv_250mv offset_mv_450mv offset_mv_650mv
.endc
.end
