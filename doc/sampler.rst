Sampler
=======

The cell ``sampler`` is the front of the monitor. It holds the switch-and-hold core, the
bootstrap that lifts the switch's nmos gate during a pulse, and the pulse driver, laid out side by
side inside one substrate guard ring. A pulse at ``sample`` closes the switch for about 0.5 ns,
and ``hold`` moves towards ``in``. ``follow`` is a low-impedance copy of the held value, which the
buffer will give and which the benches give with an ideal copy.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - in
     - input
     - Node under observation, 0.25 V to 0.65 V
   * - sample
     - input
     - Sampling pulses, 0.5 ns wide, CMOS levels
   * - follow
     - input
     - Copy of the held value, the bootstrap's reference
   * - hold
     - output
     - Hold node, for the buffer
   * - vdd
     - supply
     - 1.2 V, 1.08 V to 1.32 V
   * - vss
     - supply
     - Ground and substrate, the outer ring

Circuit
-------

Why the boost is a fraction of vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan boosts the nmos gate to about vin + vdd from a capacitor whose bottom plate is driven from
``follow``, never from ``in`` (design review, R1). The gate then stands on the held value and not
on the input. Just after a fast falling edge the held value is still at the top of the range while
``in`` is at the bottom, so a whole vdd of boost puts vdd + 0.4 V across the switch's oxide (second
review, case 2). A fixed clamp on the gate level removes the boost at 1.32 V, because the clamp
then engages for almost every input.

We therefore keep the gate's limit on the held value and make the boost a fraction of vdd that
is small enough for the worst case. The boost capacitor CB is charged to vdd between ``boost``
and the bottom plate ``base``. A second capacitor CF, from the gate ``gate_n`` to ``base``, is
empty. During the pulse ``boost`` is joined to ``gate_n`` and ``base`` is driven to ``follow``.
Charge sharing then puts the gate at

.. math::

   V_{gate} = a \, V_{dd} + b \, V_{follow}, \quad
   a = \frac{C_B + C_{boost}}{C_{total}}, \quad b = \frac{C_B + C_F}{C_{total}}

where C_boost is the parasitic capacitance of ``boost``, which is precharged with CB, and
C_total is CB, CF and the parasitic capacitance of ``boost`` and ``gate_n``. CF keeps b near 1,
so the gate follows the held value, and a is set so that the gate stands no more than 1.27 V
above ``in`` when the held value is 0.65 V, ``in`` is 0.25 V and vdd is 1.32 V. With b = 0.9 this
gives a = 0.708 and a boost of 0.85 V at 1.2 V and 0.765 V at 1.08 V, less 0.1 times the held
value.

This costs drive at the slow corner, where the plan's full boost would be 1.08 V. The switch
is sized with this boost, and with each device read as a finger of its own width it meets the
sampler's THD share at ss_cold with 0.02 dB to spare (switch document).

Bootstrap
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Connection
     - Purpose
   * - CB
     - cap_cmim, ``base`` to ``boost``
     - Boost capacitor, precharged to vdd
   * - CF
     - cap_cmim, ``base`` to ``gate_n``
     - Divider, keeps the gate on the held value
   * - MP1
     - pmos, vdd to ``boost``, gate on ``gate_n``
     - Precharge while the switch is open
   * - MN2
     - nmos, ``base`` to vss, gate on ``release``
     - Holds ``base`` at ground until the gate is up, and grounds it when phi falls
   * - MN4
     - nmos, ``follow`` to ``base``, gate on ``gate_n``
     - Drives ``base`` from ``follow`` on the boosted gate
   * - MP5
     - pmos, ``boost`` to ``gate_n``, gate on ``control``
     - Joins the boost node to the gate
   * - MN6, MP6
     - ``control`` to ``base`` and to vdd, both on phi
     - Turn MP5 on and off
   * - MN7, MN8
     - cascode with its gate at vdd, then vss on phi_b
     - Pull the gate down without the boosted level across one device

