Sampler
=======

The cell ``sampler`` is the front of the monitor. It holds the switch-and-hold core, the
bootstrap that lifts the switch's nmos gate during a pulse, and the pulse driver, laid out side by
side inside one substrate guard ring. A pulse at ``sample`` closes the switch for about 0.5 ns,
and ``hold`` moves towards ``in``. ``follow`` is a low-impedance copy of the held value, which the
buffer gives in the monitor.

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
sampler's THD share at ss_cold with 0.02 dB to spare (switch document). ``sarprobe size
sampler`` then widens it until one pulse on the modelled gates moves 0.9 of a step (Sizes).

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
     - nmos, ``base`` to vss, gate on ``reset``
     - Holds ``base`` at ground while the switch is open, and lets go of it as the pulse starts
   * - MN4
     - nmos units, ``follow`` to ``base``, gates on ``gate_n``
     - Drive ``base`` from ``follow`` on the boosted gate
   * - MP5
     - pmos units, ``boost`` to ``gate_n``, gates on ``control``
     - Join the boost node to the gate
   * - MN6, MP6
     - ``control`` to ``base`` and to vdd, both on phi
     - Turn MP5 on and off
   * - MN7, MN8
     - cascode with its gate at vdd, then vss on ``reset``
     - Pull the gate down without the boosted level across one device

MP1 and MP5 share one nwell tied to ``boost``, and MP6 has a well of its own on vdd. MP6 pulls
``control`` to vdd and not to ``boost``, because ``boost`` is still at the boosted level when phi
falls, and ``boost`` minus a grounded phi is more than the oxide takes. At vdd ``control`` already
holds MP5 within a few hundred millivolts of off, and MP5 is fully off once ``base`` is grounded.
Both capacitors have their top plate, the
kit's first terminal, on ``base``. ngspice stops with a time step too small when the 55 mohm
series resistor of the kit's cap_cmim sits on ``boost``, which also carries the pmos wells.

MN4 and MP5 need more width than one finger of 8 um gives. Each is repeated as units of one
finger, MN4A, MN4B and on, as many as the sizing asks for (Sizes). The netlist lists every unit
as an instance of its own, and the layout draws each unit as a device in a column of its own.

Pulse driver
~~~~~~~~~~~~

Two inverters make phi from ``sample``, and two more make phi_b and a late copy of phi. The gate
reset ``reset`` is NOR(phi, late), which drives the bootstrap's MN8 and MN2. It falls one stage after phi
rises, so the cascode lets go of the gate and MN2 lets go of ``base`` at once, and the boost
starts. It rises only when the late copy falls, two stages after phi falls. The nmos gate
therefore stays up two stages longer than the pulse, which stretches the sampling window at
every corner by about the bootstrap's own turn-on delay.

Two more inverters drive the pmos gate ``gate_p`` from the reset, through ``reset_b``. gate_p
rises two stages after the reset rises, when the cascode has pulled the nmos gate down, and it
falls when the boosted gate has risen. Both turn-off edges of the switch thus follow the one
reset. reset_b is widened and the gate_p inverter's nmos narrowed on the gate model, so that the
pmos gate's edges match the nmos gate's at both ends (Sizes).

.. list-table::
   :header-rows: 1

   * - Stage
     - Input
     - Output
     - Devices
   * - First inverter
     - ``sample``
     - sample_b
     - MN1, MP1
   * - phi
     - sample_b
     - ``phi``
     - MN2, MP2
   * - phi_b
     - ``phi``
     - phi_b
     - MN3, MP3
   * - Late copy
     - phi_b
     - late
     - MN4, MP4
   * - Reset NOR
     - ``phi``, late
     - ``reset``
     - MN5 and MN6 in parallel, MP5 on phi and MP6 on late in series from vdd
   * - reset_b
     - ``reset``
     - reset_b
     - MN7, MP7
   * - gate_p
     - reset_b
     - ``gate_p``
     - MN8, MP8

The driver's ports are ``sample``, ``phi``, ``reset``, ``gate_p``, vdd and vss. phi_b and the
late copy stay inside it.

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
switch that ``sarprobe size switch`` chose, and then widens the switch (Switch width). Each
transistor is one finger, because the rows draw one finger per device, and is the least width
that moves its node's charge in its time. The boosted path has 50 ps, and so has the gate's
pull-down through two devices in series. The base drive MN4 has 100 ps, twice the gate's time,
because ``base`` follows once MP5 has joined the boost capacitor to the gate. At 50 ps its own
capacitance ran away to six units of 8 um and a boost capacitor of 1.2 pF, all of whose charge
comes from ``follow``. The reset NOR and reset_b have 30 ps, the edge that the switch model and
the R1 check assume, with half the current in the NOR's two pmos in series. The gate_p inverter
has the 50 ps of the gate's pull-down. The rest follows by a fan-out of 2.

A finger's current per micrometre changes with its width, so the current of a candidate width
is read from a finger of that width, and the width that this current needs is the next
candidate. The candidates settle in a few rounds. Where two neighbouring widths on the 100 nm
grid give each other back, we take the wider, which carries the charge. The sizing stops with an
error when the widths do not settle in 20 rounds. The node capacitances come from the fingers of
each role's width and its units in the same way. The wiring on ``boost``, ``gate_n`` and
``gate_p`` comes from the wiring file (Model of the gate). The capacitors come from the division.

Where the charge of MP5 or MN4 needs more than one finger of 8 um, the role takes as many units
of 8 um as the needed width over 8 um, rounded up. Each unit adds its capacitance to the boosted
node, so the needed width and the units are found together over the sizing's rounds. Other
devices are held at 8 um where they need more, and the report says so beside them.

Two sizes are then set on the gate model instead of by charge and time. reset_b is widened from
its 30 ps size until the pmos gate rises no later than the nmos gate falls at tt and 0.45 V,
within 5 ps. Each try is a run of the gate model, so the scale is found by a secant on the
modelled turn-off skew. The gate_p inverter's nmos is narrowed so that the pmos gate falls in the
time that the boosted gate rises at tt. A pmos that turned on in 50 ps while the nmos gate was
still rising put 10 mV on ``hold`` at every pulse.

``build/sizing/sampler.md`` prints every size with the figure that set it and the reason for its
units. The sizing at 73412db (``sarprobe size monitor``), on the pmos-input buffer, chose these.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Set by
   * - Switch
     - nmos 3.4 um, pmos 5 um
     - Widened from the switch sizing's 1.4 um and 2.05 um until alpha on the modelled gates is
       at least 0.9 at every corner and level (Switch width)
   * - CB
     - cap_cmim 21.87 um square, 720.9 fF at tt
     - a = 0.713 at tt with the parasitic capacitance of 115.6 fF
   * - CF
     - cap_cmim 12.1 um square, 221.6 fF at tt
     - b = 0.891 at tt
   * - MN4
     - 2 units of 8 um
     - 12.5 um lifts ``base`` and the boosted node, 96.3 fC, in 100 ps
   * - MP5
     - 2 units of 8 um
     - 12.2 um moves 103.2 fC onto ``gate_n`` in 50 ps
   * - MN6, MP6
     - 4.4 um, 5.3 um
     - 43.5 fC on ``control``, in 25 ps to turn MP5 on and in 50 ps to turn it off
   * - MN7, MN8
     - 8 um each
     - Held at the 8 um limit, where 12.2 um would move 103.2 fC off ``gate_n`` in 50 ps through
       both
   * - MN2
     - 8 um
     - Held at the 8 um limit, where 10.7 um would hold ``base`` within 0.2 V of ground while CF
       couples the gate's fall into it, 278.4 fC in 100 ps
   * - MP1
     - 2.2 um
     - Recharges CB, 248.3 fC, within 1 ns
   * - reset NOR
     - nmos 3.3 um, pmos 8 um
     - 38.3 fC onto the gates of MN8 and MN2 in 30 ps. The pmos is held at the 8 um limit,
       where 15.4 um is needed
   * - reset_b
     - nmos 4.4 um, pmos 8 um
     - 11.8 fC onto the gate_p inverter in 30 ps gives 1.2 um and 2.4 um. Both are widened 3.64
       times, the pmos up to the 8 um limit, which leaves the pmos gate 1.3 ps ahead of the nmos
       gate at turn-off at tt and 0.45 V on the modelled gates
   * - gate_p inverter
     - nmos 0.6 um, pmos 3.8 um
     - 31.7 fC in 50 ps gives 1.8 um and 3.8 um. The nmos is narrowed 0.29 times so that the
       pmos gate falls in the time that the boosted gate rises at tt
   * - late, phi_b, phi and first inverters
     - nmos 1.9, 0.9, 4 and 2 um, pmos 3.8, 2, 8 and 4 um
     - Fan-out of 2

