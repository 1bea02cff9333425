* sampler_step: share of a 20 mV step that one pulse moves, and the settled held error

* Each level has two samplers, each with its own buffer whose out carries 10 pF and drives follow,
* fed through the benches' source of 1 kohm with 10 fF. One source steps by 20 mV, 50 ns before
* pulse 20, and the other stays at the level. Alpha is the step's move of the held value in that
* pulse less the move without the step, over 20 mV, so the pedestal and any settling left cancel.
* Each hold starts at its level, and 20 pulses settle the pedestal and out, since one pulse
* moves 0.9 of a step or more. Reads are 1 ns before the next pulse.
.param period={1/10e6 + 1/(256*10e6)}
.param step_at={5n + 20 * period - 50n}
vsupply vdd 0 {vdd}
vsample sample 0 pulse(0 {vdd} 5n 30p 30p 0.47n {period})
vstep_250 source_step_250 0 pwl(0 0.25 {step_at} 0.25 {step_at + 1n} 0.27)
rstep_250 source_step_250 in_step_250 1k
cstep_250 in_step_250 0 10f
xstep_250 in_step_250 sample out_step_250 hold_step_250 vdd 0 sampler
xbuffer_step_250 hold_step_250 out_step_250 out_step_250 bias_step_250 vdd 0 buffer
ibias_step_250 vdd bias_step_250 2u
cload_step_250 out_step_250 0 10p
vsource_250 source_250 0 0.25
rsource_250 source_250 in_250 1k
cin_250 in_250 0 10f
xdut_250 in_250 sample out_250 hold_250 vdd 0 sampler
xbuffer_250 hold_250 out_250 out_250 bias_250 vdd 0 buffer
ibias_250 vdd bias_250 2u
cload_250 out_250 0 10p
vstep_450 source_step_450 0 pwl(0 0.45 {step_at} 0.45 {step_at + 1n} 0.47)
rstep_450 source_step_450 in_step_450 1k
cstep_450 in_step_450 0 10f
xstep_450 in_step_450 sample out_step_450 hold_step_450 vdd 0 sampler
xbuffer_step_450 hold_step_450 out_step_450 out_step_450 bias_step_450 vdd 0 buffer
ibias_step_450 vdd bias_step_450 2u
cload_step_450 out_step_450 0 10p
vsource_450 source_450 0 0.45
rsource_450 source_450 in_450 1k
cin_450 in_450 0 10f
xdut_450 in_450 sample out_450 hold_450 vdd 0 sampler
xbuffer_450 hold_450 out_450 out_450 bias_450 vdd 0 buffer
ibias_450 vdd bias_450 2u
cload_450 out_450 0 10p
vstep_650 source_step_650 0 pwl(0 0.65 {step_at} 0.65 {step_at + 1n} 0.67)
rstep_650 source_step_650 in_step_650 1k
cstep_650 in_step_650 0 10f
xstep_650 in_step_650 sample out_step_650 hold_step_650 vdd 0 sampler
xbuffer_step_650 hold_step_650 out_step_650 out_step_650 bias_step_650 vdd 0 buffer
ibias_step_650 vdd bias_step_650 2u
cload_step_650 out_step_650 0 10p
vsource_650 source_650 0 0.65
rsource_650 source_650 in_650 1k
cin_650 in_650 0 10f
xdut_650 in_650 sample out_650 hold_650 vdd 0 sampler
xbuffer_650 hold_650 out_650 out_650 bias_650 vdd 0 buffer
ibias_650 vdd bias_650 2u
cload_650 out_650 0 10p

.ic v(hold_step_250)=0.25 v(hold_250)=0.25 v(hold_step_450)=0.45 v(hold_450)=0.45 v(hold_step_650)=0.65 v(hold_650)=0.65

.control
set num_threads=1
let period = 1/10e6 + 1/(256*10e6)
let before = 5e-9 + 20 * period - 1e-9
let after = before + period
let stop = after + 2e-9
tran 2n $&stop 0 2n

* 0.25 V
meas tran step_before_250 find v(hold_step_250) at=$&before
meas tran step_after_250 find v(hold_step_250) at=$&after
meas tran still_before_250 find v(hold_250) at=$&before
meas tran still_after_250 find v(hold_250) at=$&after
let alpha_250mv = ((step_after_250 - step_before_250) - (still_after_250 - still_before_250)) / 0.02
let hold_error_mv_250mv = 1000 * (still_before_250 - 0.25)

* 0.45 V
meas tran step_before_450 find v(hold_step_450) at=$&before
meas tran step_after_450 find v(hold_step_450) at=$&after
meas tran still_before_450 find v(hold_450) at=$&before
meas tran still_after_450 find v(hold_450) at=$&after
let alpha_450mv = ((step_after_450 - step_before_450) - (still_after_450 - still_before_450)) / 0.02
let hold_error_mv_450mv = 1000 * (still_before_450 - 0.45)

* 0.65 V
meas tran step_before_650 find v(hold_step_650) at=$&before
meas tran step_after_650 find v(hold_step_650) at=$&after
meas tran still_before_650 find v(hold_650) at=$&before
meas tran still_after_650 find v(hold_650) at=$&after
let alpha_650mv = ((step_after_650 - step_before_650) - (still_after_650 - still_before_650)) / 0.02
let hold_error_mv_650mv = 1000 * (still_before_650 - 0.65)

* least alpha and worst error of the three levels
let alpha = alpha_250mv
let hold_error_mv = hold_error_mv_250mv
if alpha_450mv < alpha
  let alpha = alpha_450mv
end
if alpha_650mv < alpha
  let alpha = alpha_650mv
end
if abs(hold_error_mv_450mv) > abs(hold_error_mv)
  let hold_error_mv = hold_error_mv_450mv
end
if abs(hold_error_mv_650mv) > abs(hold_error_mv)
  let hold_error_mv = hold_error_mv_650mv
end
print alpha hold_error_mv
print alpha_250mv alpha_450mv alpha_650mv hold_error_mv_250mv hold_error_mv_450mv hold_error_mv_650mv
.endc
.end
