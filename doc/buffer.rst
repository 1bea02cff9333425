Buffer
======

The cell ``buffer`` is the monitor's unity-gain follower from ``hold`` to ``out``. It is a
two-stage Miller op amp: an nmos pair with a pmos mirror, and a pmos common-source output with an
nmos sink. It drives the 10 pF of the pad and the probe, and it takes 2 uA into ``ibias``. The
monitor ties ``minus`` to ``out``, and the loop-gain bench opens that connection.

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
     - 2 uA into the cell, the gate of the bias and tail devices
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V and ground

Circuit
-------

At ss_cold a pair of any reasonable size cannot keep its tail in saturation at a 0.25 V input,
because the nmos needs nearly all of the input as gate-source voltage there (design review, R3).
The tail current then falls by a factor of about eight across the range. In an ordinary two-stage
amplifier the mirror's diode voltage follows that current while the first stage's output is held
by the second stage's fixed current, and the imbalance bends the static curve.

We therefore let the second stage follow the first. MCOPY copies the diode current of the mirror
into the diode MSENSE, and the sink MSINK repeats MSENSE as many times as the output MSOURCE repeats
the mirror unit. The output then carries a fixed multiple of the first stage's current at every
level, so both mirror outputs sit at the same voltage, and the first stage stays balanced while
the tail collapses. The copy is also a second path from the pair to the output, which adds a
left-half-plane zero near the crossover and sinks a multiple of the whole tail current when the
output falls.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
   * - MBIAS1, MTAIL1
     - Bias diode on ``ibias`` and the tail, one unit each
   * - MMINUS1-2, MPLUS1-2, MDUMMYL, MDUMMYR
     - Input pair in two units a side, common-centroid with a dummy at each end
   * - MDIODE, MLOAD, MCOPY
     - Mirror diode, its load on ``first`` and the copy into ``copy``
   * - MSENSE
     - nmos diode on ``copy``
   * - MSOURCE1-15, MSINK1-15
     - Output stage, units of the mirror and of MSENSE
   * - CC, RZ
     - Miller capacitor from ``first`` and its nulling resistor to ``out``

Sizing
------

``sarprobe size buffer`` sizes the cell from the lookup tables at the five corners of the monitor.
Every operating point is solved from the tables: the tail node comes from the tail's current
against the pair's at its real drain voltage, then the mirror, the copy, the sink and the output.
The loop figures come from the small-signal network of all six inner nodes, solved at each
frequency, and the static THD from the follower's error at 64 points of the bench's sine. The
gain-bandwidth is set by the settling of the reconstructed waveform. One step of the 0.2 V sine
at 256 points a period is 4.9 mV at its steepest, and it should settle to the 0.2 mV bow that
-60 dBc allows within one sample period of 100.4 ns. That takes 5.07 MHz at tt.

The search takes the pair as wide as the hold node's budget allows, then the fewest output units,
and so the least current, for which some mirror width meets a 68 degree phase margin at every
corner and level, and 1.5 V/us at 0.45 V and -63 dBc of static THD at every corner. The Miller
capacitor is scaled onto the gain-bandwidth target, and the nulling resistor is the length that
gives the best margin. The aims sit above the limits because extraction adds about 100 fF of
wiring. The margin is checked with the final capacitor, after the last scaling.

Every device is predicted as a finger of its own width (lookup-table document, Finger width). A
role is ``units`` instances of one finger, since the layout's rows take one finger a device, and
the sizes file says ``units=`` beside the kit's ``w`` and ``ng``. The pair's finger is the widest
within the input budget, and the output and the sink repeat the mirror's finger and the sense
diode's finger. ``sarprobe size buffer`` at this revision chose these sizes, which
``build/sizing/buffer.md`` prints with the figure that set each.

.. list-table::
   :header-rows: 1

   * - Role
     - Size
     - Set by
   * - bias, tail
     - sg13_lv_nmos 4 um / 4 um, one unit each
     - Fixed, so that the tail copies the bias
   * - pair
     - sg13_lv_nmos 6.5 um / 2 um, two units a side
     - Widest within the 42 fF that the switch was first sized with, 39.9 fF at the worst corner
       and level
   * - mirror
     - sg13_lv_pmos 2 um / 1 um, one unit
     - Narrowest that leaves the pair 150 mV at 0.65 V (193 mV at the worst corner) and with which
       the fewest output units meet the aims
   * - output
     - 15 units of the mirror
     - Fewest units that meet the aims, with 69.6 degrees, 2.21 V/us and -66.7 dBc at the worst
   * - sink
     - 15 units of sg13_lv_nmos 0.5 um / 1 um
     - As many as the output's, the narrowest that keeps 85 % of its current at 0.25 V, 89.5 % at
       the worst corner
   * - compensation
     - cap_cmim 22.34 um square
     - Gain-bandwidth of 5.07 MHz at tt and 0.45 V
   * - zero
     - rppd 0.5 um / 50 um
     - Best phase margin at the worst corner and level