The boost capacitor is far over the plan's 50 to 100 fF, because b = 0.9 needs CB and CF together
to be nine times the parasitic capacitance, and the units of MN4 and MP5 carry much of that
capacitance. The same run gives the division at each corner with the drawn capacitors.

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
     - 720.9
     - 221.6
     - 115.6
     - 0.713
     - 0.891
     - 0.828 / 0.785
     - 1.185
   * - ss_cold
     - 792.7
     - 243.5
     - 114.1
     - 0.718
     - 0.901
     - 0.751 / 0.711
     - 1.111
   * - ss_hot
     - 792.7
     - 243.5
     - 114.6
     - 0.718
     - 0.900
     - 0.751 / 0.711
     - 1.111
   * - ff_cold
     - 649.2
     - 199.6
     - 117.2
     - 0.706
     - 0.879
     - 0.902 / 0.854
     - 1.254
   * - ff_hot
     - 649.2
     - 199.6
     - 117.4
     - 0.707
     - 0.878
     - 0.903 / 0.854
     - 1.254

The worst oxide voltage in this table is the switch's gate over ``in`` with the held value at
0.65 V and ``in`` at 0.25 V, from the division at the corner's supply. It stays under 1.32 V at
every corner.

Switch width
~~~~~~~~~~~~

The switch sizing drives both gates with ideal 30 ps edges (switch document), so it cannot see
how the real gates rise and fall. ``sarprobe size sampler`` therefore starts from its widths and
widens the nmos in steps of 0.2 um, with the pmos in the same ratio, until one pulse closes at
least 0.9 of a step at every corner and level on the modelled gates. Each width gets a driver and
a bootstrap of its own. The edges are matched at the first width and their scales carried to the
wider ones. At the first width that reaches 0.9 the edges are matched again, and alpha is judged
again on them. The sizing at 73412db went through these widths from the switch sizing's
1.4/2.05 um.

.. list-table::
   :header-rows: 1

   * - nmos / pmos (um)
     - Edges
     - Least alpha, at ss_cold and 0.65 V
   * - 1.4 / 2.05
     - carried
     - 0.694
   * - 1.6 / 2.3
     - carried
     - 0.729
   * - 1.8 / 2.6
     - carried
     - 0.762
   * - 2 / 2.9
     - carried
     - 0.790
   * - 2.2 / 3.2
     - carried
     - 0.813
   * - 2.4 / 3.5
     - carried
     - 0.833
   * - 2.6 / 3.8
     - carried
     - 0.849
   * - 2.8 / 4.1
     - carried
     - 0.863
   * - 3 / 4.4
     - carried
     - 0.875
   * - 3.2 / 4.7
     - carried
     - 0.887
   * - 3.4 / 5
     - carried
     - 0.909
   * - 3.4 / 5
     - matched
     - 0.910

With the landed nmos-input buffer the same search stopped at 2.8/4.1 um, where the matched edges
gave 0.907. The pmos-input buffer puts 48.7 fF on ``hold`` against 39.9 fF, and at 2.8/4.1 um the
model's alpha is now 0.863, so the sizing went on to 3.4/5 um. The extracted monitor gives 0.940
at ss_cold and 0.65 V on that switch (Figures with the pmos-input buffer).

Resize
------

At the previous revision (debe9ef) the switch barely sampled at the slow corners. Its sign-off
run gave one pulse 0.022 of a step at ss_cold and 0.45 V and a THD at ``hold`` of -16.05 dBc
there. At its worst level the boosted gate rose in 404 ps to 0.437 V over ``in``, inside a pulse
of 0.5 ns. Sizing alone could not reach alpha of 0.9 from there. The switch sizing sees ideal
edges, the rows hold MP5 and MN4 to one finger of 8 um each, and a wider switch does not make a
late gate earlier. The circuit therefore changed in three ways (Circuit).

* The reset NOR holds the nmos gate up two stages after phi falls, which stretches the window by
  about the bootstrap's turn-on delay.
* MP5 and MN4 repeat as units of 8 um, so that the boosted path gets the width that its charge
  needs and the gate rises sooner at the slow corners.
* The pmos gate follows the reset through reset_b, so that both turn-off edges come from one
  signal, and its path is matched to the nmos gate at both edges by the gate model.

Before the first attempt the changes were tried on schematic decks outside the repository,
derived from sign-off's extracted sampler with edits, with one pulse from a held value 20 mV off
and ``follow`` an ideal copy of ``hold``. Doubling MP5 lifted alpha at ss_cold from
0.26/0.11/0.34 to 0.58/0.42/0.50. The NOR reset, stretching the window, lifted it from
0.82/0.69/0.75 to 0.94/0.89/0.87 at 2.4/3.5 um. Driving gate_p from the reset through reset_b
brought the turn-off skew to within about 40 ps.

The order of work is to match the pmos gate's edges to the nmos gate's first, then to widen the
switch, the pmos with the nmos so that their charges stay balanced, and then to size the
bootstrap and the driver for the larger gate. ``sarprobe size sampler`` now works in that order
in one run (Switch width). The attempts below got there in steps. Each row is ``signoff run
signoff/monitor.toml`` on that attempt's sampler, extracted, with the extracted buffer on
``follow``, and gives the worst over the five corners. The turn-off skew is sampler_dc's,
positive when the pmos gate is later. The bandwidth at tt is the model's against the bench's.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sampler
     - alpha, least
     - THD at ``hold`` (dBc)
     - THD at ``out`` (dBc)
     - ``out`` error HD2 (dBc)
     - Kickback (mV)
     - Feedthrough (dB)
     - Turn-off skew (ps)
     - Oxide (V)
     - Bandwidth at tt, model / bench (MHz)
   * - debe9ef
     - NAND release, 1.2/1.75 um
     - 0.022, ss_cold
     - -16.05, ss_cold
     - -16.05
     - not measured
     - 18.4
     - -38.9
     - not measured
     - 1.448
     - 1231 on ideal edges / 1525, -19.3 %
   * - 1
     - Reset NOR, MN4 4 units and MP5 2 units at 50 ps, 1.2/1.75 um
     - 0.673, ss_cold
     - -55.51, ss_hot
     - -47.35, ss_cold
     - -52.07, ss_cold
     - 15.8
     - -38.0
     - +49.5 to +147.4
     - 1.504
     - not compared
   * - 2
     - Switch widened by the model to 2.6/3.8 um, base drive 100 ps, edges by rule
     - 0.897, ss_cold
     - -57.97, tt
     - -49.21, ss_cold
     - -55.49, ss_cold
     - 31.4
     - -33.4
     - +28 to +81
     - 1.501
     - 1483 / 1224, +21.2 %
   * - 3
     - Turn-off edges matched through reset_b, 2.4/3.5 um
     - 0.895, ss_cold
     - -54.53, ff_hot
     - -47.87, ss_cold
     - -55.34, ss_cold
     - 20.0
     - -33.5
     - -16.3 to +15.2
     - 1.498
     - 1457 / 1208, +20.6 %
   * - 4, final
     - Turn-on edge matched too, gate_p nmos 0.5 um, 2.8/4.1 um
     - 0.916, ss_cold
     - -51.93, ff_hot
     - -48.83, ss_cold
     - -55.28, ss_cold
     - 15.6
     - -34.8
     - -16.7 to +14.7
     - 1.498
     - 1512 / 1229, +23.0 %

