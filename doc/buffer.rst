Buffer
======

The cell ``buffer`` is the monitor's unity-gain follower from ``hold`` to ``out``. It is a
two-stage Miller op amp: a pmos pair with an nmos mirror, and an nmos common-source output with a
pmos source that follows the first stage's current. It drives the 10 pF of the pad and the probe,
and it takes 2 uA into ``ibias``. The monitor ties ``minus`` to ``out``, and the loop-gain bench
opens that connection.

The 10 pF on ``out`` is also the reservoir for the bootstrap. Every pulse lifts the bootstrap's
bottom plate from ``follow``, which is ``out``, and draws up to 201 fC within 0.5 ns (design
review, R14). The buffer's loop must recover from each pulse before ``out`` is read a sample
period later, at every level and corner, and it is sized for that.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - plus
     - input
     - Held value, 0.25 V to 0.65 V
   * - minus
     - input
     - Feedback input, tied to ``out`` in the monitor
   * - out
     - output
     - Follower output, with 10 pF of pad and probe
   * - ibias
     - input
     - 2 uA into the cell, the gate of the bias diode and its fold
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V and ground

Circuit
-------

The input range starts at 0.25 V. A pmos pair has its tail at about a gate-source voltage above
the input, so at 0.25 V its tail keeps most of the supply, and it leaves saturation only near the
top of the range at ss_cold, where the pair's gm falls by less than the loop can take. An nmos pair
needs nearly all of a 0.25 V input as gate-source voltage, and its tail had 16 mV at ss_cold in
the landed design.

MBIAS takes ``ibias``, and MFOLD copies it into the pmos diode MPBIAS, which the tail MTAIL
repeats. The pair MPLUS and MMINUS works into the nmos mirror MDIODE and MLOAD. MCOPY copies the
diode current into the pmos diode MSENSE, and the output's source MSOURCE repeats MSENSE as many
times as the output's sink MSINK repeats the mirror unit. The second stage then carries a fixed
multiple of the first stage's current at every level, both mirror outputs sit at the same
voltage, and the first stage stays balanced as the tail current changes over the range.

The pair's well is tied to ``vdd``, not to ``tail``. With the well on ``tail`` the gate's share to
the well rode on the tail and kept the input capacitance at 1 MHz low, but it coupled ``hold`` to
``out`` through the tail, and the sampled loop overcorrected (Candidates, below).

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
   * - MBIAS1, MFOLD1
     - nmos bias diode on ``ibias`` and its fold into ``pbias``, one unit each
   * - MPBIAS1-4, MTAIL1-4
     - pmos diode on ``pbias`` and the tail, units of one finger
   * - MMINUS1-4, MPLUS1-4, MDUMMYL, MDUMMYR
     - Input pair, common-centroid with a dummy at each end, all in the ``vdd`` well
   * - MDIODE, MLOAD, MCOPY
     - Mirror diode, its load on ``first`` and the copy into ``copy``
   * - MSENSE
     - pmos diode on ``copy``
   * - MSINK1-12, MSOURCE1-12
     - Output stage, units of the mirror and of MSENSE
   * - CC, RZ
     - Miller capacitor from ``first`` and its nulling resistor to ``out``

Candidates
----------

The plan names three ways to keep the loop fast over the range: a pair in deeper weak
inversion, a loop gain high enough that a falling tail current no longer matters, or a
complementary pair with a smooth crossover. We worked out four followers at schematic level at
ss_cold with ``study/buffer_candidates.sh``, each with 10 pF on ``out``. A third copy of each
follower at each level gives 201 fC in 0.5 ns from ``out`` every sample period, and the recovery
is what is left on ``out`` just before a pulse, after eight pulses.

