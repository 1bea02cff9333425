Design review findings
======================

The plan had one design review before any design work (Design review of the plan, Findings). This
table keeps each finding with the test or run that will cover it. The runs of R2, R4 and R7, the
sampler's runs of R1, R8, R9 and R10 and the sign-off time of R5 are done. The other tests need cells
that are still on the pending list, and later issues fill in their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The boost capacitor's bottom plate on ``in`` pulls a 1 kohm source from 0.45 V to
       0.075 V at every pulse, and the hold node swings 27.6 mV (-32.8 dB against the -40 dB
       row).
     - High
     - The bottom plate is driven from the buffer output with break-before-make phases and a
       small boosted node. The bootstrap's edge rates are sized with the feedthrough bench.
     - The sampler_dc bench at five corners on the extracted sampler, with the 1 kohm source and
       ``follow`` from an ideal copy of ``hold``, printing kickback_mv beside feedthrough_db
       (``signoff run signoff/monitor.toml``, figures in the sampler document). The monitor's
       feedthrough bench prints kickback_mv beside feedthrough_db on the extracted monitor at
       five corners, 10.9 to 19.3 mV beside -36.9 to -40.5 dB at the sign-off run of 41c4f13
       (monitor document, Results).
   * - R2
     - With the nmos gate boosted, a quarter-width pmos improves THD (-58 to -67 dBc at tt), so
       the planted fault cannot fail the THD row.
     - High
     - The design is not weakened. The fault entry against the THD row stays and is listed as a
       miss if it is not caught, and a second entry runs the same patch against the offset row.
     - A pmos width sweep on the sized switch with ideal gates at five corners, then both fault
       runs in sign-off. The sweep is run (``study/review_sweeps.sh 0.5 0.13 1.1 0.13 2.3``, see
       below), and so are both fault runs on the sized schematic and in sign-off's fault runs of
       41c4f13 (Fault runs on the monitor). The quarter-width pmos improves THD at four corners
       and worsens it only at ss_cold, and it moves the offset by 11 to 15 mV.
   * - R3
     - At ss_cold the follower's tail leaves saturation at a 0.25 V input, and the buffer's
       static curve alone gives -51 to -53.5 dBc.
     - High
     - The input range is defined by linearity. The buffer's static curve must give -60 dBc or
       better at every corner, with tail headroom near 100 mV or loop gain high enough. The
       buffer now has a pmos pair, whose tail keeps 368 mV at 0.25 V at ss_cold, and its second
       stage carries a fixed multiple of the first stage's current.
     - The static-linearity bench and the tail's drain-source voltage at 0.25 V run in ``signoff
       run signoff/monitor.toml`` on the extracted buffer at five corners. At the sign-off run of
       73412db the static curve gives -79.9 to -83.1 dBc, the tail keeps 368 to 770 mV, and the
       loop at 0.25 V against 0.65 V stays within 1.42 (buffer document, Goals). ``sarprobe size
       buffer`` reports the tail, the loop and the recovery at both ends of the range. The
       undersampling bench gives -56.14 dBc at ``out`` at ss_cold against -56.24 dBc at
       ``hold``, and the THD row passes at every corner.
   * - R4
     - A fourfold smaller hold capacitor still passes the feedthrough row (-50.8 to -54.5 dB),
       because the pmos charge and the buffer's input capacitance cancel and load the step.
     - High
     - The tool's feedthrough model includes both effects and the edge skew and is checked
       against the bench within a factor of 2. The hold capacitor is sized by whichever bound
       binds.
     - The hold capacitor at a quarter of its size on the sized switch with ideal gates at five
       corners, in the same run as R2 (see below), then on the sized schematic and in sign-off's
       fault run of 41c4f13 (Fault runs on the monitor). It moves the monitor's feedthrough by
       0.5 to 0.9 dB.
   * - R5
     - The plan's runs come to about 83 minutes on two cores before DRC and LVS.
     - Medium
     - The THD bench discards only the measured settling, the bandwidth bench uses M = 64, the
       agreement check takes offset sigma from an operating-point Monte Carlo, and CI prints the
       sign-off time.
     - Sign-off timed under ``taskset -c 0,1`` at each landing and held to 45 minutes. With the
       sampler, the buffer and their nine benches at five corners and the tables_swapped fault,
       ``signoff run`` in ``.ci/run`` on a clean clone took 587 s on eight cores and 1549 s under
       ``taskset -c 0,1``, where the whole CI run took 722 s and 1802 s. The three benches of the
       sampler with the buffer take most of it. After the resize, with ``sarprobe size sampler``
       widening the switch on the gate model, a clean clone took 859 s of sign-off and 21.3 min
       in all on six cores, and 2154 s of sign-off and 48.4 min in all under ``taskset -c 0,1``,
       the two runs side by side on separate cores. With the monitor, its six benches, the
       sampler's step and bandwidth benches settling in 20 and 16 pulses and the monitor's in 4,
       and six faults, a clean clone of 05da0b0 took 1914 s of sign-off and 43.4 min in all under
       ``taskset -c 0,1``, and 1179 s and 26.3 min on six cores (``taskset -c 2-7``) beside it. With
       the pmos-input buffer and the 3.4/5 um switch, a clean clone of 510bd96 took 2552 s of
       sign-off and 55.4 min in all under ``taskset -c 0,1``, 1453 s of it in the rows and 1099 s
       in the faults, and 1498 s and 32.0 min on six cores beside it. That leaves 2.5 min under
       the 45 minutes.
       With every bench at the tight tolerance, 318400b took 1203 s and 26.3 min on eight cores
       alone, which is why the bandwidth and step benches keep ngspice's default.
   * - R6
     - A plain selector between a bank channel's hold node and the shared buffer has the dead
       zone (119 kohm at 0.54 V, ss_cold), and a switch-over moves the new hold node by about
       180 mV.
     - Medium
     - No series switch touches a hold node. Each channel has its own input device on the
       shared input stage, and the selection steers the tail current.
     - Bank bench at ss_cold with switch-over in both directions. Not yet run (second release).
   * - R7
     - The first sizing predicted the bandwidth from R_on and the hold node alone. The bandwidth
       row is judged with a 1 kohm source and 10 fF at ``in``, which is larger than a boosted
       switch's R_on, so the prediction missed the 20% agreement.
     - High
     - The bandwidth model takes the source and the node capacitance, and covers the regime from
       trickle charge to full settling.
     - The model against ngspice of the sized switch with the source at tt
       (``study/model_check.sh``): 1269 MHz against 1238 MHz, 2.5% apart. Without the source the
       model gives 1956 MHz (``sarprobe aperture``), so leaving the source out would have been
       58% high.
   * - R8
     - With the high tones near 1 GHz, a sampler whose 3 dB point is 1.5 to 2 GHz stays above
       -3 dB at every tone, so the bandwidth bench prints no figure.
     - High
     - A ladder of tones from about 0.4 GHz to 4 GHz, dense below the 0.5 ns window's 2 GHz
       null, with the 3 dB point interpolated between the first tone below -3 dB and the one
       before it.
     - The sampler_bandwidth bench at five corners on the extracted sampler, fifteen tones from
       0.2 to 4 GHz (``signoff run signoff/monitor.toml``, figures in the sampler document). It
       brackets the 3 dB point at every corner, 1234 to 1525 MHz at tt and the fast corners. At
       ss_cold its gains are not monotonic. The monitor's bandwidth bench takes the same ladder
       on the extracted monitor, reads ``out``, and brackets the 3 dB point at every corner, 1160
       to 1346 MHz at the CI run of 05da0b0 (monitor document, Results).
   * - R9
     - Each pulse takes charge from ``follow``. At ss_cold and 0.25 V the buffer's loop is slow,
       and the error left at the read is level-dependent enough for about -50 dBc. Benches with
       an ideal copy on ``follow`` would not see it.
     - High
     - The recovery of ``out`` gets a -60 dBc share of the THD budget, and the sampler benches
       drive ``follow`` from the extracted buffer.
     - sampler_step, sampler_thd and sampler_bandwidth drive ``follow`` from the extracted buffer
       at five corners. sampler_thd prints the error left on ``out`` at 0.25, 0.45 and 0.65 V
       against a buffer that gives no charge, 0.37 to 1.71 mV and within 0.61 mV over the levels
       at any corner, and THD at ``out`` within 1.4 dB of THD at ``hold``. The buffer also
       couples the recovery of ``out`` back into ``hold`` and lifts alpha by up to 0.40
       (``study/ideal_follow.sh``, sampler document). The monitor's undersampling bench replaces
       sampler_thd and sampler_bandwidth and prints the same error. With the landed buffer it
       was 2.40 mV at 0.25 V at ss_cold against 1.00 and 0.98 mV at 0.45 and 0.65 V, with a
       second harmonic of -55.28 dBc (sign-off run of 4201e2e). With the pmos-input buffer it is
       0.36 to 2.21 mV over the corners and levels, with a second harmonic of -71.5 dBc at
       ss_cold and -79.7 to -87.1 dBc elsewhere (sign-off run of 73412db, buffer document).
   * - R10
     - With the oxide-limited boost and ideal gates, alpha of 0.9 at ss_cold needs a switch of
       about 1.6/2.4 um, and with unmatched gate edges such a switch puts about 60 mV of
       kickback on ``in`` and -32 dB of feedthrough on ``hold``.
     - High
     - Match the nmos and pmos gate edges first, then widen the switch with the pmos for charge
       balance, then size the bootstrap and driver for the larger gate and for ``follow``.
     - The gate reset moved to NOR(phi, late) and the pmos gate follows it through reset_b, and
       ``sarprobe size sampler`` matches both pmos edges to the nmos gate on the gate model and
       widens the switch to 2.8/4.1 um for alpha of 0.9 (sampler document, Resize). sampler_dc
       prints the turn-off skew, -16.7 to +14.7 ps over the corners, with kickback of 9.6 to
       15.6 mV. sampler_step gives a least alpha of 0.916 (ss_cold). Feedthrough stays at -34.8
       to -39.4 dB and the goal of -41.8 dB is open. All from ``signoff run
       signoff/monitor.toml`` at b486e37, the fourth run of the resize.
   * - R11
     - A correction of the tables by finger width alone misses the 2% bound. The per-um current
       of a 5 um nmos finger against a 1 um finger at L = 0.5 um is 1.14 times at VGS = 0.7 V
       but 1.64 times at 0.25 V.
     - Medium
     - The width data hold a ratio for every finger width, length, VSB, VDS and VGS of their grid
       and the threshold shift, for each device and corner (lookup tables document, Finger
       width).
     - ``fingers_at_random_points_match_ngspice`` in ``tests/finger.rs``, 40 fixed-seed points
       for each device and corner at random finger widths, lengths and biases, weak inversion
       and negative VGS included, against ngspice. 15 of about 2,400 values miss and are listed.
       ``study/finger_width.sh`` gives the error before and after at three points per device.
   * - R12
     - The tables_swapped fault edited the buffer sizing's own reading of the tables, which the
       finger-width change rewrites, and it swapped tables for the buffer alone.
     - Medium
     - Every block's sizing reads its tables through one function, ``sizing::shared::mos_tables``,
       and the patch swaps the tables there, for every block.
     - The tables_swapped [[fault]] in ``signoff run signoff/monitor.toml``, which runs
       ``make agree-buffer`` on the patched copy and must see ``agree buffer: FAIL``. With the patch
       applied to the working tree, ``sarprobe agree buffer`` predicted 3.15 MHz against the bench's
       5.08 MHz (-38.0%) and an offset sigma 21.8% high, and failed.