MP1 and MP5 share one nwell tied to ``boost``, and MP6 has a well of its own on vdd. MP6 pulls
``control`` to vdd and not to ``boost``, because ``boost`` is still at the boosted level when phi
falls, and ``boost`` minus a grounded phi is more than the oxide takes. At vdd ``control`` already
holds MP5 within a few hundred millivolts of off, and MP5 is fully off once ``base`` is grounded.
Both capacitors have their top plate, the
kit's first terminal, on ``base``. ngspice stops with a time step too small when the 55 mohm
series resistor of the kit's cap_cmim sits on ``boost``, which also carries the pmos wells.

Pulse driver
~~~~~~~~~~~~

Two inverters make phi from ``sample``, a third makes phi_b and a fourth a late copy of phi. A
fifth inverter drives the pmos gate ``gate_p`` from the late copy, so that the pmos turns on
about when the boosted gate has risen. The release of ``base`` is NAND(phi, late). The base
therefore stays at ground while the gate is first lifted by charge sharing, and it is grounded
again as soon as phi falls.

The design review of this change
--------------------------------

Before the bootstrap was laid out, the change was read by one reviewer who had only the plan, the
specification and a description of the change. The findings and what became of them are in the
design review document (Review of the bootstrap change). Two were acted on. The devices that
started ``base`` on phi are gone, because they lifted ``boost`` above vdd while MP1 was still on,
and the charge-sharing formula now counts the boost node's own parasitic capacitance. The others
stand open on the pending list.

Sizes
-----

``sarprobe size sampler`` sizes the bootstrap and the driver at tt from the lookup tables, for the
switch that ``sarprobe size switch`` chose. Each transistor is one finger, because the rows draw
one finger per device, and is the least width that moves its node's charge in its time. The
boosted path has 50 ps, the gate's pull-down 50 ps through two devices in series, the pmos
gate's driver 30 ps, which is the edge that the switch model and the R1 check assume, and the
rest follows by a fan-out of 2.

A finger's current per micrometre changes with its width, so the current of a candidate width
is read from a finger of that width, and the width that this current needs is the next
candidate. The candidates settle in a few rounds. Where two neighbouring widths on the 100 nm
grid give each other back, we take the wider, which carries the charge. The sizing stops with an
error when the widths do not settle in 20 rounds. The node capacitances come from the fingers of
each role's width in the same way. The wiring on ``boost`` and ``gate_n`` (18 fF together) and on
``gate_p`` (13 fF) is the first extraction of the sampler. The capacitors come from the division.
``build/sizing/sampler.md`` prints every size with the figure that set it, and the run at this
revision (``sarprobe size sampler``) chose these.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Set by
   * - CB
     - cap_cmim 15.42 um square, 359.1 fF at tt
     - a = 0.713 at tt with the parasitic capacitance of 57.6 fF
   * - CF
     - cap_cmim 8.53 um square, 110.5 fF at tt
     - b = 0.891 at tt
   * - MN4
     - 8 um
     - Held at the 8 um limit, where 12.7 um would lift ``base`` and the boosted node, 48.8 fC,
       in 50 ps
   * - MP5
     - 6.1 um
     - 51.3 fC onto ``gate_n`` in 50 ps
   * - MN6, MP6
     - 1.9 um, 2 um
     - 16.9 fC on ``control``, in 25 ps to turn MP5 on and in 50 ps to turn it off
   * - MN7, MN8
     - 6.2 um each
     - 51.3 fC off ``gate_n`` in 50 ps through both
   * - MN2
     - 5.5 um
     - Holds ``base`` within 0.2 V of ground while CF couples the gate's fall into it, 138.7 fC
       in 100 ps
   * - MP1
     - 1.1 um
     - Recharges CB, 125.7 fC, within 1 ns
   * - gate_p inverter
     - nmos 1.7 um, pmos 3.6 um
     - 18.0 fC in 30 ps, an edge of 29.8 ps at tt
   * - release NAND
     - nmos 2.4 um, pmos 2.6 um
     - 13.2 fC onto MN2's gate in 30 ps
   * - late, phi_b, phi and first inverters
     - nmos 1.7, 1.9, 2.4 and 1.2 um, pmos 3.5, 3.8, 4.9 and 2.5 um
     - Fan-out of 2