Attempt 1 used the first sizing of the reset NOR, with MN4 of 4 units and MP5 of 2 units of
8 um and CB 23.6 um square. Its pmos gate turned off 49.5 to 147.4 ps after the nmos gate. The
model's wider switch of attempt 2 brought alpha close to 0.9 but doubled the kickback, and
matching the turn-off edges in attempt 3 brought the skew within 16.3 ps and the kickback back to
20.0 mV. Attempt 4 also matched the turn-on edge and reached alpha of 0.9.

At the final attempt alpha, kickback and bandwidth meet their goals, 0.916 at ss_cold and 0.25 V
against at least 0.9, 15.6 mV at ff_hot against at most 20.5 mV, and 1201 MHz at ss_hot against
at least 400 MHz. The THD at ``hold`` got worse over the last two attempts, and five goals and
the bandwidth acceptance pair are still missed. Each stands on the pending list with these
figures.

.. list-table::
   :header-rows: 1

   * - Goal
     - Final run, worst corner
     - Bound
   * - THD at ``hold``
     - -51.93 dBc at ff_hot
     - at most -55 dBc
   * - THD at ``out``
     - -48.83 dBc at ss_cold
     - at most -50 dBc
   * - Second harmonic of the ``out`` error
     - -55.28 dBc at ss_cold
     - at most -60 dBc
   * - Feedthrough
     - -34.8 dB at ff_hot, -34.8 to -39.4 dB over the corners
     - at most -41.8 dB
   * - Oxide, whole sampler at 1.32 V
     - 1.498 V at ss_cold
     - at most 1.32 V
   * - Bandwidth acceptance pair at tt
     - 1512 MHz predicted against 1229 MHz, +23.0 %
     - within 20 %

Benches
-------

Five benches run in sign-off on the extracted sampler at the five corners. Sign-off only runs a
bench for a row that uses it, so each figure has a stretch row in ``signoff/monitor.toml``, which
gates nothing, and a goal that reads the row. Every bench drives ``in`` through the benches'
source of 1 kohm with 10 fF. The first two give ``follow`` from an ideal copy of ``hold`` or a
slow follower. The last three measure the sampler as the monitor uses it, with ``hold`` into the
extracted buffer, whose ``out`` carries 10 pF and drives ``follow``, because each pulse takes
charge from ``follow`` (design review, R9).

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - sampler_dc
     - Three samplers at 0.25, 0.45 and 0.65 V DC through 1 kohm with 10 fF at ``in``, ``follow``
       an ideal copy of ``hold``, 42 fF at ``hold`` for the buffer, pulses every 100 ns, figures
       from the sixth pulse, worst level
     - gate_boost_v, boost_rise_ps, hold_error_mv, kickback_mv, feedthrough_db, and skew_ps, the
       turn-off skew, the pmos gate through vdd/2 less the nmos gate through half its peak,
       at the level where it is largest in magnitude
   * - square_wave
     - 10 MHz square wave from 0.25 to 0.65 V with 0.3 ns edges at 1.32 V, M = 256 after 3 us,
       ``follow`` through a 1 V/us follower of ``hold``, gate to source and gate to drain of
       every transistor
     - oxide_max_v, and the worst of the switch, the bootstrap and the driver, base_dip_mv, and
       the highest driver node over vdd and the lowest under ground, with each node's own
   * - sampler_step
     - At 0.25, 0.45 and 0.65 V, one sampler whose source steps by 20 mV 50 ns before pulse 20
       and one whose source stays, pulses every period plus T/256 of a 10 MHz sine, reads 1 ns
       before pulses 20 and 21
     - alpha, the step's move in that pulse less the move without the step, over 20 mV, and
       the settled held error, each at every level and at the worst level
   * - sampler_thd
     - 10 MHz sine from 0.25 to 0.65 V, one pulse every period plus T/256, 512 pulses to settle
       and 256 read, ``sarprobe fft`` on the records of ``hold`` and ``out`` as the bench's post.
       A second buffer follows an ideal copy of ``hold`` into its own 10 pF
     - THD and fundamental of ``hold`` and ``out``, ``out`` less the second buffer's output at
       the reads after the pulses at 0.25, 0.45 and 0.65 V, and out_error_hd2_dbc, the second
       harmonic of that error
   * - sampler_bandwidth
     - Fifteen tones of 0.1 Vpp from 0.2 to 4 GHz on five samplers, three tones each, that fold
       into bins 1, 4 and 10 of 64, and a sixth sampler with tones at those bins' own frequencies
       as the reference. The tones reach ``in`` only from 3 ns before to 2 ns after each pulse.
       16 pulses settle and 64 are read
     - Gain of each tone against the reference, and the 3 dB point interpolated between the
       first tone below -3 dB and the one before it (design review, R8)

sampler_dc also prints the gate's 10 % to 90 % rise, its boost over ``in`` and the turn-off skew
at each level, beside the worst level that the rows read. The settling of sampler_step and
sampler_thd was set for the previous revision's slowest alpha, 0.022 at ss_cold and 0.45 V
(debe9ef). There 200 pulses leave 1.2 % of the start in the step bench, where the difference
against the run without the step cancels the rest, and 512 leave 1e-5 in the THD bench, which
the FFT's coherence check needed at ss_cold. With alpha of 0.9 or more, the step and bandwidth
benches now start each ``hold`` at its level and settle in 20 and 16 pulses. On the netlists of
the sign-off run of 4db8511, the short step bench gives the same alpha at every level to 1e-4
and the same held error to 0.001 mV as 200 pulses at tt, ss_cold and ff_hot (study runs outside
CI). The bandwidth reads 1234 MHz at tt and 1201 to 1336 MHz over the corners, against 1229 MHz
and 1201 to 1335 MHz with 192 pulses (4201e2e).
A run takes 45 s and 132 s at tt against 193 s and about 700 s. The THD bench keeps its
settling for now. The sine's phase
at pulse k is 0.05 + k/256 of a period, so the reads after pulses 179, 51 and 243 follow the
minimum, the maximum and the rising mid-level.

The second harmonic of the ``out`` error comes from its three reads. An error that bends
quadratically over the range moves the middle read away from the mean of the two ends by twice
the amplitude of its second harmonic, and the sine's fundamental is 0.2 V, so

.. math::

   HD2_{error} = 20 \log_{10} \frac{\left| e_{450} - (e_{250} + e_{650}) / 2 \right|}{2 \cdot 0.2 \, V}

in dBc. The ss_cold run of sampler_thd (``signoff run signoff/monitor.toml`` at b486e37)
gives a hand check. Its reads are e250 = 2.3996 mV, e450 = 0.99890 mV and e650 = 0.97609 mV, so
the bow is -0.689 mV and 20 log10(0.689e-3 / 2 / 0.2) = -55.28 dBc, against the printed
-55.277 dBc.

A test (``tests/benches.rs``) checks that the square-wave bench measures both channel ends of
every transistor in the sampler's netlist.

Figures
-------

