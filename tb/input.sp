* input: capacitance into in with sample low, at three DC levels

* in is driven directly, and the capacitance is the imaginary part of its current at 10 MHz.
* Each level's figure is kept in a variable, since every ac run makes a plot of its own.
vsupply vdd 0 {vdd}
vsample sample 0 0
ibias vdd ibias 2u
vin in 0 dc 0.45 ac 1
xdut in sample out ibias vdd 0 monitor
cload out 0 10p

.control
set num_threads=1

alter vin dc = 0.25
ac lin 1 10meg 10meg
let cin = -1e15 * imag(i(vin)) / (2 * pi * 10e6)
set cin_250 = "$&cin"

alter vin dc = 0.45
ac lin 1 10meg 10meg
let cin = -1e15 * imag(i(vin)) / (2 * pi * 10e6)
set cin_450 = "$&cin"

alter vin dc = 0.65
ac lin 1 10meg 10meg
let cin = -1e15 * imag(i(vin)) / (2 * pi * 10e6)
set cin_650 = "$&cin"

* largest of the three levels
let cin_ff_250mv = $cin_250
let cin_ff_450mv = $cin_450
let cin_ff_650mv = $cin_650
let cin_ff = cin_ff_250mv
if cin_ff_450mv > cin_ff
  let cin_ff = cin_ff_450mv
end
if cin_ff_650mv > cin_ff
  let cin_ff = cin_ff_650mv
end
print cin_ff cin_ff_250mv cin_ff_450mv cin_ff_650mv
.endc
.end