The offset sigma is predicted from the pair and from the mirror through gm3/gm1, with the
Pelgrom coefficients that ``sarprobe sweep mismatch`` measures (lookup-table document, Mismatch).
The copy and the sink add a current error to the output that the first stage's gain divides, and
it is left out because it is under 0.1 mV.

The switch sizing takes the buffer's predicted worst input capacitance, 39.9 fF, in place of the
42 fF budget (switch document).

Both ends of the range
----------------------

The tool reports the tail headroom, the tail current and the loop gain at both ends of the range
at every corner (design review, R3). These are predictions of ``sarprobe size buffer`` at this
revision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail VDS at 0.25 / 0.65 V (mV)
     - Tail current at 0.25 / 0.65 V (uA)
     - Loop gain at 0.25 / 0.65 V (dB)
     - Gain-bandwidth at 0.25 / 0.65 V (MHz)
   * - tt
     - 79 / 420
     - 1.55 / 2.09
     - 60.9 / 58.7
     - 3.99 / 5.40
   * - ss_cold
     - 16 / 337
     - 0.55 / 1.98
     - 63.7 / 59.1
     - 2.05 / 6.68
   * - ss_hot
     - 118 / 451
     - 1.68 / 2.10
     - 56.0 / 54.0
     - 3.02 / 3.76
   * - ff_cold
     - 64 / 413
     - 1.54 / 2.11
     - 64.4 / 62.8
     - 5.29 / 7.35
   * - ff_hot
     - 186 / 531
     - 1.96 / 2.20
     - 58.1 / 58.0
     - 3.63 / 4.22

At 0.25 V the tail keeps less than the 100 mV that the plan asks for at tt, ss_cold and ff_cold,
and only 16 mV at ss_cold, and the static curve holds anyway. The cost is speed at the bottom of
the range at ss_cold, where the loop slows to 2.05 MHz against 5.99 MHz at 0.45 V. Whether that
bends the reconstructed waveform is for the undersampling bench at ss_cold, which is not built
yet, and the pending list holds it.

Benches and figures
-------------------

Sign-off runs four benches on the extracted buffer at the five corners, each in the follower with
10 pF on ``out`` and 2 uA into ``ibias``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - buffer_loopgain
     - Middlebrook's double injection between ``out`` and ``minus`` at 0.25, 0.45 and 0.65 V
   * - buffer_static
     - DC curve at 64 points of one period of 0.45 V + 0.2 V sin, harmonics 2 to 9, and the tail's
       drain-source voltage at 0.25 V
   * - buffer_slew
     - Steps between 0.25 V and 0.65 V, 20 % to 80 %, the slower direction
   * - buffer_offset
     - ``out`` minus ``plus`` at 0.45 V, 30 mismatch samples at tt

The figures below are from ``signoff run signoff/monitor.toml`` on the extracted buffer at this
revision, with the prediction of ``sarprobe size buffer`` at this revision beside each in
brackets. The predicted slew rate is the one at 0.45 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gain-bandwidth at 0.45 V (MHz)
     - a few MHz
     - 5.05 (4.94)
     - 6.01 (5.99)
     - 3.58 (3.52)
     - 6.85 (6.59)
     - 4.13 (3.97)
   * - Phase margin, least level (deg)
     - 60 or more
     - 74.0 (74.1)
     - 75.1 (75.8)
     - 77.8 (78.0)
     - 69.6 (69.6)
     - 70.8 (70.2)
   * - Gain margin, least level (dB)
     -
     - 20.8
     - 19.8
     - 21.9
     - 19.4
     - 21.7
   * - DC loop gain, least level (dB)
     -
     - 58.6 (58.7)
     - 59.0 (59.1)
     - 54.1 (54.0)
     - 62.6 (62.8)
     - 57.9 (58.0)
   * - Static THD (dBc)
     - -60 or better
     - -78.7 (-73.4)
     - -75.5 (-72.3)
     - -75.0 (-66.7)
     - -83.5 (-78.8)
     - -79.6 (-72.6)
   * - Tail VDS at 0.25 V (mV)
     -
     - 78.4 (78.5)
     - 16.1 (16.1)
     - 118 (118)
     - 64.1 (64.2)
     - 186 (186)
   * - Slew rate (V/us)
     - 1 or more
     - 2.02 (2.60)
     - 1.72 (2.21)
     - 1.86 (2.41)
     - 2.21 (2.88)
     - 2.24 (3.09)