.. list-table::
   :header-rows: 1

   * - Candidate
     - landed
     - deep
     - pmos, well on tail
     - pmos, well on vdd
   * - Input pair
     - nmos 2 x 6.5 um / 2 um a side
     - nmos 104 um / 4 um a side, tail 40 um / 2 um
     - pmos 40 um / 0.5 um a side, first worked out by hand
     - pmos 4 x 8 um / 0.5 um a side, ``sarprobe size buffer`` at 73412db
   * - Tail VDS at 0.25 / 0.65 V (mV)
     - 16 / 336
     - 42 / 383
     - 434 / 43
     - 368 / 32
   * - Loop at 0.25 / 0.45 / 0.65 V (MHz)
     - 2.03 / 6.06 / 6.85
     - 4.75 / 6.79 / 8.53
     - 11.77 / 11.55 / 9.47
     - 7.14 / 6.91 / 5.02
   * - Input capacitance at 0.45 V, 1 MHz / 1 GHz (fF)
     - 41.4 / 63.9
     - 558 / 671
     - 16.7 / 51.8
     - 44.8 / 64.9
   * - Recovery at 0.25 / 0.45 / 0.65 V (mV)
     - 6.27 / 2.08 / 1.64
     - 3.41 / 1.46 / 0.92
     - 0.33 / 0.29 / 0.11
     - 1.36 / 1.42 / 2.35
   * - Its second harmonic (dBc)
     - -46.6
     - -55.1
     - -74.8
     - -59.2
   * - Supply (uA)
     - 13.6
     - 16.9
     - 23.2
     - 19.4

The deeper nmos pair lifts the tail to only 42 mV and the loop at 0.25 V to 4.75 MHz, and it puts
more than half a picofarad on ``hold``, where the switch was sized for 42 fF. It is out.

Both pmos candidates keep the tail in saturation at 0.25 V. The hand-drawn one recovers best,
because its Miller capacitor is a third of the sized one's, which gives it two thirds more
gain-bandwidth for 4 uA more, and its pair's well follows the tail. We sized and signed off that
arrangement first (sign-off run of 11f8453). There the gate's share to the well coupled ``hold`` to
``out`` through the tail, and sampler_step gave alpha of 1.01 to 2.06, 2.06 at ff_cold, so a pulse
took back more than twice a step's error and the undersampling bench at ff_cold lost its coherence.
On the same extracted cells with only the pair's bulk moved to ``vdd`` alpha came to 1.23 to 1.37
at tt and the fast corners, and to 0.82 to 1.12 at ss_cold with the narrower switch of that run.
The pair's well therefore stays on ``vdd``, and ``hold`` sees the gate's share to the well in full.

The complementary pair was reasoned out rather than simulated. At 1.08 V an nmos and a pmos pair
both on over the range leave the summing stage no headroom, and the crossover moves with the
mismatch between the two pairs, which would put a level-dependent error on ``out`` of the kind
that this issue removes.

The chosen pair is the pmos pair with its well on ``vdd``. It is the only candidate that keeps the
tail in saturation at 0.25 V, stays within a factor of 1.5 over the range and puts less than
50 fF on ``hold``.

Sizing
------

``sarprobe size buffer`` sizes the cell from the lookup tables at the five corners of the monitor.
Every operating point is solved from the tables: the tail node comes from the tail's current
against the pair's at its real drain voltage, then the mirror, the copy, the sense diode and the
output. The loop figures come from the small-signal network of all six inner nodes, solved at
each frequency, and the static THD from the follower's error at 64 points of the bench's sine.

The recovery is integrated on the same network with backward Euler in 0.05 ns steps. A train of
eight pulses of 201 fC in 0.5 ns leaves ``out`` every 100.39 ns, and the recovery is the error on
``out`` just before the ninth. Its second harmonic comes from the bow of the three levels, as on
the undersampling bench.

The gain-bandwidth is set by the settling of the reconstructed waveform. One step of the 0.2 V
sine at 256 points a period is 4.9 mV at its steepest, and it should settle to the 0.2 mV bow that
-60 dBc allows within one sample period. That takes 5.07 MHz at tt.

The search runs in this order.

#. The pair's finger and units: of those whose gm at 0.65 V stays within 1.4 of their gm at
   0.25 V at every corner, the one with the least input capacitance, within a 50 fF budget. A
   choice with fewer units wins within 2 %, since every unit is a column of the layout's row.
