* sampler_dc: boost, held error, kickback, feedthrough and edge skew at three DC levels

* One sampler for each level, fed through the benches' source of 1 kohm with 10 fF at in.
* follow is an ideal copy of hold, and 42 fF at hold stands for the buffer's input, which the
* buffer's sizing predicts at 39 fF. Pulses are 0.5 ns wide every 100 ns. The boost is the highest gate voltage
* over in during the last pulse, and its rise time runs from 10 % to 90 % of the gate's peak. The
* skew at turn-off is the pmos gate's rise through vdd/2 less the nmos gate's fall through half its
* peak, so a positive skew means that the pmos turns off after the nmos.
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n 100n)

vsource_250 source_250 0 0.25
rsource_250 source_250 in_250 1k
cin_250 in_250 0 10f
xdut_250 in_250 sample follow_250 hold_250 vdd 0 sampler
efollow_250 follow_250 0 hold_250 0 1
cbuffer_250 hold_250 0 42f

vsource_450 source_450 0 0.45
rsource_450 source_450 in_450 1k
cin_450 in_450 0 10f
xdut_450 in_450 sample follow_450 hold_450 vdd 0 sampler
efollow_450 follow_450 0 hold_450 0 1
cbuffer_450 hold_450 0 42f

vsource_650 source_650 0 0.65
rsource_650 source_650 in_650 1k
cin_650 in_650 0 10f
xdut_650 in_650 sample follow_650 hold_650 vdd 0 sampler
efollow_650 follow_650 0 hold_650 0 1
cbuffer_650 hold_650 0 42f

.ic v(hold_250)=0.25 v(hold_450)=0.45 v(hold_650)=0.65

* The pulse's charge needs tighter tolerances than ngspice's default (monitor document,
* Benches).
.option reltol=1e-4 trtol=1

.control
set num_threads=1
tran 0.1n 606n

* The last pulse starts at 505 ns; the period before it is read from 407 ns.
let supply = v(vdd)[0]
let half_supply = supply / 2

* 0.25 V
let gate_in_250 = v(xdut_250.gate_n) - v(in_250)
meas tran gate_boost_v_250mv max gate_in_250 from=505n to=506n
meas tran gate_top_250 max v(xdut_250.gate_n) from=505n to=506n
let low_250 = 0.1 * gate_top_250
let high_250 = 0.9 * gate_top_250
meas tran boost_rise_250 trig v(xdut_250.gate_n) val=$&low_250 rise=1 td=505n targ v(xdut_250.gate_n) val=$&high_250 rise=1 td=505n
let boost_rise_ps_250mv = 1e12 * boost_rise_250
meas tran held_250 find v(hold_250) at=504.9n
meas tran in_high_250 max v(in_250) from=505n to=506n
meas tran in_low_250 min v(in_250) from=505n to=506n
meas tran hold_pp_250 pp v(hold_250) from=407n to=506n
let hold_error_mv_250mv = 1000 * (held_250 - 0.25)
let kickback_mv_250mv = 1000 * (in_high_250 - 0.25)
if 0.25 - in_low_250 > in_high_250 - 0.25
  let kickback_mv_250mv = 1000 * (0.25 - in_low_250)
end
let feedthrough_db_250mv = 20 * log10(hold_pp_250 / supply)
let half_250 = 0.5 * gate_top_250
meas tran gate_n_off_250 when v(xdut_250.gate_n)=$&half_250 fall=1 td=505.3n
meas tran gate_p_off_250 when v(xdut_250.gate_p)=$&half_supply rise=1 td=505.3n
let skew_ps_250mv = 1e12 * (gate_p_off_250 - gate_n_off_250)

* 0.45 V
let gate_in_450 = v(xdut_450.gate_n) - v(in_450)
meas tran gate_boost_v_450mv max gate_in_450 from=505n to=506n
meas tran gate_top_450 max v(xdut_450.gate_n) from=505n to=506n
let low_450 = 0.1 * gate_top_450
let high_450 = 0.9 * gate_top_450
meas tran boost_rise_450 trig v(xdut_450.gate_n) val=$&low_450 rise=1 td=505n targ v(xdut_450.gate_n) val=$&high_450 rise=1 td=505n
let boost_rise_ps_450mv = 1e12 * boost_rise_450
meas tran held_450 find v(hold_450) at=504.9n
meas tran in_high_450 max v(in_450) from=505n to=506n
meas tran in_low_450 min v(in_450) from=505n to=506n
meas tran hold_pp_450 pp v(hold_450) from=407n to=506n
let hold_error_mv_450mv = 1000 * (held_450 - 0.45)
let kickback_mv_450mv = 1000 * (in_high_450 - 0.45)
if 0.45 - in_low_450 > in_high_450 - 0.45
  let kickback_mv_450mv = 1000 * (0.45 - in_low_450)