Runs of R2 and R4
-----------------

Both runs use the sized switch (nmos 0.5 um, pmos 1.1 um, hold capacitor 2.3 um square with the
42 fF buffer estimate) with ideal 30 ps gates and the benches' source, at the five corners
(``study/review_sweeps.sh 0.5 0.13 1.1 0.13 2.3``). Each cell gives the range over the corners.
The offset is the worst of the three input levels, and so is the feedthrough.

.. list-table::
   :header-rows: 1

   * - Variant
     - THD (dBc)
     - Worst offset (mV)
     - Worst feedthrough (dB)
   * - As sized
     - -59.0 to -65.9
     - -0.43 to +0.92
     - -57.7 to -59.8
   * - R2, pmos at a quarter (0.275 um)
     - -70.6 to -72.7
     - -8.58 to -12.02
     - -39.3 to -40.9
   * - R2, pmos at half
     - -65.7 to -69.5
     - -5.65 to -8.04
     - -42.7 to -44.5
   * - R2, pmos at twice
     - -52.6 to -60.2
     - +11.07 to +15.89
     - -36.9 to -38.7
   * - R4, hold capacitor at a quarter (1.15 um square)
     - -58.0 to -65.1
     - -0.48 to +1.06
     - -56.8 to -58.8

R2 holds on the sized switch. A quarter-width pmos improves THD by 4.7 to 13.7 dB at every corner, so
the planted fault cannot fail the THD row, and that entry will be a listed miss. It shifts the mean
offset to -8.6 to -12.0 mV, past the 10 mV row at tt, ff_cold and ff_hot before any mismatch is
added, so the second entry against the offset row should catch it. The same fault also takes the
feedthrough to -39.3 dB at ff_cold, past the -40 dB row.