The figures below come from ``signoff run signoff/monitor.toml`` on the extracted sampler at
b486e37, with the switch and the sizes of ``sarprobe size sampler``. The levels are the
worst of 0.25, 0.45 and 0.65 V, and the oxide runs are at 1.32 V at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gate boost over in (V)
     - 0.854
     - 0.778
     - 0.771
     - 0.933
     - 0.923
   * - Boost rise, 10 % to 90 % (ps)
     - 165
     - 331
     - 269
     - 94
     - 103
   * - Held error (mV)
     - -7.29
     - -6.51
     - -6.83
     - -8.00
     - -7.50
   * - Kickback (mV)
     - 11.4
     - 11.3
     - 9.64
     - 15.1
     - 15.6
   * - Feedthrough (dB)
     - -38.7
     - -39.4
     - -38.7
     - -35.8
     - -34.8
   * - Turn-off skew, worst level (ps)
     - -11.4
     - +14.7
     - -16.7
     - -8.4
     - -10.5
   * - Turn-off skew at 0.25 / 0.45 / 0.65 V (ps)
     - -11.4 / -4.4 / -0.2
     - -5.7 / +7.7 / +14.7
     - -16.7 / -3.4 / +4.0
     - -8.4 / -3.9 / -1.0
     - -10.5 / -5.3 / -1.5
   * - Oxide, whole sampler (V)
     - 1.472
     - 1.498
     - 1.464
     - 1.476
     - 1.444
   * - Oxide, switch (V)
     - 1.115
     - 1.143
     - 1.122
     - 1.130
     - 1.109
   * - Oxide, bootstrap (V)
     - 1.472
     - 1.498
     - 1.464
     - 1.467
     - 1.423
   * - Oxide, driver (V)
     - 1.464
     - 1.487
     - 1.454
     - 1.476
     - 1.444

The boosted gate stands 0.771 to 0.933 V over ``in`` at its worst level and rises in 94 ps at
ff_cold to 331 ps at ss_cold. The held error after a pulse is largest at 0.65 V, -6.5 to
-8.0 mV, and the kickback stays within the 20.5 mV bound at every corner. The feedthrough misses
the -41.8 dB bound at every corner. The bound is the extracted sampler's worst before its switch
was first widened, and the switch is now 2.8/4.1 um against 1.2/1.75 um at the previous
revision. The goal stands on the pending list with these figures. The feedthrough row itself is
judged by the monitor's feedthrough bench, which is not built yet.

The turn-off skew lies between -16.7 ps at ss_hot and 0.25 V and +14.7 ps at ss_cold and
0.65 V. The pmos gate turns off first at tt and at the fast corners at every level, and last at
ss_cold at 0.45 and 0.65 V and at ss_hot at 0.65 V. The sizing matched the edges at tt and
0.45 V on the modelled gates to -1.4 ps, and the bench gives -4.4 ps there.

On the full-range square wave the switch stays at 1.11 to 1.14 V, within the 1.32 V that the
fraction was chosen for. The oxide goal of 1.32 V over the whole sampler is not met at any
corner. In the bootstrap the largest voltages are from phi to ``control`` and to ``base``, the
gate and channel ends of MN6, up to 1.498 V at ss_cold. In the driver the largest is from late
to vdd, up to 1.487 V at ss_cold. The resize did not work on the oxide, and the goal stands on
the pending list with these figures.

Dip and overshoot on the square wave
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The square_wave bench also prints how far ``base`` falls under ground and how far each driver
node rises over vdd and falls under ground, after settling at 1.32 V. These figures come from
the bench's deck run on the extracted netlists of the sign-off run of 73412db, outside CI,
before the rows that print them were added to sign-off.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``base`` under ground
     - 152.3
     - 172.2
     - 142.5
     - 148.8
     - 112.7
   * - Highest driver node over vdd, phi_b
     - 95.8
     - 117.6
     - 89.9
     - 95.3
     - 75.8
   * - Lowest driver node under ground, late
     - 150.8
     - 188.2
     - 138.5
     - 155.1
     - 125.6
   * - gate_p over vdd / under ground
     - 80.4 / 57.1
     - 93.4 / 68.1
     - 75.9 / 54.7
     - 80.7 / 56.3
     - 63.1 / 46.3
   * - sample_b over vdd / under ground
     - 76.3 / 59.1
     - 96.7 / 76.7
     - 83.5 / 68.3
     - 65.9 / 51.2
     - 57.5 / 48.7
   * - Oxide, bootstrap / driver (V)
     - 1.466 / 1.471
     - 1.492 / 1.508
     - 1.457 / 1.459
     - 1.462 / 1.475
     - 1.416 / 1.446

The two worst oxides are these two excursions. The driver's worst, late to vdd, which is MP4's
drain to source, is 1.32 V plus the undershoot of late at every corner to 0.1 mV. The bootstrap's
worst, phi to ``base`` across MN6, is 1.32 V plus 86 to 100 % of the dip of ``base``, since phi has
not quite reached vdd when ``base`` is lowest. We take the dip of ``base`` to be CF coupling the
gate's fall into it faster than MN2, held at the 8 um finger limit where 10.7 um is needed, can
hold it, and the undershoot of late to be the kick of phi_b's fast fall through the gate-drain
capacitance of MN4 and MP4, while late is still low. No run has yet separated these causes from
others. Every driver node but nor leaves both rails, by 21 to 188 mV, so the driver's worst oxide
cannot come under 1.32 V by one device alone.

Wire resistance
~~~~~~~~~~~~~~~

The sampler, the switch, the driver and the bootstrap were extracted once more with wire
resistance (``parasitics = "rc"`` in their cell entries), in a working copy of b899485, and
``signoff run signoff/monitor.toml --only pex,spec`` ran the sampler's benches on them. The
capacitance-only figures are those of the clean-clone CI run of b899485 on the same layout.

.. list-table::
   :header-rows: 1

   * - Figure (sampler_dc, sampler_step)
     - Extraction
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Turn-off skew (ps)
     - c
     - -12.7
     - 18.1
     - -19.9
     - -9.3
     - -13.7
   * -
     - rc
     - -7.4
     - 21.7
     - -11.3
     - -5.5
     - -9.6
   * - Feedthrough (dB)
     - c
     - -35.95
     - -34.79
     - -36.26
     - -33.73
     - -32.36
   * -
     - rc
     - -36.08
     - -34.51
     - -36.55
     - -35.74
     - -34.75
   * - Held error, worst level (mV)
     - c
     - -9.50
     - -8.15
     - -7.59
     - -10.92
     - -8.92
   * -
     - rc
     - -9.56
     - -7.32
     - -7.16
     - -11.31
     - -9.28
   * - Kickback (mV)
     - c
     - 18.12
     - 18.28
     - 13.49
     - 22.72
     - 20.96
   * -
     - rc
     - 18.16
     - 17.78
     - 13.37
     - 23.50
     - 21.98
   * - Boost rise (ps)
     - c
     - 157
     - 336
     - 268
     - 94
     - 102
   * -
     - rc
     - 212
     - 395
     - 305
     - 149
     - 154
   * - alpha, least level
     - c
     - 1.261
     - 0.940
     - 1.141
     - 1.343
     - 1.273
   * -
     - rc
     - 1.248
     - **0.893**
     - 1.116
     - 1.336
     - 1.267

At tt the skew moves by 5.3 ps, or 42 %, and at ss_cold the held error moves by 10.2 %, so by the
rule of the oxide work the sampler should sign off with resistance from now on. The boosted gate
rises 14 to 59 % slower through the wiring's resistance, and alpha at ss_cold falls to 0.893, under
the 0.9 goal. The feedthrough reads 2.0 and 2.4 dB better at the fast corners. Sign-off stays on
the capacitance-only extraction until ``sarprobe size sampler`` has been run with the wiring's
resistance in its gate model, which is part of the oxide work and is on the pending list. The oxide
on the square wave moves by at most 2.4 mV.