#. The source: the narrowest finger that keeps 85 % of its current at 0.65 V.
#. The mirror: widths that leave the pair 150 mV at 0.25 V.
#. The output: the fewest units, and so the least current, for which some mirror width keeps the
   offset sigma within 2.22 mV and meets a 68 degree margin at every corner and level, 1.5 V/us
   at 0.45 V, -63 dBc of static THD and -60 dBc of recovery at every corner. The Miller
   capacitor is scaled onto the target, and the nulling resistor is the length that gives the
   best margin.

The aims sit past the goals for the extracted wiring and for the model's error, which the
agreement check holds to 20 %. Every MOS role is ``units`` instances of one finger, since the
layout's rows take one finger a device, and every finger is predicted at its own width
(lookup-table document, Finger width). ``sarprobe size buffer`` at 73412db chose these sizes.

.. list-table::
   :header-rows: 1

   * - Role
     - Size
     - Set by
   * - bias
     - sg13_lv_nmos 4 um / 4 um, MBIAS and MFOLD
     - Fixed, so that the fold copies the bias
   * - tail
     - 4 units of sg13_lv_pmos 10 um / 1 um, MPBIAS and MTAIL
     - Fixed, wide for weak inversion
   * - pair
     - 4 units of sg13_lv_pmos 8 um / 0.5 um a side
     - Least input capacitance with gm within 1.4 over the range, 48.7 fF at the worst corner and
       level and 1.39 at ss_cold
   * - mirror
     - sg13_lv_nmos 7 um / 1 um
     - Narrowest that leaves the pair 150 mV at 0.25 V (407 mV at the worst corner) with which
       the fewest output units meet the aims
   * - sink
     - 12 units of the mirror
     - Fewest units that meet the aims, 87.6 degrees, 1.56 V/us, -75.0 dBc and -60.9 dBc of
       recovery at the worst
   * - source
     - 12 units of sg13_lv_pmos 0.5 um / 1 um
     - As many as the sink's, 98.4 % of its current at 0.65 V at the worst corner
   * - compensation
     - cap_cmim 28.86 um square
     - Gain-bandwidth of 5.07 MHz at tt and 0.45 V
   * - zero
     - rppd 0.5 um / 32 um
     - Best phase margin at the worst corner and level

The offset sigma is predicted from the pair and from the mirror through gm3/gm1, with the
Pelgrom coefficients that ``sarprobe sweep mismatch`` measures (lookup-table document, Mismatch),
2.01 mV at tt. The copy and the sense diode add a current error to the output that the first
stage's gain divides, and it is left out because it is under 0.1 mV.

The input capacitance that the switch sizing takes is the one that ``hold`` sees once the tail
has followed, 48.7 fF at the worst corner and level. Within a pulse the tail cannot follow, and
``hold`` sees 60.1 to 66.0 fF. With 48.7 fF against the 39.9 fF of the landed buffer, the sampler
sizing widened the switch from 2.8/4.1 um to 3.4/5 um to keep alpha on the modelled gates at 0.9
(sampler document, Switch width).

Both ends of the range
----------------------

These are the predictions of ``sarprobe size buffer`` at 73412db (design review, R3).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail VDS at 0.25 / 0.65 V (mV)
     - Tail current at 0.25 / 0.65 V (uA)
     - Gain-bandwidth at 0.25 / 0.65 V (MHz)
     - Recovery at 0.25 / 0.45 / 0.65 V (mV)
   * - tt
     - 552 / 208
     - 2.41 / 2.33
     - 5.13 / 4.98
     - 1.30 / 1.32 / 1.37
   * - ss_cold
     - 368 / 32
     - 2.21 / 1.56
     - 6.68 / 4.59
     - 1.12 / 1.16 / 1.93
   * - ss_hot
     - 483 / 146
     - 2.30 / 2.22
     - 3.13 / 2.98
     - 2.90 / 2.95 / 3.06
   * - ff_cold
     - 656 / 309
     - 2.57 / 2.49
     - 8.27 / 8.18
     - 0.56 / 0.55 / 0.56
   * - ff_hot
     - 771 / 427
     - 2.54 / 2.51
     - 3.61 / 3.55
     - 1.83 / 1.80 / 1.78