R4 holds more strongly than the review found. The sized hold capacitor is 8.3 fF, and the buffer's
42 fF estimate makes up most of the hold node, so a capacitor at a quarter of its size changes the
feedthrough by about 1 dB. The planted fault cannot fail the feedthrough row with this sizing, and
it will be a listed miss unless the buffer's real input capacitance is much smaller.

Fault runs on the monitor
-------------------------

The faults of R2 and R4 were run on the sized monitor first as a schematic, without wiring, at
the five corners with the monitor's undersampling and feedthrough benches (study runs outside CI,
``reltol=1e-4``), and then by sign-off on the extracted faulty monitor (fault runs of 41c4f13).

.. list-table::
   :header-rows: 1

   * - Figure
     - Netlist
     - Design
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - THD at ``out`` (dBc)
     - schematic
     - sound
     - -47.59
     - -47.34
     - -49.97
     - -45.55
     - -48.31
   * -
     - schematic
     - pmos at a quarter
     - -53.39
     - -43.29
     - -55.32
     - -52.32
     - -60.01
   * -
     - extracted
     - sound
     - -59.24
     - -49.87
     - -62.16
     - -55.09
     - -55.47
   * -
     - extracted
     - pmos at a quarter
     - -62.62
     - -47.20
     - -65.72
     - -59.93
     - -64.84
   * - Feedthrough at ``hold`` (dB)
     - schematic
     - sound
     - -34.06
     - -31.43
     - -34.45
     - -33.68
     - -33.67
   * -
     - schematic
     - hold capacitor at a quarter
     - -33.35
     - -30.53
     - -33.71
     - -33.05
     - -33.08
   * -
     - extracted
     - sound
     - -39.75
     - -39.57
     - -40.51
     - -38.03
     - -36.87
   * -
     - extracted
     - hold capacitor at a quarter
     - -39.17
     - -38.84
     - -39.89
     - -37.49
     - -36.35