The boost capacitor is far over the plan's 50 to 100 fF, because b = 0.9 needs CB and CF together
to be nine times the parasitic capacitance. The same run gives the division at each corner with
the drawn capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - CB (fF)
     - CF (fF)
     - Parasitic (fF)
     - a
     - b
     - Boost at 0.25 / 0.65 V (V)
     - Worst oxide (V)
   * - tt
     - 359.1
     - 110.5
     - 57.6
     - 0.713
     - 0.891
     - 0.828 / 0.784
     - 1.184
   * - ss_cold
     - 394.8
     - 121.4
     - 56.9
     - 0.718
     - 0.901
     - 0.751 / 0.711
     - 1.111
   * - ss_hot
     - 394.8
     - 121.4
     - 57.2
     - 0.718
     - 0.900
     - 0.751 / 0.711
     - 1.111
   * - ff_cold
     - 323.5
     - 99.6
     - 58.5
     - 0.706
     - 0.879
     - 0.902 / 0.854
     - 1.254
   * - ff_hot
     - 323.5
     - 99.6
     - 58.5
     - 0.707
     - 0.878
     - 0.903 / 0.854
     - 1.254

The worst oxide voltage in this table is the switch's gate over ``in`` with the held value at
0.65 V and ``in`` at 0.25 V, from the division at the corner's supply. It stays under 1.32 V at
every corner.

Benches
-------

Both benches run in sign-off on the extracted sampler at the five corners. Sign-off only runs a
bench for a row that uses it, so each figure has a stretch row in ``signoff/monitor.toml``, which
gates nothing, and a goal that reads the row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - sampler_dc
     - Three samplers at 0.25, 0.45 and 0.65 V DC through 1 kohm with 10 fF at ``in``, ``follow``
       an ideal copy of ``hold``, 42 fF at ``hold`` for the buffer, pulses every 100 ns, figures
       from the sixth pulse, worst level
     - gate_boost_v, boost_rise_ps, hold_error_mv, kickback_mv, feedthrough_db
   * - square_wave
     - 10 MHz square wave from 0.25 to 0.65 V with 0.3 ns edges at 1.32 V, M = 256 after 3 us,
       ``follow`` through a 1 V/us follower of ``hold``, gate to source and gate to drain of
       every transistor
     - oxide_max_v, and the worst of the switch, the bootstrap and the driver

A test (``tests/benches.rs``) checks that the square-wave bench measures both channel ends of
every transistor in the sampler's netlist.

Figures
-------

The figures below come from ``signoff run signoff/monitor.toml`` on the extracted sampler at
this revision, with the sizes of ``sarprobe size switch`` and ``sarprobe size sampler``. The
levels are the worst of 0.25, 0.45 and 0.65 V, and the oxide runs are at 1.32 V at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gate boost over in (V)
     - 0.803
     - 0.437
     - 0.643
     - 0.899
     - 0.885
   * - Boost rise, 10 % to 90 % (ps)
     - 229
     - 404
     - 368
     - 134
     - 138
   * - Held error (mV)
     - -2.52
     - 4.00
     - 2.34
     - -2.75
     - -2.81
   * - Kickback (mV)
     - 17.6
     - 8.76
     - 9.72
     - 18.4
     - 15.5
   * - Feedthrough (dB)
     - -39.1
     - -40.3
     - -40.6
     - -38.9
     - -39.2
   * - Oxide, whole sampler (V)
     - 1.428
     - 1.448
     - 1.444
     - 1.415
     - 1.400
   * - Oxide, switch (V)
     - 1.162
     - 1.193
     - 1.124
     - 1.186
     - 1.148
   * - Oxide, bootstrap (V)
     - 1.428
     - 1.448
     - 1.444
     - 1.415
     - 1.400
   * - Oxide, driver (V)
     - 1.398
     - 1.418
     - 1.405
     - 1.397
     - 1.375