Figures of the sampler in the monitor
-------------------------------------

These figures come from the landed sign-off run of 4201e2e, with the extracted nmos-input buffer on
``follow``, and they are the baseline of the pmos-input buffer below. The THD rows and the
fundamentals are ``sarprobe fft`` on the records that sampler_thd wrote, and its coherence check
passed at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - alpha at 0.25 / 0.45 / 0.65 V
     - 1.208 / 1.341 / 1.389
     - 0.916 / 1.133 / 1.131
     - 1.127 / 1.193 / 1.234
     - 1.274 / 1.418 / 1.471
     - 1.293 / 1.350 / 1.399
   * - Settled held error, worst level (mV)
     - -4.12
     - -3.26
     - -4.11
     - -4.43
     - -4.57
   * - THD at ``hold`` (dBc)
     - -57.80
     - -59.69
     - -60.94
     - -59.17
     - -51.93
   * - THD at ``out`` (dBc)
     - -56.61
     - -48.83
     - -61.02
     - -56.99
     - -53.11
   * - Fundamental at ``hold`` / ``out`` (mV)
     - 198.617 / 196.103
     - 198.521 / 195.818
     - 198.285 / 195.810
     - 198.115 / 195.748
     - 198.183 / 195.750
   * - Error left on ``out`` at 0.25 / 0.45 / 0.65 V (mV)
     - 2.27 / 1.96 / 1.91
     - 2.40 / 1.00 / 0.98
     - 2.61 / 2.73 / 2.90
     - 1.59 / 1.12 / 1.04
     - 3.18 / 3.42 / 3.57
   * - Second harmonic of the ``out`` error (dBc)
     - -69.75
     - -55.28
     - -84.90
     - -66.59
     - -78.34
   * - 3 dB bandwidth (MHz)
     - 1229
     - 1334
     - 1201
     - 1285
     - 1224

One pulse moves at least 0.916 of a step, at ss_cold and 0.25 V, so alpha meets the plan's 0.9
at every corner and level. Everywhere else it is above 1, up to 1.471 at ff_cold and 0.65 V. The
held value overshoots a step after the switch has opened, because the buffer's input capacitance
couples ``out`` into ``hold`` while ``out`` recovers. At the previous revision (debe9ef) a copy
of the ff_hot step deck with two more reads showed it. 2.5 ns after pulse 200 the step had moved
0.955 of 20 mV at 0.65 V, but ``out`` had dipped 8.4 mV under the old held value by then, through
the bootstrap's charge from ``follow``. By the next read ``out`` had risen 33 mV and ``hold`` had
crept up by another 6.9 mV, to 1.30 of the step. The bench's alpha therefore holds the sampler
and the buffer together, which is how the monitor will see them.

THD at ``hold`` meets the -55 dBc share at four corners, at -57.80 to -60.94 dBc, and misses it
at ff_hot with -51.93 dBc, almost all of which is the second harmonic at -52.02 dBc. THD at
``out`` meets -50 dBc except at ss_cold, where it is -48.83 dBc. There the second to fourth
harmonics at ``out`` are -51.97, -53.79 and -56.60 dBc, against -64.47, -63.07 and -66.94 dBc
at ``hold``. Both goals stand on the pending list with these figures.

The error left on ``out`` is ``out`` less a second buffer that follows the same held value but
gives no charge to the bootstrap. It is 1.59 to 3.57 mV. At ss_cold it falls from 2.40 mV at
0.25 V to 1.00 and 0.98 mV at the other two levels, and this bow gives a second harmonic of
-55.28 dBc against the -60 dBc goal. At the other corners the three reads lie closer to a
straight line, and the second harmonic is -66.59 to -84.90 dBc. The fundamental at
``out`` is 2.37 to 2.70 mV, or 1.2 to 1.4 %, below that at ``hold``.

The bandwidth bench's gains fall steadily with frequency at every corner, from -0.20 to -0.21 dB
at 200 MHz to -11.2 to -13.9 dB at 4 GHz, and the 3 dB point lies between 1201 MHz at ss_hot and
1334 MHz at ss_cold. It meets the 400 MHz goal with a wide margin. The bench measures the sampler
with the buffer on ``follow``, which takes the bandwidth at tt about 21 % under that of the
sampler on an ideal copy (Agreement with sign-off).

Figures with the pmos-input buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from the sign-off run of 73412db, with the pmos-input buffer on ``follow`` and
the switch widened to 3.4/5 um (buffer document). The monitor's undersampling and bandwidth
benches have replaced sampler_thd and sampler_bandwidth, so THD, the error on ``out`` and the
bandwidth are read on the extracted monitor. alpha and the settled error come from sampler_step
and sampler_dc as before. The baseline of 4201e2e is given in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - alpha at 0.25 / 0.45 / 0.65 V
     - 1.300 / 1.278 / 1.261
     - 1.216 / 1.117 / 0.940
     - 1.193 / 1.154 / 1.141
     - 1.369 / 1.356 / 1.343
     - 1.281 / 1.277 / 1.273
   * - Settled held error, worst level (mV)
     - -5.06 (-4.12)
     - -4.31 (-3.26)
     - -5.04 (-4.11)
     - -5.60 (-4.43)
     - -5.90 (-4.57)
   * - THD at ``hold`` (dBc)
     - -57.88 (-57.80)
     - -56.24 (-59.69)
     - -59.99 (-60.94)
     - -54.32 (-59.17)
     - -51.49 (-51.93)
   * - THD at ``out`` (dBc)
     - -57.45 (-56.61)
     - -56.14 (-48.83)
     - -58.75 (-61.02)
     - -54.11 (-56.99)
     - -51.37 (-53.11)
   * - Fundamental at ``hold`` / ``out`` (mV)
     - 197.907 / 195.747
     - 197.923 / 196.004
     - 197.900 / 195.359
     - 197.722 / 196.035
     - 197.189 / 194.052
   * - Error left on ``out`` at 0.25 / 0.45 / 0.65 V (mV)
     - 0.73 / 0.95 / 1.11
     - 0.44 / 0.62 / 1.01
     - 1.40 / 1.84 / 2.21
     - 0.36 / 0.47 / 0.55
     - 1.06 / 1.29 / 1.45
   * - Second harmonic of the ``out`` error (dBc)
     - -81.4 (-69.75)
     - -71.5 (-55.28)
     - -80.1 (-84.90)
     - -87.1 (-66.59)
     - -79.7 (-78.34)
   * - 3 dB bandwidth (MHz)
     - 1191 (1229)
     - 1362 (1334)
     - 1208 (1201)
     - 1222 (1285)
     - 1207 (1224)

alpha is at least 0.940, at ss_cold and 0.65 V, against 0.916 at ss_cold and 0.25 V in the
baseline. The level of the least alpha has moved to the top of the range, where the pair's tail
leaves saturation and the buffer's input capacitance is largest. At tt and the fast corners alpha
stays between 1.26 and 1.37, about as before, so the buffer's coupling from ``out`` back into
``hold`` did not grow with the pmos pair in the ``vdd`` well.

The error left on ``out`` is smaller at every corner, 0.36 to 2.21 mV against 0.98 to 3.57 mV, and
at ss_cold it no longer bows, so THD at ``out`` at ss_cold improved by 7.3 dB to -56.14 dBc. Its
second harmonic is worse only at ss_hot, -80.1 against -84.90 dBc. THD at ``hold`` is worse at
ss_cold and ff_cold by 3.5 and 4.9 dB. The wider switch carries more channel charge, and the held
error's worst level grew by 0.9 to 1.3 mV at every corner. THD at ``hold`` misses its -55 dBc share
at ff_cold and ff_hot, and the goal stays on the pending list. The bandwidth is within 5 % of the
baseline.