The schematic is far from the extracted monitor. The driver and the bootstrap were sized with the
layout's wiring on ``gate_n``, ``gate_p`` and ``hold``, and without it the gates' edges no longer
match, so the schematic kicks ``in`` by 37 to 68 mV against 11 to 19 mV extracted, and every
figure is worse. Both netlists agree on the faults' direction. The quarter-width pmos improves THD
at four corners and worsens it at ss_cold, by 4.1 dB on the schematic and 2.7 dB extracted, so it
would fail the THD row there once the sound design passes it. The hold capacitor at a quarter of
its area moves the feedthrough by 0.5 to 0.9 dB, because it is only about 8 fF of the hold node's
60 fF. Neither fault can be judged by sign-off yet, since the THD and feedthrough rows fail on
the sound design, and both stand on the pending list with these figures.

With the pmos-input buffer the THD row passes on the sound design, and in sign-off's fault run
of 73412db the quarter-width pmos improves THD at ss_cold as well, by 0.85 dB, so the THD entry
does not catch it. It stands on the pending list as a miss (monitor document, Faults).

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three cases, which nothing had
simulated. Each was run once in the shortest deck that shows it, with ideal gate drive in place of
the bootstrap, which is not built yet. All three hold, so each rule stands in the description of
its part on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Run and result
     - Rule
   * - 1
     - In the bank, every channel boosts its nmos gate from the shared ``out``, which follows only
       the selected channel. An unselected channel then gets too little gate drive or too much
       oxide voltage, and its pedestal follows the other channel's signal.
     - ``study/bank_boost.sh``. With the selected channel at 0.25 V the unselected channel's THD
       fell from -65.6 to -42.2 dBc at ss_cold and its offset moved by 3.4 mV. With it at
       0.65 V the oxide saw 1.72 V at ff_cold and 1.48 V at ss_cold.
     - Each channel boosts from its own held value through its own follower. A bank bench checks
       unselected tracking and oxide voltage with the selected channel at the other end of the
       range.
   * - 2
     - A fast falling edge at ``in`` finds the hold node, and so ``out``, still high, and an
       ``out + vdd`` boost overstresses the switch oxide for several pulses in every period.
     - ``study/edge_oxide.sh`` with a 1 V/us follower. A 10 MHz square wave from 0.65 to 0.25 V
       with 0.3 ns edges at 1.32 V gave 1.65 V of oxide voltage and 8 to 10 pulses over 1.32 V
       in each period. A 1.55 V clamp held 1.30 V, but at 1.32 V it engages for every input over
       0.23 V and so removes the boost, leaving a level-dependent pedestal of about 3.7 mV.
     - The bootstrap keeps the gate within 1.32 V of the channel for a full-range square wave,
       with a limit that follows the input rather than a fixed clamp. A square-wave bench prints
       the largest oxide voltage. The square_wave bench runs at five corners on the extracted
       sampler (``signoff run signoff/monitor.toml``), and its figures are in the sampler
       document.
   * - 3
     - The sensor's trim error row is a nominal sweep, while amplifier offset after a one-point
       trim dominates the error, so the judged figure holds no mismatch.
     - ``study/sensor_offset.sp`` with an ideal amplifier. 1 mV of offset moved the error by
       1.23 C at 125 C and 3 mV by 3.6 C, against 1.15 C and 3.4 C from a hand calculation.
     - A Monte Carlo run of the temperature bench at each sensor corner holds the three-sigma
       trim error to the 1.0 C limit.

