* buffer_loopgain: loop gain of the follower by double injection at three DC levels

* One follower for each level, with 10 pF on out and 2 uA into ibias. vinject lies between out
* and minus with + at minus, and iinject drives out. The first run injects the voltage and the
* second the current, and the two combine as T = (Tv Ti - 1) / (Tv + Ti + 2).
vsupply vdd 0 {vdd}

vplus_250 plus_250 0 0.25
ibias_250 vdd ibias_250 2u
xdut_250 plus_250 minus_250 out_250 ibias_250 vdd 0 buffer
vinject_250 minus_250 out_250 dc 0 ac 1
iinject_250 0 out_250 dc 0 ac 0
cload_250 out_250 0 10p

vplus_450 plus_450 0 0.45
ibias_450 vdd ibias_450 2u
xdut_450 plus_450 minus_450 out_450 ibias_450 vdd 0 buffer
vinject_450 minus_450 out_450 dc 0 ac 1
iinject_450 0 out_450 dc 0 ac 0
cload_450 out_450 0 10p

vplus_650 plus_650 0 0.65
ibias_650 vdd ibias_650 2u
xdut_650 plus_650 minus_650 out_650 ibias_650 vdd 0 buffer
vinject_650 minus_650 out_650 dc 0 ac 1
iinject_650 0 out_650 dc 0 ac 0
cload_650 out_650 0 10p

.control
set num_threads=1

* voltage injection
ac dec 50 0.1 10g
let tv_250 = -v(out_250) / v(minus_250)
let tv_450 = -v(out_450) / v(minus_450)
let tv_650 = -v(out_650) / v(minus_650)

* current injection
alter vinject_250 acmag=0
alter vinject_450 acmag=0
alter vinject_650 acmag=0
alter iinject_250 acmag=1
alter iinject_450 acmag=1
alter iinject_650 acmag=1
ac dec 50 0.1 10g
let forward_250 = -i(vinject_250)
let forward_450 = -i(vinject_450)
let forward_650 = -i(vinject_650)
let ti_250 = -(forward_250 - 1) / forward_250
let ti_450 = -(forward_450 - 1) / forward_450
let ti_650 = -(forward_650 - 1) / forward_650

* A level whose loop gain never falls through 0 dB fails its crossing measure, and the phase
* margin rests on that measure, so the run is void. A phase that stays above -180 degrees up to
* 10 GHz gives as gain margin the loop gain's attenuation at 10 GHz, a lower bound, and a note
* line in the log says so.
let top = length(frequency) - 1

* 0.25 V
let loop_250 = (ac1.tv_250 * ti_250 - 1) / (ac1.tv_250 + ti_250 + 2)
let loop_db_250 = db(loop_250)
let loop_phase_250 = 180 / pi * cph(loop_250)
let dc_loop_gain_db_250mv = loop_db_250[0]
meas ac crossing_250 when loop_db_250=0 fall=1
meas ac crossing_phase_250 find loop_phase_250 at=$&crossing_250
let gbw_mhz_250mv = crossing_250 / 1e6
let phase_margin_deg_250mv = 180 + crossing_phase_250
if vecmin(loop_phase_250) > -180
  let gain_margin_db_250mv = -loop_db_250[top]
  echo "note: the phase at 0.25 V stays above -180 degrees up to 10 GHz, so gain_margin_db_250mv is a lower bound"
else
  meas ac turn_250 when loop_phase_250=-180 fall=1
  meas ac turn_gain_250 find loop_db_250 at=$&turn_250
  let gain_margin_db_250mv = -turn_gain_250
end

* 0.45 V
let loop_450 = (ac1.tv_450 * ti_450 - 1) / (ac1.tv_450 + ti_450 + 2)
let loop_db_450 = db(loop_450)
let loop_phase_450 = 180 / pi * cph(loop_450)
let dc_loop_gain_db_450mv = loop_db_450[0]
meas ac crossing_450 when loop_db_450=0 fall=1
meas ac crossing_phase_450 find loop_phase_450 at=$&crossing_450
let gbw_mhz_450mv = crossing_450 / 1e6
let phase_margin_deg_450mv = 180 + crossing_phase_450
if vecmin(loop_phase_450) > -180
  let gain_margin_db_450mv = -loop_db_450[top]
  echo "note: the phase at 0.45 V stays above -180 degrees up to 10 GHz, so gain_margin_db_450mv is a lower bound"
else
  meas ac turn_450 when loop_phase_450=-180 fall=1
  meas ac turn_gain_450 find loop_db_450 at=$&turn_450
  let gain_margin_db_450mv = -turn_gain_450
end

* 0.65 V
let loop_650 = (ac1.tv_650 * ti_650 - 1) / (ac1.tv_650 + ti_650 + 2)
let loop_db_650 = db(loop_650)
let loop_phase_650 = 180 / pi * cph(loop_650)
let dc_loop_gain_db_650mv = loop_db_650[0]
meas ac crossing_650 when loop_db_650=0 fall=1
meas ac crossing_phase_650 find loop_phase_650 at=$&crossing_650
let gbw_mhz_650mv = crossing_650 / 1e6
let phase_margin_deg_650mv = 180 + crossing_phase_650
if vecmin(loop_phase_650) > -180
  let gain_margin_db_650mv = -loop_db_650[top]
  echo "note: the phase at 0.65 V stays above -180 degrees up to 10 GHz, so gain_margin_db_650mv is a lower bound"
else
  meas ac turn_650 when loop_phase_650=-180 fall=1
  meas ac turn_gain_650 find loop_db_650 at=$&turn_650
  let gain_margin_db_650mv = -turn_gain_650
end

* worst of the three levels
let gbw_mhz = gbw_mhz_450mv
let phase_margin_deg = phase_margin_deg_250mv
let gain_margin_db = gain_margin_db_250mv
let dc_loop_gain_db = dc_loop_gain_db_250mv
if phase_margin_deg_450mv < phase_margin_deg
  let phase_margin_deg = phase_margin_deg_450mv
end
if gain_margin_db_450mv < gain_margin_db
  let gain_margin_db = gain_margin_db_450mv
end
if dc_loop_gain_db_450mv < dc_loop_gain_db
  let dc_loop_gain_db = dc_loop_gain_db_450mv
end
if phase_margin_deg_650mv < phase_margin_deg
  let phase_margin_deg = phase_margin_deg_650mv
end
if gain_margin_db_650mv < gain_margin_db
  let gain_margin_db = gain_margin_db_650mv
end
if dc_loop_gain_db_650mv < dc_loop_gain_db
  let dc_loop_gain_db = dc_loop_gain_db_650mv
end

* the loop at the two ends of the range, the greater over the lesser
let loop_ratio = gbw_mhz_250mv / gbw_mhz_650mv
if loop_ratio < 1
  let loop_ratio = 1 / loop_ratio
end
print gbw_mhz phase_margin_deg gain_margin_db dc_loop_gain_db loop_ratio
print gbw_mhz_250mv phase_margin_deg_250mv gain_margin_db_250mv dc_loop_gain_db_250mv gbw_mhz_450mv phase_margin_deg_450mv gain_margin_db_450mv dc_loop_gain_db_450mv gbw_mhz_650mv phase_margin_deg_650mv gain_margin_db_650mv dc_loop_gain_db_650mv
.endc
.end
