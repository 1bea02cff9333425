* hold-node step at switch turn-off with ideal gate drive
* Run from a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b feedthrough_step.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vin=0.45 period=5n
vdd vdd 0 {vdd}

* input through the bench source impedance
vsrc src 0 {vin}
rsrc src in 1k
cin in 0 10f

* ideal gates with 30 ps edges, 0.5 ns pulses
vgn gn 0 pulse(0 {vin+vdd} 1n 30p 30p 0.47n {period})
vgp gp 0 pulse({vdd} 0 1n 30p 30p 0.47n {period})

* switch and hold at the plan's sizes
xn in gn hold 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp in gp hold vdd sg13_lv_pmos w=2u l=0.13u ng=1
xhold hold 0 cap_cmim w=8.16u l=8.16u
.ic v(hold)={vin}

.control
set num_threads=1
foreach level 0.25 0.45 0.65
  alterparam vin=$level
  reset
  tran 1p 12n 0 1p uic

  * third pulse, whose falling edge starts at 11.5 ns
  meas tran before find v(hold) at=11.5n
  meas tran after find v(hold) at=12n
  meas tran highest max v(hold) from=10n to=12n
  meas tran lowest min v(hold) from=10n to=12n
  meas tran source find v(src) at=12n
  let step_mv = (after - before)*1000
  let excursion_mv = (highest - lowest)*1000
  let offset_mv = (after - source)*1000
  echo "vin = $level"
  echo "step_mv = $&step_mv"
  echo "excursion_mv = $&excursion_mv"
  echo "offset_mv = $&offset_mv"
end
.endc
.end