The tail leaves saturation only at the top of the range at ss_cold, where its current falls to
1.56 uA and the loop to 4.59 MHz. The predicted loop ratio is 1.46 there and at most 1.05 at the
other corners.

The recovery model is checked against the candidates study, which runs the same pulse train on the
schematic netlist of the same sizes. The model is 8 % low at tt, within 1 % at ss_hot, 14 to 16 %
low at ff_cold, 18 % low at ss_cold and 18 to 22 % high at ff_hot, so it would catch a factor of 2
or levels in the wrong order. Its second harmonic at ss_cold is -60.9 dBc against -59.2 dBc
simulated. The predicted loop at ss_cold is 6 to 9 % under the study's.

Benches and figures
-------------------

Sign-off runs four benches on the extracted buffer at the five corners, each in the follower with
10 pF on ``out`` and 2 uA into ``ibias``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - buffer_loopgain
     - Middlebrook's double injection between ``out`` and ``minus`` at 0.25, 0.45 and 0.65 V,
       and the gain-bandwidth at 0.25 V over that at 0.65 V, the greater over the lesser
   * - buffer_static
     - DC curve at 64 points of one period of 0.45 V + 0.2 V sin, harmonics 2 to 9, and the tail's
       drain-source voltage at 0.25 V
   * - buffer_slew
     - Steps between 0.25 V and 0.65 V, 20 % to 80 %, the slower direction
   * - buffer_offset
     - ``out`` minus ``plus`` at 0.45 V, 30 mismatch samples at tt

The monitor's undersampling bench gives the goals that only the monitor can show. It prints THD
at ``out`` against THD at ``hold`` (``sarprobe fft --against``), and the error left on ``out`` at
the three levels against a second buffer that follows the same held value but gives no charge.
sampler_step gives alpha.

Goals
-----

The figures below are from the sign-off run of 73412db (``signoff run signoff/monitor.toml -v``)
on the extracted cells, with the prediction of ``sarprobe size buffer`` at 73412db in brackets.

.. list-table::
   :header-rows: 1

   * - Goal
     - Bound
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - THD at ``out`` less THD at ``hold`` (dB)
     - at most 1 at ss_cold and ss_hot
     - 0.43
     - 0.11
     - **1.25**
     - 0.21
     - 0.12
   * - THD at ``out`` (dBc)
     - the THD row, at most -50
     - -57.45
     - -56.14
     - -58.75
     - -54.11
     - -51.37
   * - Second harmonic of the error left on ``out`` (dBc)
     - at most -60
     - -81.4
     - -71.5
     - -80.1
     - -87.1
     - -79.7
   * - Tail VDS at 0.25 V (mV)
     - at least 100
     - 551 (552)
     - 368 (368)
     - 483 (483)
     - 656 (656)
     - 770 (771)
   * - Loop at 0.25 V against 0.65 V
     - at most 1.5
     - 1.04 (1.03)
     - 1.42 (1.46)
     - 1.07 (1.05)
     - 1.03 (1.01)
     - 1.05 (1.01)
   * - Phase margin, least level (deg)
     - at least 60
     - 91.1 (91.0)
     - 89.1 (90.8)
     - 93.8 (91.6)
     - 83.9 (87.8)
     - 91.8 (87.6)
   * - Slew rate (V/us)
     - at least 1
     - 1.55 (1.90)
     - 1.29 (1.56)
     - 1.29 (1.65)
     - 1.87 (2.25)
     - 1.69 (2.24)
   * - Static THD (dBc)
     - at most -60
     - -81.2 (-75.0)
     - -80.6 (-76.5)
     - -79.9 (-78.8)
     - -83.1 (-77.2)
     - -82.2 (-87.2)
   * - alpha, least level
     - at least 0.9
     - 1.261
     - 0.940
     - 1.141
     - 1.343
     - 1.273
   * - Monitor supply current (uA)
     - the supply row, at most 200
     - 59.0
     - 50.4
     - 54.2
     - 66.0
     - 71.5