The switch stays within 1.32 V of its channel on the full-range square wave at every corner,
which is what the fraction was chosen for. The oxide goal of 1.32 V over the whole sampler is not
met. The worst device is the base reset MN2, whose gate is at vdd while ``base`` dips below
ground when the gate is pulled down, then MP5 between ``control`` and ``gate_n``. In the driver
the first inverter's output overshoots vdd by up to 0.1 V through its gate-drain capacitance on
the bench's 30 ps edges of ``sample``. The goal stands on the pending list with these figures.

At the slow corners the boost is late and low. The driver and the charge sharing through MP5
take most of the pulse before the release lets go of ``base``, and MN4's own drive is the
reduced boost. The switch still samples, through its pmos, with 2.3 to 4.0 mV of held error.

Against the previous revision's extracted sampler (``signoff run signoff/monitor.toml`` at that
revision), this revision's sizing grew the switch from an nmos of 0.8 um and a pmos of 1.2 um to
1.2 um and 1.75 um, the narrowest that meets the switch's bounds once each device is read as a
finger of its own width. The feedthrough, which lay between -43.7 and -41.8 dB, now lies between
-40.6 and -38.9 dB, past the -40 dB feedthrough row at tt, ff_cold and ff_hot. The kickback rose
at tt from 15.6 to 17.6 mV and at the slow corners from 7.4 to 8.8 mV (ss_cold) and 8.4 to 9.7 mV
(ss_hot), and fell at the fast corners from 20.5 to 18.4 mV (ff_cold) and 16.1 to 15.5 mV
(ff_hot). The gate boost at the slow corners rose from 0.302 to 0.437 V at ss_cold and from 0.587
to 0.643 V at ss_hot. The worst oxide voltage over the corners, 1.397 to 1.435 V before, is now
1.400 to 1.448 V. The switch sizing cannot see the feedthrough, because its model drives both
gates with ideal 30 ps edges (design review R10), and it predicts -54.1 to -57.6 dB (switch
document). The feedthrough row itself is judged by the monitor's feedthrough bench, which is not
built yet.

Prediction against the bench
----------------------------

``build/sizing/sampler.figures`` (``sarprobe size sampler`` at this revision) predicts the boost
from the division, and the kickback, feedthrough and held error from the switch model with that
division and 30 ps edges. The table sets each prediction beside the sampler_dc figure of
``signoff run signoff/monitor.toml`` at this revision, at every corner and level. Each cell gives
the prediction, the bench and the prediction's error against the bench, in percent, or in dB for
the feedthrough. A pair off by more than 20 %, or by more than 3 dB, is a miss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Gate boost (V)
     - Kickback (mV)
     - Feedthrough (dB)
     - Held error (mV)
   * - tt
     - 0.25
     - 0.828 / 0.822, +0.8 %
     - 3.26 / 12.39, -74 %, miss
     - -57.8 / -41.8, -16.0 dB, miss
     - 0.65 / 0.60, +7.4 %
   * - tt
     - 0.45
     - 0.806 / 0.812, -0.8 %
     - 3.60 / 15.46, -77 %, miss
     - -57.6 / -41.5, -16.1 dB, miss
     - -0.74 / -0.86, -14 %
   * - tt
     - 0.65
     - 0.784 / 0.803, -2.3 %
     - 1.70 / 17.58, -90 %, miss
     - -60.7 / -39.1, -21.7 dB, miss
     - -0.96 / -2.52, -62 %, miss
   * - ss_cold
     - 0.25
     - 0.751 / 0.678, +11 %
     - 3.25 / 8.29, -61 %, miss
     - -56.4 / -41.0, -15.4 dB, miss
     - 1.17 / 2.26, -48 %, miss
   * - ss_cold
     - 0.45
     - 0.731 / 0.583, +25 %, miss
     - 2.24 / 8.54, -74 %, miss
     - -63.0 / -40.6, -22.4 dB, miss
     - -0.35 / 0.56, -163 %, miss
   * - ss_cold
     - 0.65
     - 0.711 / 0.437, +63 %, miss
     - 2.31 / 8.76, -74 %, miss
     - -57.2 / -40.3, -16.9 dB, miss
     - -1.39 / 4.00, -135 %, miss
   * - ss_hot
     - 0.25
     - 0.751 / 0.705, +6.5 %
     - 2.80 / 6.87, -59 %, miss
     - -57.9 / -41.5, -16.4 dB, miss
     - 0.80 / 2.34, -66 %, miss
   * - ss_hot
     - 0.45
     - 0.731 / 0.691, +5.8 %
     - 2.53 / 8.20, -69 %, miss
     - -60.6 / -41.5, -19.1 dB, miss
     - -0.66 / 1.54, -143 %, miss
   * - ss_hot
     - 0.65
     - 0.711 / 0.643, +11 %
     - 2.05 / 9.72, -79 %, miss
     - -59.7 / -40.6, -19.2 dB, miss
     - -1.05 / 1.70, -161 %, miss
   * - ff_cold
     - 0.25
     - 0.902 / 0.924, -2.4 %
     - 3.36 / 14.48, -77 %, miss
     - -58.6 / -40.8, -17.8 dB, miss
     - 0.14 / -0.52, -127 %, miss
   * - ff_cold
     - 0.45
     - 0.878 / 0.912, -3.7 %
     - 4.72 / 17.01, -72 %, miss
     - -54.9 / -40.5, -14.5 dB, miss
     - -1.09 / -1.34, -19 %
   * - ff_cold
     - 0.65
     - 0.854 / 0.899, -5.0 %
     - 2.95 / 18.44, -84 %, miss
     - -60.6 / -38.9, -21.7 dB, miss
     - -0.97 / -2.75, -65 %, miss
   * - ff_hot
     - 0.25
     - 0.903 / 0.910, -0.8 %
     - 3.01 / 12.53, -76 %, miss
     - -57.7 / -41.5, -16.2 dB, miss
     - -0.18 / -0.31, -41 %, miss
   * - ff_hot
     - 0.45
     - 0.878 / 0.898, -2.2 %
     - 4.05 / 14.25, -72 %, miss
     - -56.2 / -40.9, -15.4 dB, miss
     - -0.99 / -1.52, -35 %, miss
   * - ff_hot
     - 0.65
     - 0.854 / 0.885, -3.5 %
     - 1.27 / 15.46, -92 %, miss
     - -67.3 / -39.2, -28.1 dB, miss
     - -0.47 / -2.81, -83 %, miss

