* npn13G2 pair, amplifier offset after a one-point gain trim at 27 C
* Run: PDK=ihp-sg13g2 ngspice -b sensor_offset.sp, with the kit's .spiceinit beside it
.lib cornerHBT.lib hbt_typ

* pair at p = 3, N = 8
i1 0 b1 3u
xq1 b1 b1 0 0 npn13G2 Nx=1
i2 0 b2 1u
xq2a b2 b2 0 0 npn13G2 Nx=1
xq2b b2 b2 0 0 npn13G2 Nx=1
xq2c b2 b2 0 0 npn13G2 Nx=1
xq2d b2 b2 0 0 npn13G2 Nx=1
xq2e b2 b2 0 0 npn13G2 Nx=1
xq2f b2 b2 0 0 npn13G2 Nx=1
xq2g b2 b2 0 0 npn13G2 Nx=1
xq2h b2 b2 0 0 npn13G2 Nx=1

* offset and ideal amplifier
vos b1x b1 0
eamp sense 0 b1x b2 1

.control
set num_threads=1
echo "offset_mv dvbe_27c_mv err_m40_c err_125_c shift_m40_c shift_125_c hand_m40_c hand_125_c"
foreach offset 0 1m 3m -1m -3m
  alter vos dc = $offset
  dc temp -40 125 1

  * trim at 27 C, which is point 67 of the sweep
  let celsius = vector(166) - 40
  let trim = sense[67]
  let estimate = 300.15*sense/trim - 273.15
  let error = estimate - celsius
  let hand = $offset*(27 - celsius)/trim
  let offset_mv = 1000*$offset
  let dvbe_mv = 1000*(trim - $offset)
  let err_cold = error[0]
  let err_hot = error[165]
  let hand_cold = hand[0]
  let hand_hot = hand[165]

  * shift from the offset alone, against the first run at 0 mV
  if offset_mv = 0
    set base_cold = "$&err_cold"
    set base_hot = "$&err_hot"
  end
  let shift_cold = err_cold - $base_cold
  let shift_hot = err_hot - $base_hot
  echo "$&offset_mv $&dvbe_mv $&err_cold $&err_hot $&shift_cold $&shift_hot $&hand_cold $&hand_hot"
end
.endc
.end