The same runs gave two findings that the cases did not name. The fixed clamp of case 2 is the
first. The second is that the kit's npn13G2 pair at p = 3 and N = 8 is not proportional to
absolute temperature in the model. With no offset at all it is 6.5 C off at 125 C and 2.5 C off
at -40 C after a trim at 27 C, so a one-point trim alone cannot meet the 1.0 C row. It stands with
the sensor's row on the pending list.

Review of the bootstrap change
------------------------------

The sampler's bootstrap changes the plan. Its gate stands a fraction of vdd above ``follow``
instead of a whole vdd, so that a full-range falling edge cannot overstress the switch. The
change was read by one reviewer who had only the plan, the specification and a description of
the change, before the bootstrap and the sampler were laid out. The reviewer ran decks of their
own with assumed sizes. The table keeps each finding and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 22 40 8 30

   * - Case
     - Finding
     - Severity
     - Outcome
   * - THD at ss_cold
     - With the gate at 0.708 vdd plus 0.9 times the held value, a 1 um and 2 um switch gives
       -47.3 dBc at ss_cold against -65.7 dBc with a full boost. A wider switch trades THD for
       feedthrough. A boost that does not scale with vdd would keep -60 dBc.
     - High
     - Open. The switch sizing misses the sampler's -55 dBc share at ss_cold and is sized to
       the -50 dBc row instead (-50.5 dBc predicted). A regulated precharge was tried and left
       out, because its reference sagged at ss_cold.
   * - Base started with the gate switch
     - Starting ``base`` on phi lifts ``boost`` above vdd while the precharge pmos is still on,
       and the boost charge returns to vdd.
     - High
     - Changed. The starting devices are gone. The base is held at ground by the release until
       the late copy of phi, and only the device on the boosted gate lifts it.
   * - Drive of the base at ss_cold
     - The base reaches only 0.50 to 0.58 V in 450 ps at ss_cold, and the gate takes 256 to
       344 ps to reach 90 %.
     - High
     - Open. The sampler_dc bench shows the same at ss_cold.
   * - Charge-sharing formula
     - The boost node's parasitic capacitance is precharged too, so it adds to the fraction. The
       50 mV margin should come from extraction.
     - High
     - The formula is corrected in the sizing. The margin stays at 50 mV and is checked by the
       square_wave bench on the extracted sampler.
   * - Turn-off order
     - The gate switch is turned off on phi while the reset pulls the gate down on phi_b, with
       no gap, and ``base`` undershoots.
     - High
     - Partly changed. The release grounds the base one stage after phi falls, and MP6 pulls
       ``control`` to vdd instead of ``boost``, so phi's fall no longer puts the boosted level
       across MP6. The non-overlap between the gate switch and the reset is not added, and the
       square_wave bench still finds more than 1.32 V in the bootstrap (sampler document).
   * - Junctions on the boosted nodes
     - The wells of the pmos on ``boost`` and the drains on ``gate_n`` reach 1.45 to 1.59 V to
       the substrate.
     - High
     - Open. It needs the kit's junction rating or sg13_hv devices on those nodes.
   * - pmos gate late
     - A pmos gate delayed against the nmos gate raises feedthrough and kickback.
     - Medium
     - Changed to an inverter from the late copy, two stages after phi. The edges still do not
       match, as the kickback figures show.
   * - Start-up and ``follow`` out of range
     - A ``follow`` above the input range raises the gate with it.
     - Medium
     - Open, for the monitor's start-up bench.
   * - Load on ``follow``
     - Each pulse dips a 10 pF ``follow`` by 1.5 to 2.4 mV.
     - Low
     - Open, for the buffer issue.
   * - Rising edges and the bank
     - After a rising edge the gate is only 0.34 V above ``in`` at ss_cold.
     - Medium
     - Open, for the bank.
   * - Release against phi
     - An overlap of the base reset with a device to ``follow`` shorts ``follow`` to ground.
     - Low
     - Open. The starting devices are gone, but the release now falls with the late copy, after
       the gate has begun to rise, so the base reset and the device on the boosted gate overlap
       for about one inverter delay.

