* undersampling: THD of the reconstructed 10 MHz sine at out, and the error left on out at the read

* The benches' source of 1 kohm with 10 fF drives in with a sine from 0.25 V to 0.65 V, and out
* carries the pad's 10 pF. A second buffer follows an ideal copy of the monitor's hold into its own
* 10 pF, so that it adds no load to hold, and out minus its output is the error that the
* bootstrap's charge from follow leaves at the read (design review, R9).
* Pulses come every 1/f + 1/(256 f). The first 4 settle hold and out, since one pulse moves 0.9 of
* a step or more. The THD at out and at hold after 4 agrees with that after 128 within 0.01 dB at
* ss_cold and ff_hot and within 0.09 dB at ff_cold, where out rings longest from pulse to pulse.
* After 2 it is 0.38 dB off there. The next 256 trace one period, read 1 ns before each following
* pulse.
.param period={1/10e6 + 1/(256*10e6)}
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n {period})
ibias vdd ibias 2u
vsource source 0 sin(0.45 0.2 10meg)
rsource source in 1k
cin in 0 10f
xdut in sample out ibias vdd 0 monitor
cload out 0 10p
ecopy copy 0 xdut.hold 0 1
xreplica copy quiet quiet bias_replica vdd 0 buffer
ibias_replica vdd bias_replica 2u
creplica quiet 0 10p

.ic v(xdut.hold)=0.45

* The pulse's charge needs tighter tolerances than ngspice's default (monitor document,
* Benches).
.option reltol=1e-4 trtol=1

.control
set num_threads=1
let settling = 4
let period = 1/10e6 + 1/(256*10e6)
let first = 5e-9 + (settling + 1) * period - 1e-9
let stop = first + 255 * period + 1e-9
tran 1n $&stop 0 1n

* one read a pulse into the records
shell rm -f hold.txt out.txt
let index = 0
while index < 256
  let read = first + index * period
  meas tran held find v(xdut.hold) at=$&read
  meas tran buffered find v(out) at=$&read
  echo "$&held" >> hold.txt
  echo "$&buffered" >> out.txt
  let index = index + 1
end

* error left at the read, by level
* Pulse k samples the sine at phase 0.05 + k/256 of a period, so pulses 179, 51 and 243 of each
* period take the minimum, the maximum and the rising mid-level. Read i follows pulse settling + i.
let index_250 = (179 - settling) - 256 * floor((179 - settling) / 256)
let index_650 = (51 - settling) - 256 * floor((51 - settling) / 256)
let index_450 = (243 - settling) - 256 * floor((243 - settling) / 256)
let read_250 = first + index_250 * period
let read_650 = first + index_650 * period
let read_450 = first + index_450 * period
let left = v(out) - v(quiet)
meas tran left_250 find left at=$&read_250
meas tran left_450 find left at=$&read_450
meas tran left_650 find left at=$&read_650
meas tran level_250 find v(xdut.hold) at=$&read_250
meas tran level_450 find v(xdut.hold) at=$&read_450
meas tran level_650 find v(xdut.hold) at=$&read_650
let out_error_mv_250mv = 1000 * left_250
let out_error_mv_450mv = 1000 * left_450
let out_error_mv_650mv = 1000 * left_650

* second-order part of the error left
* The mid-level's error less the mean of the two ends is -c A^2 for an error c (x - 0.45)^2, whose
* second harmonic is c A^2 / 2 against the sine's A of 0.2 V. A linear part is a gain error and
* costs no THD.
let bow = left_450 - (left_250 + left_650) / 2
let out_error_hd2_dbc = 20 * log10((abs(bow) + 1e-12) / 2 / 0.2)
print out_error_mv_250mv out_error_mv_450mv out_error_mv_650mv out_error_hd2_dbc level_250 level_450 level_650
.endc
.end
