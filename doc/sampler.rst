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
is sized again with this boost, and its nmos grows to 2.7 um to meet the sampler's THD share
(switch document).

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
each role's width in the same way. The wiring on ``boost`` and ``gate_n``
(18 fF together) and on ``gate_p`` (13 fF) is the first extraction of the sampler. The
capacitors come from the division. ``build/sizing/sampler.md`` prints every size with the figure
that set it, and the run at this revision chose these.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Set by
   * - CB
     - cap_cmim 16.15 um square, 394 fF at tt
     - a = 0.713 at tt with the parasitic capacitance of 62.9 fF
   * - CF
     - cap_cmim 8.91 um square, 120 fF at tt
     - b = 0.89 at tt
   * - MN4
     - 8 um
     - Held at the 8 um limit, where 13.6 um would lift ``base`` and the boosted node in 50 ps
   * - MP5
     - 6.8 um
     - 56.7 fC onto ``gate_n`` in 50 ps
   * - MN7, MN8
     - 6.8 um each
     - 56.7 fC off ``gate_n`` in 50 ps through both
   * - MN2
     - 6 um
     - Holds ``base`` within 0.2 V of ground while CF couples the gate's fall into it
   * - MP1
     - 1.2 um
     - Recharges CB within 1 ns
   * - gate_p inverter
     - nmos 1.9 um, pmos 4.3 um
     - 21.1 fC in 30 ps

The boost capacitor is far over the plan's 50 to 100 fF, because b = 0.9 needs CB and CF together
to be nine times the parasitic capacitance.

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
     - 0.801
     - 0.442
     - 0.640
     - 0.899
     - 0.886
   * - Boost rise, 10 % to 90 % (ps)
     - 233
     - 404
     - 368
     - 132
     - 135
   * - Held error (mV)
     - -2.84
     - 3.01
     - 2.19
     - -3.28
     - -4.23
   * - Kickback (mV)
     - 27.8
     - 17.3
     - 16.1
     - 30.6
     - 25.6
   * - Feedthrough (dB)
     - -39.4
     - -41.7
     - -40.7
     - -38.8
     - -39.3
   * - Oxide, whole sampler (V)
     - 1.422
     - 1.438
     - 1.442
     - 1.415
     - 1.401
   * - Oxide, switch (V)
     - 1.125
     - 1.139
     - 1.095
     - 1.151
     - 1.107
   * - Oxide, bootstrap (V)
     - 1.422
     - 1.438
     - 1.442
     - 1.415
     - 1.401
   * - Oxide, driver (V)
     - 1.397
     - 1.416
     - 1.404
     - 1.396
     - 1.374

The switch stays within 1.32 V of its channel on the full-range square wave at every corner,
which is what the fraction was chosen for. The oxide goal of 1.32 V over the whole sampler is not
met. The worst device is the base reset MN2, whose gate is at vdd while ``base`` dips below
ground when the gate is pulled down, then MP5 between ``control`` and ``gate_n``. In the driver
the first inverter's output overshoots vdd by up to 0.1 V through its gate-drain capacitance on
the bench's 30 ps edges of ``sample``. The goal stands on the pending list with these figures.

At the slow corners the boost is late and low. The driver and the charge sharing through MP5
take most of the pulse before the release lets go of ``base``, and MN4's own drive is the
reduced boost. The switch still samples, through its pmos, with 2 to 3 mV of held error.

The switch of this revision is more than three times as wide as the last one's, which the THD
share asks for. Its kickback is 16 to 31 mV, and its feedthrough of -38.8 dB at ff_cold,
-39.3 dB at ff_hot and -39.4 dB at tt lies past the -40 dB row, which the monitor's feedthrough
bench will judge. The switch sizing does not see this, because its model predicts 16 to 23 dB
less feedthrough (below).

Prediction against the bench
----------------------------

``build/sizing/sampler.figures`` predicts the boost from the division and the kickback,
feedthrough and held error from the switch model with that division and 30 ps edges. At tt the
bench gives the following.

.. list-table::
   :header-rows: 1

   * - Figure, 0.25 / 0.45 / 0.65 V
     - Predicted
     - sampler_dc
     - Within 20 %
   * - Gate boost (V)
     - 0.828 / 0.806 / 0.785
     - 0.820 / 0.811 / 0.801
     - yes, within 2.1 %
   * - Kickback (mV)
     - 6.80 / 6.50 / 2.99
     - 21.0 / 26.6 / 27.8
     - no, 3 to 9 times more
   * - Feedthrough (dB)
     - -58.8 / -58.0 / -62.1
     - -42.8 / -42.4 / -39.4
     - no, 16 to 23 dB more
   * - Held error (mV)
     - 0.57 / -0.59 / -0.72
     - 0.90 / -0.26 / -2.84
     - no, 0.33 mV to 2.1 mV apart

The boost agrees, so the charge division and the extracted parasitic capacitance are in the
model. Kickback and feedthrough are misses. The model moves both gates in 30 ps at the same
time, while the real nmos gate rises in 204 to 233 ps after the pmos gate has fallen in about
30 ps, and at turn-off the two edges are 30 to 40 ps apart. Each device's charge then reaches
``in`` and ``hold`` alone instead of cancelling. Both misses stand on the pending list.

Layout and sign-off
-------------------

The driver, the bootstrap and the switch stand side by side, and one ptap ring surrounds all
three. Signals between the cells change tracks on Metal3 lanes in the gaps. ``signoff run``
passes drc, lvs, pex and lef for all four cells at this revision.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Extracted wiring (fF)
   * - driver
     - 15.84 by 19.12
     - 25.4
   * - bootstrap
     - 34.52 by 31.08
     - 41.0
   * - switch
     - 16.93 by 12.26
     - 6.5
   * - sampler
     - 77.27 by 35.22
     - 93.9

The kit's PCell library writes and deletes fixed file names in the temporary folder, so two
KLayout runs at once break each other. Each run of ours gets a temporary folder of its own.