The offset sigma over 30 mismatch samples at tt is 1.72 mV against the 2.67 mV budget, 2.01 mV
predicted. Beside these, the gain-bandwidth at 0.45 V is 5.94, 6.96, 3.45, 10.20 and 4.40 MHz at
tt, ss_cold, ss_hot, ff_cold and ff_hot (5.12, 6.42, 3.09, 8.28 and 3.60 predicted), the gain
margin is at least 17.7 dB and the DC loop gain at least 45.3 dB, at ff_hot. The buffer's own
supply is predicted as 22.8 to 35.9 uA.

Every goal but one is met. The error left on ``out`` is 0.36 to 2.21 mV, and at ss_cold it rises
from 0.44 mV at 0.25 V to 1.01 mV at 0.65 V, where the tail leaves saturation. Its bow there is
-71.5 dBc against -55.28 dBc for the landed buffer (sign-off run of 4201e2e), and THD at ``out`` at
ss_cold went from -48.83 to -56.14 dBc, within 0.11 dB of ``hold``. alpha at ss_cold is 0.940,
1.117 and 1.216 at 0.65, 0.45 and 0.25 V.

THD at ``out`` stands 1.25 dB above THD at ``hold`` at ss_hot, against a 1 dB goal. The
difference is almost all in the second harmonic, -59.03 dBc at ``out`` against -60.45 dBc at
``hold``. Scaled to the same fundamental, it is 0.030 mV larger at ``out``. The buffer's
static curve (-79.9 dBc) and the bow of the recovery (-80.1 dBc) are about 0.02 mV each, so
together they stand nearly in phase with the harmonic at ``hold``. At ss_hot the output stage
has a gain of only about 27 dB, and ``first`` moves 18 mV over the range (buffer_static at ss_hot,
re-run with the nodes printed).

Three attempts are recorded. Attempt 1 is this design. Attempt 2 met the gain-bandwidth target at
the slowest corner rather than at tt, and its sign-off run with ``--only drc,lvs,pex,spec,goals``
gave 1.07 dB at ss_hot and 0.58 dB at ss_cold, but the narrower mirror that its output stage then
took raised the offset sigma to 2.66 mV and the offset row's low end to -18.3 mV, the phase margin
fell to 64.7 degrees, and the Miller capacitor's strap failed TM1.a (Layout, below). Attempt 3
lengthened the mirror, sink and source to 2 um for the output stage's gain, and the sizing found no
output stage up to 40 units within its aims. The goal stays on the pending list with these figures,
and the design keeps attempt 1.

Prediction against the bench
----------------------------

The table gives the error of each prediction of ``sarprobe size buffer`` at 73412db against the
extracted bench of the sign-off run of 73412db, and of the recovery and the input capacitance
against the candidates study on the schematic netlist of the same sizes. A ratio that differs by
more than 20 % or a THD that differs by more than 3 dB is a miss, marked in bold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gain-bandwidth at 0.45 V
     - -13.8 %
     - -7.7 %
     - -10.3 %
     - -18.8 %
     - -18.2 %
   * - Phase margin, least level
     - -0.1 %
     - +1.9 %
     - -2.4 %
     - +4.7 %
     - -4.6 %
   * - Slew rate
     - **+22.7 %**
     - **+20.7 %**
     - **+27.8 %**
     - **+20.6 %**
     - **+32.7 %**
   * - Static THD
     - **+6.2 dB**
     - **+4.2 dB**
     - +1.0 dB
     - **+5.9 dB**
     - **-5.0 dB**
   * - Tail VDS at 0.25 V
     - +0.1 %
     - +0.1 %
     - +0.1 %
     - 0.0 %
     - +0.2 %
   * - Loop ratio
     - -1.3 %
     - +3.1 %
     - -1.5 %
     - -1.7 %
     - -3.4 %
   * - Recovery at 0.25 / 0.45 / 0.65 V (study)
     - -7.7 / -8.1 / -7.7 %
     - -18.2 / -17.8 / -17.8 %
     - +0.6 / +0.7 / +0.1 %
     - -14.2 / -15.1 / -16.0 %
     - +18.4 / **+20.2** / **+22.0 %**
   * - Input capacitance at 0.45 V, 1 MHz (study)
     - -12.5 %
     - -11.9 %
     - -13.5 %
     - -12.0 %
     - -12.4 %
   * - Input capacitance within a pulse, 1 GHz (study)
     - -1.6 %
     - -2.0 %
     - -2.1 %
     - -1.0 %
     - -2.1 %