Review of the resize
--------------------

The resize of the sampler changes the circuit as well as its sizes. The gate reset is
NOR(phi, late), so the nmos gate stays up two stages after phi falls, the pmos gate follows the
reset through reset_b, MN4 and MP5 repeat as units, and the switch is widened to about
2.4/3.5 um. The change was read by one reviewer who had only the plan, the specification and a
description of the change, before the new sampler was laid out. The reviewer ran decks of their
own with ideal 30 ps gates and assumed sizes. The table keeps each finding and what became of it
in the fourth sign-off run of the resize (``signoff run signoff/monitor.toml`` at b486e37).

.. list-table::
   :header-rows: 1
   :widths: 22 40 8 30

   * - Case
     - Finding
     - Severity
     - Outcome
   * - Switch oxide while the gate is held
     - When phi falls, MP5's charge kicks ``gate_n`` up by 103 to 165 mV with three units, and the
       gate now stays up three stages, so the switch could see 1.37 to 1.44 V.
     - High
     - Not seen. The square_wave bench gives 1.11 to 1.14 V on the switch at 1.32 V at every
       corner. The sampler's worst, 1.44 to 1.50 V, is in the bootstrap and the driver as before,
       and the oxide goal stays open.
   * - Feedthrough
     - The change's own figures, -37 to -41 dB, miss the -40 dB row, and skew dominates.
     - High
     - Open. With both edges matched, sampler_dc gives -34.8 to -39.4 dB against the -41.8 dB
       goal, and the monitor's feedthrough bench is not built yet.
   * - Charge from ``follow``
     - The larger MN4 and switch take more charge from the buffer, and the benches of the change
       used an ideal copy on ``follow``.
     - High
     - Confirmed. The sampler benches drive ``follow`` from the extracted buffer. THD at ``out``
       is -48.83 dBc at ss_cold against -50, and the error left on ``out`` has a second
       harmonic of -55.28 dBc against its -60 dBc share. Both stand on the pending list.
   * - Pedestal and offset
     - The pedestal grows with the switch, and its bow costs THD at ss_cold.
     - Medium
     - Confirmed in part. The held error is -6.5 to -8.0 mV over the corners (sampler_dc), which
       the offset bench must judge. THD at ``hold`` at ss_cold is -59.69 dBc, and the worst is
       -51.93 dBc at ff_hot.
   * - Alpha without margin
     - The change's 0.90 at ss_cold has no margin, with an ideal ``follow`` and no mismatch.
     - Medium
     - The sizing widens the switch until the gate model gives 0.9 at every corner and level, and
       sampler_step with the extracted buffer gives 0.916 at ss_cold and 0.25 V, the least. No
       mismatch run is made yet.
   * - Base dip and turn-on overlap
     - MN6 turns MP5 on while MN8 and MN2 let go one NOR delay later, and ``base`` can dip when
       the reset rises slowly.
     - Medium
     - Open. No bench prints the base's dip or the overlap current, and the bootstrap's oxide
       figure includes the dip (pending list, bootstrap_turn_off).
   * - Precharge break-before-make
     - MP1 may recharge the boost capacitor while ``base`` is still at ``follow``.
     - Low
     - Open, not measured.
   * - Bandwidth and aperture
     - The window is no longer 0.5 ns and differs by corner, so the plan's 0.443/T relation no
       longer describes the sampler.
     - Low
     - sampler_bandwidth gives 1201 to 1334 MHz over the corners, against the 400 MHz goal.
   * - Input capacitance and supply
     - The wider switch doubles its share of the input capacitance, and the bootstrap's charge
       comes from vdd at every pulse.
     - Low
     - Open, for the monitor's input and supply benches.