The boost agrees within 5.1 % at tt and the fast corners and within 11 % at ss_hot, so the
charge division and the extracted parasitic capacitance are in the model. At ss_cold it misses at
0.45 V and 0.65 V. The division gives the level that the charge sharing settles to, while the
bench's gate there rises for about 400 ps and stays under that level within the pulse.

Kickback and feedthrough miss at every corner and level. The bench's kickback is 2.5 to 12 times
the predicted one, and its feedthrough 14.5 to 28.1 dB higher. The model moves both gates in
30 ps at the same time, while the real nmos gate rises in 126 to 404 ps over the corners and
levels (209 to 229 ps at tt) after the pmos gate has fallen in about 30 ps, and the turn-off
edges are not matched either. Each device's charge then reaches ``in`` and ``hold`` alone
instead of cancelling. The held errors are at most 4.0 mV, but 12 of the 15 pairs miss. The
pairs are 0.04 to 5.4 mV apart. At ss_cold and ss_hot the bench holds above the input at all
three levels, while the model holds below it at 0.45 V and 0.65 V. The kickback and feedthrough
misses stand on the pending list.

Layout and sign-off
-------------------

The driver, the bootstrap and the switch stand side by side, and one ptap ring surrounds all
three. Signals between the cells change tracks on Metal3 lanes in the gaps. ``signoff run
signoff/monitor.toml`` at this revision passes drc, lvs, pex and lef for all four cells and
gives these sizes and wiring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Extracted wiring (fF)
   * - driver
     - 15.84 by 18.42
     - 24.5
   * - bootstrap
     - 33.785 by 29.97
     - 40.1
   * - switch
     - 11.65 by 8.56
     - 4.2
   * - sampler
     - 71.255 by 34.11
     - 90.1

The kit's PCell library writes and deletes fixed file names in the temporary folder, so two
KLayout runs at once break each other. Each run of ours gets a temporary folder of its own.
