* supply: mean current from vdd with the 10 MHz sine at in and pulses at 50 MHz

* The bias current is drawn from vdd, so the supply's current includes it. The monitor starts
* from hold at 0.45 V, and the mean is taken over two sine periods after 200 ns.
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n 20n)
ibias vdd ibias 2u
vsource source 0 sin(0.45 0.2 10meg)
rsource source in 1k
cin in 0 10f
xdut in sample out ibias vdd 0 monitor
cload out 0 10p

.ic v(xdut.hold)=0.45

.control
set num_threads=1
tran 1n 400n
meas tran supply_mean avg i(vsupply) from=200n to=400n
let idd_ua = -1e6 * supply_mean
print idd_ua
.endc
.end
