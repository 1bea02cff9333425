* buffer_static: THD of the follower's DC curve on the undersampling bench's sine

* The index runs from 0 to 63 in steps of 1, so the sweep holds exactly one period of
* 0.45 V + 0.2 V sin in 64 phases, and plus follows it through bplus. Harmonics 2 to 9 come from
* an explicit DFT of out. The tolerances are tight because -60 dBc of 0.2 V is 0.2 mV.
* No parameter or vector may be named ln, as that name crashes ngspice.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15
vsupply vdd 0 {vdd}
vindex index 0 0
bplus plus 0 v = 0.45 + 0.2 * sin(2 * pi * v(index) / 64)
ibias vdd ibias 2u
xdut plus out out ibias vdd 0 buffer
cload out 0 10p

.control
set num_threads=1
dc vindex 0 63 1

* A line that starts with Error voids the run, in sign-off as in the tests.
let points = length(v(index))
if points <> 64
  echo "Error: the sweep holds $&points points, not 64"
end

* fundamental
let phase = 2 * pi * v(index) / 64
let level = v(out) - mean(v(out))
let in_phase = 2 * mean(level * sin(phase))
let quadrature = 2 * mean(level * cos(phase))
let fundamental = sqrt(in_phase^2 + quadrature^2)

* harmonics 2 to 9
let harmonic_power = 0
let order = 2
while order <= 9
  let in_phase = 2 * mean(level * sin(order * phase))
  let quadrature = 2 * mean(level * cos(order * phase))
  let harmonic_power = harmonic_power + in_phase^2 + quadrature^2
  if order = 2
    let static_hd2_dbc = 10 * log10((in_phase^2 + quadrature^2) / fundamental^2)
  end
  if order = 3
    let static_hd3_dbc = 10 * log10((in_phase^2 + quadrature^2) / fundamental^2)
  end
  let order = order + 1
end
let static_thd_dbc = 10 * log10(harmonic_power / fundamental^2)

* The tail is a pmos from vdd. Index 48 is the phase 3 pi / 2, where plus is 0.25 V, and index 16
* is pi / 2, where it is 0.65 V.
let tail_vds_mv = 1000 * (v(vdd)[48] - v(xdut.tail)[48])
let tail_vds_mv_650mv = 1000 * (v(vdd)[16] - v(xdut.tail)[16])
print static_thd_dbc static_hd2_dbc static_hd3_dbc tail_vds_mv tail_vds_mv_650mv
.endc
.end