Follow from the buffer against an ideal copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``study/ideal_follow.sh`` reruns sign-off's sampler_step and sampler_thd decks with each buffer
on ``follow`` replaced by a unity copy of ``hold`` and 42 fF on ``hold``, as in sampler_dc. The
figures in this section are of the previous revision's sampler (debe9ef), from its run
``study/ideal_follow.sh 5`` beside that revision's sign-off, and were not rerun for the resized
sampler.

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha, ideal copy
     - alpha, buffer
     - THD at ``hold``, ideal copy (dBc)
     - THD at ``hold``, buffer (dBc)
   * - tt
     - 0.871 / 0.823 / 0.878
     - 0.936 / 0.963 / 1.107
     - -65.47
     - -63.48
   * - ss_cold
     - 0.151 / 0.022 / 0.440
     - 0.115 / 0.022 / 0.460
     - not coherent
     - -16.05
   * - ss_hot
     - 0.459 / 0.343 / 0.664
     - 0.403 / 0.320 / 0.705
     - -41.34
     - -40.39
   * - ff_cold
     - 0.960 / 0.949 / 0.952
     - 1.183 / 1.282 / 1.351
     - -61.21
     - -61.19
   * - ff_hot
     - 0.953 / 0.948 / 0.958
     - 1.190 / 1.224 / 1.300
     - -70.79
     - -63.97

At that revision alpha with an ideal copy stayed under 1 at every corner, and the buffer added
0.07 to 0.40 at tt and the fast corners. At the slow corners the buffer changed alpha by at most
0.06, since ``out`` then followed only the small move of ``hold``, and the share coupled back
scales with it. The buffer cost 2.0 dB of THD at tt, 1.0 dB at ss_hot, 6.8 dB at ff_hot and
nothing at ff_cold. At ss_cold the ideal-copy record failed the FFT's coherence check, 2.56e-3
bins off against the 9.77e-4 allowed, so 512 pulses did not settle that sampler there without
the buffer, and no THD was taken from it.

Time step
~~~~~~~~~

sampler_thd and sampler_bandwidth run with a largest time step of 1 ns, and ngspice steps finely
at the pulse edges by itself. ``study/time_step.sh`` reruns both tt decks with only that step
changed. Its figures here are of the previous revision's sampler (debe9ef), from the run
``study/time_step.sh 3`` at that revision, and were not rerun for the resized sampler. It gave a
THD at ``hold`` of -63.38 dBc at 0.1 ns and 0.5 ns and -63.47 dBc at 2 ns, against -63.48 dBc in
that revision's sign-off, and a bandwidth of 1524 MHz at 100 ps and 1507 MHz at 20 ps, against
1525 MHz. The bandwidth at 1 ns was 1.2 % above the finest run.

Crossing runs
-------------

Sign-off's corners run the slow process at 1.08 V with the wcs corners of the resistors,
capacitors and bipolars, and the fast process at 1.32 V with bcs, apart from square_wave, which
runs at 1.32 V everywhere. ``study/crossings.sh`` reruns sign-off's sampler_step and square_wave
decks at three crossings that no corner covers. Each starts from the deck of the sign-off corner
named in the table, with the process, temperature, supply and corners replaced.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions, from
     - alpha at 0.25 / 0.45 / 0.65 V
     - Settled held error (mV)
     - Oxide, whole / switch / bootstrap / driver (V)
   * - ss_cold_bcs
     - ss at -40 C and 1.08 V, res, cap and hbt at bcs, from ss_cold
     - 0.919 / 1.161 / 1.153
     - -3.21
     - 1.263 / 0.975 / 1.243 / 1.263
   * - ff_hot_low
     - ff at 125 C and 1.08 V, bcs, from ff_hot
     - 1.277 / 1.332 / 1.389
     - -3.91
     - 1.197 / 0.869 / 1.179 / 1.197
   * - ss_cold_high
     - ss at -40 C and 1.32 V, wcs, from ss_cold
     - 1.016 / 1.365 / 1.403
     - -4.84
     - 1.498 / 1.143 / 1.498 / 1.487

The run at b486e37 (``study/crossings.sh 4`` after ``signoff run signoff/monitor.toml``)
gave these figures. The oxide of ss_cold_high comes from the same square_wave deck as sign-off's
ss_cold run at 1.32 V, and repeats its 1.498 V. The other two crossings run square_wave at
1.08 V. No crossing is worse than a sign-off corner in alpha, whose least here is 0.919 at
ss_cold_bcs and 0.25 V, and the sampler works at all three. The settled held error of
ss_cold_high, -4.84 mV, is larger than the worst of sign-off's corners, -4.57 mV at ff_hot.

Model of the gate
-----------------

The sizing predicts the sampler's figures from the gates that its driver and bootstrap make, not
from ideal edges. The gate model (``src/sizing/gate.rs``) flattens the driver, the bootstrap and
the switch from their block circuits at their sizes, so that it follows a change of topology in
the blocks. Each inner net takes Magic's name, such as ``xbootstrap_base``, and the layout's
wiring enters as capacitors from the wiring file. Every transistor conducts the tabulated drain
current of one finger of its own width at its own body bias, with source and drain taken by the
sign of VDS. Its gate, drain and source capacitances from the tables join the MIM and wiring
capacitors in one capacitance matrix, so the charge sharing through CB is what the circuit does.

``sample`` is the benches' pulse, 0.5 ns wide with 30 ps edges, at the corner's supply. ``in``,
``hold`` and ``follow`` stand at the input level. The nodes first settle with ``sample`` low, and
the pulse is then integrated by second-order backward differences in 0.5 ps steps, with Newton's
method at each step, to 2 ns after the pulse's start, since the reset NOR keeps the gate up past
the pulse. A step that does not converge is halved, and a run that still fails, or gives a
number that is not finite, is an error. The device curves are tabulated once for each finger
width on grids of 10 mV in VGS, 10 mV and then 40 mV in VDS and 0.1 V in VSB. The boost and the
10 % to 90 % rise of ``gate_n`` are read as sampler_dc reads them, within 1 ns of the start of
the pulse.

The switch model then runs on these waveforms at each corner and level. The nmos gate stands on
the held value through ``follow``, so for a held value other than the level, the risen part of
the gate is shifted by the division's tracking times the difference. The model's ``in`` and
``hold`` carry the wiring of the file, the wiring to the gates coupling their edges in. The ideal
30 ps edges are kept only as a comparison in ``build/sizing/sampler.md``.

The report also gives the turn-off edges at each corner and level. Its turn-off skew is the
nmos gate's falling 50 % crossing less the pmos gate's rising one, so it is positive when the
nmos gate is later. sampler_dc's skew_ps and the sizing's matching of reset_b take the other
sign, the pmos gate through vdd/2 less the nmos gate through half its peak, positive when the
pmos gate is later. At b486e37 the report's skew is -27 to +14 ps, the pmos gate rises
from 10 % to 90 % in 37 to 88 ps, and the nmos gate falls from 90 % to 10 % of its top in 111 to
285 ps.

Wiring file
~~~~~~~~~~~