Eleven pairs miss. The slew model takes the first stage's current into the Miller capacitor at
0.45 V, and the bench's 20 % to 80 % slope also holds the linear settling at either end, so the
prediction is 21 to 33 % high at every corner, while the bench meets the goal by 29 % at the
least. The static THD is a small difference of large errors, and the prediction is 4 to 6 dB
pessimistic at three corners and 5 dB optimistic at ff_hot, while the bench stays 19.9 dB inside
the goal at the worst corner. The recovery at ff_hot is 20 to 22 % high at two levels, on the safe
side. The input capacitance at 1 MHz is 12 to 14 % low, so the switch sizing sees about 6 fF
less than the schematic gives. No pair misses by a factor of 2 or in sense.

Agreement check
---------------

``sarprobe agree buffer`` (``make agree``) predicts the gain-bandwidth, the phase margin at 0.45 V
and the offset sigma again from the sizes in the build, and runs the loop-gain bench and 30
offset samples (seeds 1 to 30) at tt on the schematic netlist. A pair that differs by more than
20 % fails it. Its run on the build of 73412db (``make agree JOBS=6``) printed the following and
passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Bench
     - Difference
   * - Gain-bandwidth (MHz)
     - 5.12
     - 5.90
     - -13.2 %
   * - Phase margin at 0.45 V (deg)
     - 91.0
     - 93.1
     - -2.2 %
   * - Offset sigma (mV)
     - 2.01
     - 1.85
     - +8.8 %

The planted fault ``tables_swapped`` reads the pmos tables as the nmos tables and the other way
round in ``sizing::shared::mos_tables``, the one point where every block's sizing reads its
tables (design review, R12). In sign-off's fault run of 73412db the patched tool printed
``agree buffer: FAIL`` and exited with 2, so the fault was caught.

Layout
------

The output stage lies along the bottom of the ring, each sink under its source, with MSENSE among
the sources. The input stage stands above it on its own ptap strip. Its pmos row holds the pbias
and tail units, then the pair as DMPMPPMPMD, all in one well that ntaps tie to ``vdd``. The fold,
bias, diode, load and copy stand side by side under the tail units and the column after them. No
nmos stands under the pair, so every pair column keeps the pair's own pitch and the centroid
stays exact.

``first`` and ``copy`` cross between the stages on Metal3 jumpers at the right of the rows. RZ
stands upright at the right edge, from the ring up, and CC sits on the input rows beside it,
where ``first`` enters its top plate from below on TopMetal1. The placement helpers in
``src/layout/placement.rs`` build the pair's common-centroid row from the pattern.

The sign-off run of 73412db gives these figures for the cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 50.14 um by 72.86 um, 3653.2 um2
   * - Extracted wiring
     - 169.9 fF
   * - drc, lvs, pex, lef
     - Pass

The inner nets carry this wiring, the sum of the extracted capacitances on each.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - first
     - 49.2
   * - mirror
     - 19.5
   * - copy
     - 20.1
   * - tail
     - 31.5
   * - pbias
     - 24.8
   * - out
     - 26.1
   * - plus
     - 12.4

The strap from ``first`` runs two TopMetal1 widths in along the top plate's lower edge. With one
width, the 21.29 um capacitor of attempt 2 left the strap's inner corner 1.634 um from the plate's
corner above it, under the 1.64 um of TM1.a. Those sizes are kept as
``tests/cases/buffer/small_capacitor.sizes`` among the drawn cases, and ``signoff run
signoff/monitor.toml --only drc`` on them passed after the change. The output stage
is one row, so the cell grows with the output units.
