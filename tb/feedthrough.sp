* feedthrough: pulse feedthrough to hold and out, and kickback into in, at three DC levels

* One monitor for each level, fed through the benches' source of 1 kohm with 10 fF at in, with
* the pad's 10 pF on out. Pulses come every 100 ns, and each hold starts at its level.
* The window is the period from 307 ns to 407 ns. It starts and ends 2 ns after a pulse, so that
* both gates have settled at ss_cold at either end, and it holds the pulse at 405 ns. The sampler's
* bench reads only until 1 ns after the pulse starts. Feedthrough is the peak-to-peak excursion of
* hold or out over the window against vdd. Kickback is the largest excursion of in from its level
* from 405 ns to 407 ns, the pulse and its edges.
* The four pulses before the window settle the loop from out through follow back to hold, which
* rings from pulse to pulse at ff_cold. The worst level of each figure is then within 0.05 dB of
* its value two pulses later at every corner. Out at 0.25 V at ss_cold still creeps by 0.2 dB, as
* the buffer settles slowly there.
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n 100n)

vsource_250 source_250 0 0.25
rsource_250 source_250 in_250 1k
cin_250 in_250 0 10f
xdut_250 in_250 sample out_250 ibias_250 vdd 0 monitor
ibias_250 vdd ibias_250 2u
cload_250 out_250 0 10p

vsource_450 source_450 0 0.45
rsource_450 source_450 in_450 1k
cin_450 in_450 0 10f
xdut_450 in_450 sample out_450 ibias_450 vdd 0 monitor
ibias_450 vdd ibias_450 2u
cload_450 out_450 0 10p

vsource_650 source_650 0 0.65
rsource_650 source_650 in_650 1k
cin_650 in_650 0 10f
xdut_650 in_650 sample out_650 ibias_650 vdd 0 monitor
ibias_650 vdd ibias_650 2u
cload_650 out_650 0 10p

.ic v(xdut_250.hold)=0.25 v(xdut_450.hold)=0.45 v(xdut_650.hold)=0.65

* The pulse's charge needs tighter tolerances than ngspice's default (monitor document,
* Benches).
.option reltol=1e-4 trtol=1

.control
set num_threads=1
tran 0.1n 407n 0 1n

* supply and levels at the window's end
* A measure of pp, max or min over a window past the run's end does not fail but reads what
* lies inside, so these reads with at= fail the run instead when it stops short of the window.
meas tran supply find v(vdd) at=407n
meas tran level_250 find v(source_250) at=407n
meas tran level_450 find v(source_450) at=407n
meas tran level_650 find v(source_650) at=407n

* 0.25 V
meas tran hold_pp_250 pp v(xdut_250.hold) from=307n to=407n
meas tran out_pp_250 pp v(out_250) from=307n to=407n
meas tran in_high_250 max v(in_250) from=405n to=407n
meas tran in_low_250 min v(in_250) from=405n to=407n
let feedthrough_db_250mv = 20 * log10(hold_pp_250 / supply)
let out_feedthrough_db_250mv = 20 * log10(out_pp_250 / supply)
let kickback_mv_250mv = 1000 * (in_high_250 - level_250)
if level_250 - in_low_250 > in_high_250 - level_250
  let kickback_mv_250mv = 1000 * (level_250 - in_low_250)
end

* 0.45 V
meas tran hold_pp_450 pp v(xdut_450.hold) from=307n to=407n
meas tran out_pp_450 pp v(out_450) from=307n to=407n
meas tran in_high_450 max v(in_450) from=405n to=407n
meas tran in_low_450 min v(in_450) from=405n to=407n
let feedthrough_db_450mv = 20 * log10(hold_pp_450 / supply)
let out_feedthrough_db_450mv = 20 * log10(out_pp_450 / supply)
let kickback_mv_450mv = 1000 * (in_high_450 - level_450)
if level_450 - in_low_450 > in_high_450 - level_450
  let kickback_mv_450mv = 1000 * (level_450 - in_low_450)
end

* 0.65 V
meas tran hold_pp_650 pp v(xdut_650.hold) from=307n to=407n
meas tran out_pp_650 pp v(out_650) from=307n to=407n
meas tran in_high_650 max v(in_650) from=405n to=407n
meas tran in_low_650 min v(in_650) from=405n to=407n
let feedthrough_db_650mv = 20 * log10(hold_pp_650 / supply)
let out_feedthrough_db_650mv = 20 * log10(out_pp_650 / supply)
let kickback_mv_650mv = 1000 * (in_high_650 - level_650)
if level_650 - in_low_650 > in_high_650 - level_650
  let kickback_mv_650mv = 1000 * (level_650 - in_low_650)
end

* worst of the three levels
let feedthrough_db = feedthrough_db_250mv
let out_feedthrough_db = out_feedthrough_db_250mv
let kickback_mv = kickback_mv_250mv
if feedthrough_db_450mv > feedthrough_db
  let feedthrough_db = feedthrough_db_450mv
end
if out_feedthrough_db_450mv > out_feedthrough_db
  let out_feedthrough_db = out_feedthrough_db_450mv
end
if kickback_mv_450mv > kickback_mv
  let kickback_mv = kickback_mv_450mv
end
if feedthrough_db_650mv > feedthrough_db
  let feedthrough_db = feedthrough_db_650mv
end
if out_feedthrough_db_650mv > out_feedthrough_db
  let out_feedthrough_db = out_feedthrough_db_650mv
end
if kickback_mv_650mv > kickback_mv
  let kickback_mv = kickback_mv_650mv
end
print feedthrough_db out_feedthrough_db kickback_mv
print feedthrough_db_250mv feedthrough_db_450mv feedthrough_db_650mv out_feedthrough_db_250mv out_feedthrough_db_450mv out_feedthrough_db_650mv kickback_mv_250mv kickback_mv_450mv kickback_mv_650mv
.endc
.end