``sarprobe wiring`` reads the ``Cw`` lines of the sampler in an extracted netlist and writes
them as ``src/blocks/sampler.wiring``, one net pair and its capacitance in farads a line. The
committed file was made by ``sarprobe wiring tests/fixtures/sampler_cells_nor.spice``, an
extraction of the sampler with the reset NOR and the 1.2/1.75 um switch, and names it on its
first line. It holds 86 pairs, 123.2 fF in all, with 18.6 fF on ``gate_n``, 20.5 fF on
``gate_p`` and 3.9 fF on ``hold``. A missing or garbled file, or one without ``gate_n``,
``gate_p``, ``hold``, ``in`` or ``xbootstrap_boost``, stops the sizing with an error, and so does
a net that the flattened sampler does not have. ``sarprobe agree sampler`` sets the file's totals
on ``gate_n``, ``gate_p`` and ``hold`` beside those of the run's extracted cell, so that a stale
file shows as a miss. Against the extraction of b486e37 the file is 13.6 % high on ``gate_n``,
10.8 % high on ``gate_p`` and 8.2 % low on ``hold``, within the 20 % (Agreement with sign-off).

Cross-check in ngspice
~~~~~~~~~~~~~~~~~~~~~~

``study/gate_model.sh`` flattens the schematic sampler of ``make views``
(``build/spice/sampler.spice``) with the same net names, adds the wiring file as capacitors and
runs two decks at every corner in ngspice. The gate deck holds ``in`` and ``follow`` at 0.45 V
and reads one pulse from a settled state, as the model does. The DC deck is sampler_dc itself.
A second copy of the netlist sets ``pre_layout=0`` on every transistor, as Magic's extraction
does. The kit's transistors default to ``pre_layout=1``, whose longer overlap stands in for the
wiring of a cell that is not laid out yet, and the lookup tables were swept with that default.
The run at b486e37 (``study/gate_model.sh 2``) gave these figures at 0.45 V, beside the
Gates table of ``build/sizing/sampler.md``. The turn-off skew takes the report's sign, the nmos
gate's crossing less the pmos gate's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Boost, model / schematic / pre_layout=0 (V)
     - Rise, model / schematic / pre_layout=0 (ps)
     - Turn-off skew, model / schematic / pre_layout=0 (ps)
     - pmos gate rise, model / schematic / pre_layout=0 (ps)
   * - tt
     - 0.854 / 0.855 / 0.865
     - 177 / 177 / 155
     - 1 / 1.5 / 3.0
     - 56 / 56.2 / 51.6
   * - ss_cold
     - 0.767 / 0.769 / 0.781
     - 386 / 384 / 321
     - -15 / -14.3 / -8.9
     - 78 / 78.3 / 72.2
   * - ss_hot
     - 0.764 / 0.765 / 0.776
     - 294 / 295 / 265
     - -2 / -2.0 / 1.5
     - 87 / 86.8 / 79.9
   * - ff_cold
     - 0.929 / 0.929 / 0.943
     - 108 / 108 / 93
     - 2 / 2.4 / 3.6
     - 37 / 36.9 / 33.6
   * - ff_hot
     - 0.918 / 0.918 / 0.934
     - 115 / 115 / 99
     - 5 / 4.9 / 6.9
     - 43 / 43.3 / 39.3

The model follows the schematic within 0.3 % in boost and 0.4 % in rise at every corner, within
1.2 ps in turn-off skew and to the report's whole picoseconds in the pmos gate's rise, so the
tables, the capacitance matrix and the integration hold the circuit. The copy with
``pre_layout=0`` is 0.010 to 0.016 V higher and 16 to 63 ps faster at 0.45 V, which is the
tables' pre-layout overlap that the model counts on top of the extracted wiring. Its DC deck
lies within 0.7 % of sign-off's extracted sampler in boost, 7.2 % in rise, 13.3 % in kickback
and 0.8 dB in feedthrough at every corner and level. It no longer repeats sign-off to the
printed digits, and the wiring file is that of an earlier extraction (Wiring file). In the
schematic a first pulse from a settled state and sampler_dc's sixth pulse now give the same
boost within 6 mV at 0.45 V at every corner.

Agreement with sign-off
~~~~~~~~~~~~~~~~~~~~~~~

The tables set the model (``build/sizing/sampler.figures`` of ``sarprobe size sampler`` at this
revision) beside sign-off's benches on the extracted sampler (``signoff run
signoff/monitor.toml`` at b486e37), as ``sarprobe agree sampler`` printed them. Boost,
rise, kickback and feedthrough are sampler_dc's, alpha is sampler_step's, THD is sampler_thd's
``hold_thd_dbc`` and the bandwidth is sampler_bandwidth's. The error is the model's against
sign-off, and a pair off by more than 20 %, or by more than 3 dB, is a miss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Gate boost (V)
     - Boost rise (ps)
     - Kickback (mV)
     - Feedthrough (dB)
     - alpha
   * - tt
     - 0.25
     - 0.8657 / 0.8767, -1.3 %
     - 182.6 / 153.3, +19.1 %
     - 18.77 / 11.37, +65.1 %, miss
     - -33.38 / -39.35, +5.97 dB, miss
     - 1.0320 / 1.2078, -14.6 %
   * - tt
     - 0.45
     - 0.8540 / 0.8662, -1.4 %
     - 177.1 / 158.0, +12.1 %
     - 18.63 / 10.64, +75.1 %, miss
     - -33.15 / -38.81, +5.66 dB, miss
     - 1.0350 / 1.3414, -22.8 %, miss
   * - tt
     - 0.65
     - 0.8394 / 0.8537, -1.7 %
     - 180.4 / 165.1, +9.2 %
     - 19.55 / 8.63, +126.6 %, miss
     - -32.41 / -38.66, +6.25 dB, miss
     - 1.0340 / 1.3889, -25.6 %, miss
   * - ss_cold
     - 0.25
     - 0.7771 / 0.7942, -2.2 %
     - 369.7 / 297.5, +24.3 %, miss
     - 16.49 / 9.77, +68.8 %, miss
     - -32.65 / -39.42, +6.77 dB, miss
     - 0.9922 / 0.9158, +8.3 %
   * - ss_cold
     - 0.45
     - 0.7672 / 0.7840, -2.1 %
     - 385.6 / 309.6, +24.5 %, miss
     - 16.56 / 9.56, +73.1 %, miss
     - -32.78 / -39.97, +7.19 dB, miss
     - 0.9370 / 1.1330, -17.3 %
   * - ss_cold
     - 0.65
     - 0.7449 / 0.7776, -4.2 %
     - 398.4 / 331.2, +20.3 %, miss
     - 18.81 / 11.30, +66.4 %, miss
     - -32.53 / -39.75, +7.22 dB, miss
     - 0.9069 / 1.1310, -19.8 %
   * - ss_hot
     - 0.25
     - 0.7746 / 0.7895, -1.9 %
     - 292.4 / 265.7, +10.1 %
     - 13.45 / 9.64, +39.5 %, miss
     - -33.93 / -40.21, +6.28 dB, miss
     - 1.0120 / 1.1269, -10.2 %
   * - ss_hot
     - 0.45
     - 0.7636 / 0.7788, -2.0 %
     - 294.4 / 265.6, +10.8 %
     - 12.95 / 9.35, +38.6 %, miss
     - -33.79 / -39.80, +6.01 dB, miss
     - 0.9970 / 1.1931, -16.4 %
   * - ss_hot
     - 0.65
     - 0.7521 / 0.7706, -2.4 %
     - 307.9 / 268.5, +14.7 %
     - 14.31 / 8.04, +78.0 %, miss
     - -32.85 / -38.75, +5.90 dB, miss
     - 0.9933 / 1.2340, -19.5 %
   * - ff_cold
     - 0.25
     - 0.9418 / 0.9589, -1.8 %
     - 113.4 / 90.7, +25.0 %, miss
     - 24.36 / 15.06, +61.7 %, miss
     - -31.91 / -36.50, +4.59 dB, miss
     - 1.0380 / 1.2741, -18.5 %
   * - ff_cold
     - 0.45
     - 0.9285 / 0.9463, -1.9 %
     - 108.0 / 88.6, +21.8 %, miss
     - 25.42 / 15.02, +69.2 %, miss
     - -31.55 / -36.56, +5.01 dB, miss
     - 1.0440 / 1.4177, -26.4 %, miss
   * - ff_cold
     - 0.65
     - 0.9122 / 0.9329, -2.2 %
     - 108.1 / 93.8, +15.2 %
     - 25.73 / 14.96, +72.0 %, miss
     - -30.80 / -35.81, +5.01 dB, miss
     - 1.0450 / 1.4710, -29.0 %, miss
   * - ff_hot
     - 0.25
     - 0.9339 / 0.9523, -1.9 %
     - 124.7 / 103.1, +20.9 %, miss
     - 20.56 / 15.08, +36.3 %, miss
     - -31.24 / -35.29, +4.05 dB, miss
     - 1.0330 / 1.2927, -20.1 %, miss
   * - ff_hot
     - 0.45
     - 0.9176 / 0.9381, -2.2 %
     - 114.9 / 97.8, +17.5 %
     - 23.42 / 15.62, +49.9 %, miss
     - -30.79 / -35.34, +4.55 dB, miss
     - 1.0370 / 1.3497, -23.2 %, miss
   * - ff_hot
     - 0.65
     - 0.8994 / 0.9231, -2.6 %
     - 111.0 / 96.5, +15.0 %
     - 24.91 / 15.28, +63.1 %, miss
     - -29.75 / -34.77, +5.02 dB, miss
     - 1.0410 / 1.3994, -25.6 %, miss