Review of the charge issues
---------------------------

The fourth review read the plan and the draft issues on the charge that each pulse leaves on
``out``, ``hold`` and ``in``, and ran sign-off's decks on the landed extracted netlists (Design
review of the plan, Review of the charge issues). Its rows R14 and R15 belong to the buffer's
issue and are kept here with the runs that cover them. R13, R16 and R17 belong to the issues of
the switch's charge and of the oxide, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - ``follow`` cannot have a driver of its own within the supply and area. Each pulse draws
       71 to 110 fC at ss_cold and 138 to 201 fC at ff_hot, and a driver of its own would load
       ``hold``, where alpha has little margin.
     - High
     - ``follow`` stays on ``out``, whose 10 pF is the reservoir, and the buffer's loop is made
       fast at every level so that ``out`` recovers within a sample period. The buffer now has a
       pmos pair, sized for the recovery from a train of 201 fC pulses.
     - The undersampling bench on the extracted monitor at five corners, sign-off run of 73412db.
       The second harmonic of the error left on ``out`` is -71.5 dBc at ss_cold and -79.7 to
       -87.1 dBc elsewhere, against -60 dBc. THD at ``out`` is within 0.11 dB of ``hold`` at
       ss_cold and 1.25 dB at ss_hot, against a 1 dB goal that stands on the pending list. alpha
       is at least 0.940 (buffer document, Goals).
   * - R15
     - The CI budget does not hold once the monitor's rows are added.
     - High
     - The monitor's benches replace the sampler's THD, step and bandwidth benches, each run is as
       short as settling allows, and every issue gives sign-off's time under ``taskset -c 0,1``
       within 45 minutes.
     - CI on a clean clone of 510bd96 under ``taskset -c 0,1``: sign-off took 2552 s, and the
       whole of ``.ci/run`` 55 min 22 s. On six cores, beside it, sign-off took 1498 s.