The static THD prediction is 3 to 8 dB pessimistic. The slew prediction is 29 to 38 % high,
since the model takes the tail current at 0.45 V, and the tail current falls as a step nears
0.25 V. The tail's drain-source voltage at 0.25 V agrees within 0.2 mV at every corner. The
predicted supply current of the buffer is 18.6 to 22.2 uA.

The offset sigma over 30 mismatch samples at tt is 1.73 mV in sign-off's run against 1.59 mV
predicted. The input capacitance at ``hold`` is predicted as 35.5 to 36.6 fF at 0.45 V and
39.9 fF at its worst level, 0.25 V at ss_cold.

Agreement check
---------------

``sarprobe agree buffer`` (``make agree``) predicts the gain-bandwidth, the phase margin at 0.45 V
and the offset sigma again from the sizes in the build, and runs the loop-gain bench and 30
offset samples (seeds 1 to 30) at tt on the schematic netlist. A pair that differs by more than
20 % fails it. Its run at this revision (``sarprobe agree buffer -j 6``) printed the following
and passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Bench
     - Difference
   * - Gain-bandwidth (MHz)
     - 4.94
     - 5.08
     - -2.8 %
   * - Phase margin at 0.45 V (deg)
     - 74.1
     - 75.0
     - -1.2 %
   * - Offset sigma (mV)
     - 1.59
     - 1.94
     - -18.0 %

The offset is the closest of the three to the bound. Thirty samples give a sigma with a standard
error of about 13 %, so an 18 % gap is about 1.4 standard errors, which sampling can explain,
but it leaves little room.

The planted fault ``tables_swapped`` reads the pmos tables as the nmos tables and the other way
round. The patch swaps them in ``sizing::shared::mos_tables``, the one point where every block's
sizing reads its tables, so it no longer reaches the buffer alone (design review, R12). In
sign-off's run at this revision the patched tool printed ``agree buffer: FAIL`` and exited with 2,
so the fault was caught. Sign-off's log gives only that verdict. The patched tool's figures are
those of the run in design review R12, 3.15 MHz against 5.08 MHz (-38.0 %) and an offset sigma
of 2.37 mV against 1.94 mV (+21.8 %), so the gain-bandwidth and the offset sigma each catch it.

Layout
------

The output stage lies along the bottom of the ring, each sink under its source, with MSENSE among
the sources. The input stage stands above it on its own ptap strip. Its pmos row holds the pbias
and tail units in the vdd well, then the pair as DMPMPPMPMD in an nwell of its own, which an ntap
ties to ``tail``. The pair's gate-to-bulk capacitance then follows the input instead of loading
``hold``. The two wells keep the distance that their ntaps' nBuLay needs (NBL.c).

The fold, bias, diode, load and copy stand side by side under the tail units, and those that the
tail units leave over stand in the gap between the wells. No nmos stands under the pair, so every
pair column keeps the pair's own pitch and the centroid stays exact. ``first`` and ``copy`` cross
between the stages on Metal3 jumpers at the right of the rows. RZ stands upright at the right
edge, from the ring up, and CC sits on the input rows beside it, where ``first`` enters its top
plate from below on TopMetal1. The placement helpers in ``src/layout/placement.rs`` build the
pair's common-centroid row from the pattern.

``signoff run signoff/monitor.toml --only drc,lvs,pex,lef`` gives these figures for the cell with
the sizes of ``tests/cases/buffer/pmos_pair.sizes``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 44.34 um by 54.5 um, 2416.5 um2
   * - Extracted wiring
     - 129.2 fF
   * - drc, lvs, pex, lef
     - Pass

The inner nets carry this wiring, the sum of the extracted capacitances on each.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - first
     - 36.1
   * - mirror
     - 15.9
   * - copy
     - 22.8
   * - tail
     - 27.1
   * - out
     - 23.1

The output stage is one row, so the cell grows with the output units. The wide case in
``tests/cases/buffer/wide.sizes``, with 30 output units of 8 um, is 80.34 um by 83.5 um.