.. list-table::
   :header-rows: 1

   * - Corner
     - THD at ``hold`` (dBc)
     - Bandwidth at 0.45 V (MHz)
   * - tt
     - -48.15 / -57.80, +9.65 dB, miss
     - 1512 / 1229, +23.0 %, miss
   * - ss_cold
     - -55.37 / -59.69, +4.32 dB, miss
     - 1433 / 1334, +7.4 %
   * - ss_hot
     - -47.49 / -60.94, +13.45 dB, miss
     - 1285 / 1201, +7.0 %
   * - ff_cold
     - -46.98 / -59.17, +12.19 dB, miss
     - 1645 / 1285, +28.0 %, miss
   * - ff_hot
     - -45.28 / -51.93, +6.65 dB, miss
     - 1610 / 1224, +31.6 %, miss

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring at tt, file / extracted (fF)
   * - ``gate_n``
     - 18.60 / 16.38, +13.6 %
   * - ``gate_p``
     - 20.53 / 18.53, +10.8 %
   * - ``hold``
     - 3.92 / 4.27, -8.2 %

The boost agrees at every corner and level, the model 1.3 to 4.2 % under sign-off. The rise is
9.2 to 25.0 % longer than sign-off's, mostly by the tables' pre-layout overlap (Cross-check in
ngspice). It misses at the three levels of ss_cold, at 0.25 and 0.45 V at ff_cold and at
0.25 V at ff_hot.
Kickback and feedthrough miss at every corner and level, the kickback 36 to 127 % high and the
feedthrough 4.05 to 7.22 dB high. Here the overlap is only part of it. The schematic with the
tables' ``pre_layout=1`` is 1.0 to 4.8 dB above the extracted sampler in feedthrough, and the
model another 0.8 to 6.2 dB above the schematic. In kickback the schematic is 23 % under to 67 %
over the extracted sampler, and the model 11 to 118 % over the schematic.

The model's alpha is 0.907 to 1.045 and the bench's 0.916 to 1.471. Seven pairs miss, all where
the bench's alpha is 1.29 or more, which the buffer's coupling lifts (Figures of the sampler in
the monitor) and the model does not hold. The THD misses at every corner, the model 4.32 to
13.45 dB above the bench. The bandwidth agrees at the slow corners, within 7.4 %, and misses at
tt and the fast corners, by 23.0 to 31.6 %.

The bandwidth at tt is the acceptance pair, 1512 MHz predicted against 1229 MHz, +23.0 %.
Sign-off's sampler_bandwidth deck at tt of b486e37 was rerun with each buffer on ``follow``
replaced by a unity copy of ``hold`` and 42 fF, as ``study/ideal_follow.sh`` does for the other
benches, on a copy of the deck outside the repository. It gave 1556 MHz, against the model's 1512
MHz, -2.8 %. The same for attempt 3 of the resize gave 1514 MHz against 1457 MHz, -3.8 %. So the
model agrees with the sampler itself within 2.8 %, and the buffer on ``follow``, whose input
capacitance couples the recovery of ``out`` back into ``hold``, takes the bench's bandwidth 21 %
lower. This is the same coupling that lifts alpha above 1, and the model leaves the buffer out.
After three attempts the pair stands on the pending list (``plan:tool:agree_sampler_acceptance``)
with both values.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

* The tables' transistors are pre-layout devices, whose overlap capacitance includes an
  allowance for wiring. The extracted cell has ``pre_layout=0`` and the wiring itself, so the
  model counts that wiring twice. This is most of the slow rise and part of the high kickback
  and feedthrough.
* Each pulse starts from a settled state, with ``in``, ``hold`` and ``follow`` fixed during the
  gate model's run, so the model has no kickback from ``in`` into the gates.
* The device capacitances enter as a capacitance matrix at the last step's bias, with the source
  junction taken from the drain's at VDS = 0. Charge is conserved in the MIM and wiring
  capacitors but only approximately in the transistors.
* Past the top of the tables' VGS and VDS the current goes on along its slope at the edge. A
  forward-biased body, as on MP1 while ``boost`` is below vdd, is read at VSB = 0, and its diode
  current is left out.
* The buffer is not in the model. The hold node carries its predicted input capacitance, but not
  the coupling from ``out`` back into ``hold`` that lifts the bench's alpha above 1 and lowers
  its bandwidth.
* The wiring has no resistance, since Magic's extraction gives none here.

Prediction against the bench
----------------------------

``sarprobe agree sampler`` sets the sampler's predictions beside sign-off's benches at every
corner, 17 pairs a corner, alpha, THD, bandwidth, and boost, rise, kickback and feedthrough at
the three levels, and the three wiring pairs at tt. It lists each pair off by more than 20 %, or
by more than 3 dB, as a miss, and fails when a figure cannot be read or when its acceptance pair,
the bandwidth at tt, misses. With ``--pending signoff/pending`` a missed acceptance pair passes
only while its row ``plan:tool:agree_sampler_acceptance`` stands, and an agreeing pair fails
while the row stands. ``make agree`` runs it that way after ``agree buffer``, and ``.ci/run``
runs ``make agree`` after sign-off. Its run on the sign-off of b486e37 listed 51 misses of 88,
the ones in the tables above, and reported the acceptance pair's miss as a failure, which
``--pending`` passes while the row stands. All three wiring pairs agreed.

Layout and sign-off
-------------------

The driver, the bootstrap and the switch stand side by side, and one ptap ring surrounds all
three. Signals between the cells change tracks on Metal3 lanes in the gaps. ``signoff run
signoff/monitor.toml`` at b486e37 passes drc, lvs, pex and lef for all four cells and
gives these sizes and wiring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Extracted wiring (fF)
   * - driver
     - 17.64 by 24.14
     - 33.0
   * - bootstrap
     - 43.485 by 39.78
     - 51.8
   * - switch
     - 11.65 by 12.51
     - 5.1
   * - sampler
     - 82.135 by 43.92
     - 114.4

The kit's PCell library writes and deletes fixed file names in the temporary folder, so two
KLayout runs at once break each other. Each run of ours gets a temporary folder of its own.