end
let feedthrough_db_450mv = 20 * log10(hold_pp_450 / supply)
let half_450 = 0.5 * gate_top_450
meas tran gate_n_off_450 when v(xdut_450.gate_n)=$&half_450 fall=1 td=505.3n
meas tran gate_p_off_450 when v(xdut_450.gate_p)=$&half_supply rise=1 td=505.3n
let skew_ps_450mv = 1e12 * (gate_p_off_450 - gate_n_off_450)

* 0.65 V
let gate_in_650 = v(xdut_650.gate_n) - v(in_650)
meas tran gate_boost_v_650mv max gate_in_650 from=505n to=506n
meas tran gate_top_650 max v(xdut_650.gate_n) from=505n to=506n
let low_650 = 0.1 * gate_top_650
let high_650 = 0.9 * gate_top_650
meas tran boost_rise_650 trig v(xdut_650.gate_n) val=$&low_650 rise=1 td=505n targ v(xdut_650.gate_n) val=$&high_650 rise=1 td=505n
let boost_rise_ps_650mv = 1e12 * boost_rise_650
meas tran held_650 find v(hold_650) at=504.9n
meas tran in_high_650 max v(in_650) from=505n to=506n
meas tran in_low_650 min v(in_650) from=505n to=506n
meas tran hold_pp_650 pp v(hold_650) from=407n to=506n
let hold_error_mv_650mv = 1000 * (held_650 - 0.65)
let kickback_mv_650mv = 1000 * (in_high_650 - 0.65)
if 0.65 - in_low_650 > in_high_650 - 0.65
  let kickback_mv_650mv = 1000 * (0.65 - in_low_650)
end
let feedthrough_db_650mv = 20 * log10(hold_pp_650 / supply)
let half_650 = 0.5 * gate_top_650
meas tran gate_n_off_650 when v(xdut_650.gate_n)=$&half_650 fall=1 td=505.3n
meas tran gate_p_off_650 when v(xdut_650.gate_p)=$&half_supply rise=1 td=505.3n
let skew_ps_650mv = 1e12 * (gate_p_off_650 - gate_n_off_650)

* worst of the three levels
let gate_boost_v = gate_boost_v_250mv
let boost_rise_ps = boost_rise_ps_250mv
let hold_error_mv = hold_error_mv_250mv
let kickback_mv = kickback_mv_250mv
let feedthrough_db = feedthrough_db_250mv
let skew_ps = skew_ps_250mv
if gate_boost_v_450mv < gate_boost_v
  let gate_boost_v = gate_boost_v_450mv
end
if boost_rise_ps_450mv > boost_rise_ps
  let boost_rise_ps = boost_rise_ps_450mv
end
if abs(hold_error_mv_450mv) > abs(hold_error_mv)
  let hold_error_mv = hold_error_mv_450mv
end
if kickback_mv_450mv > kickback_mv
  let kickback_mv = kickback_mv_450mv
end
if feedthrough_db_450mv > feedthrough_db
  let feedthrough_db = feedthrough_db_450mv
end
if abs(skew_ps_450mv) > abs(skew_ps)
  let skew_ps = skew_ps_450mv
end
if gate_boost_v_650mv < gate_boost_v
  let gate_boost_v = gate_boost_v_650mv
end
if boost_rise_ps_650mv > boost_rise_ps
  let boost_rise_ps = boost_rise_ps_650mv
end
if abs(hold_error_mv_650mv) > abs(hold_error_mv)
  let hold_error_mv = hold_error_mv_650mv
end
if kickback_mv_650mv > kickback_mv
  let kickback_mv = kickback_mv_650mv
end
if feedthrough_db_650mv > feedthrough_db
  let feedthrough_db = feedthrough_db_650mv
end
if abs(skew_ps_650mv) > abs(skew_ps)
  let skew_ps = skew_ps_650mv
end
print gate_boost_v boost_rise_ps hold_error_mv kickback_mv feedthrough_db skew_ps
print boost_rise_ps_250mv boost_rise_ps_450mv boost_rise_ps_650mv gate_boost_v_250mv hold_error_mv_250mv kickback_mv_250mv feedthrough_db_250mv gate_boost_v_450mv hold_error_mv_450mv kickback_mv_450mv feedthrough_db_450mv gate_boost_v_650mv hold_error_mv_650mv kickback_mv_650mv feedthrough_db_650mv skew_ps_250mv skew_ps_450mv skew_ps_650mv
.endc
.end
