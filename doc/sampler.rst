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
reset, and the gate_p inverter is sized for the same time as the gate's pull-down (Sizes).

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
switch that ``sarprobe size switch`` chose. Each transistor is one finger, because the rows draw
one finger per device, and is the least width that moves its node's charge in its time. The
boosted path has 50 ps and the gate's pull-down 50 ps through two devices in series. The gate_p
inverter has the same 50 ps, because the two turn-off edges should match. The reset NOR has
30 ps, the edge that the switch model and the R1 check assume, with half the current in its two
pmos in series. The rest follows by a fan-out of 2.

A finger's current per micrometre changes with its width, so the current of a candidate width
is read from a finger of that width, and the width that this current needs is the next
candidate. The candidates settle in a few rounds. Where two neighbouring widths on the 100 nm
grid give each other back, we take the wider, which carries the charge. The sizing stops with an
error when the widths do not settle in 20 rounds. The node capacitances come from the fingers of
each role's width and its units in the same way. The wiring on ``boost`` and ``gate_n`` (18 fF
together) and on ``gate_p`` (13 fF) is the first extraction of the sampler. The capacitors come
from the division.

Where the charge of MP5 or MN4 needs more than one finger of 8 um, the role takes as many units
of 8 um as the needed width over 8 um, rounded up. Each unit adds its capacitance to the boosted
node, so the needed width and the units are found together over the sizing's rounds. Other
devices are held at 8 um where they need more, and the report says so beside them.
``build/sizing/sampler.md`` prints every size with the figure that set it and the reason for its
units, and the run at this revision (``sarprobe size sampler``) chose these.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Set by
   * - CB
     - cap_cmim 23.6 um square, 839.2 fF at tt
     - a = 0.712 at tt with the parasitic capacitance of 130.5 fF
   * - CF
     - cap_cmim 12.86 um square, 250.1 fF at tt
     - b = 0.893 at tt
   * - MN4
     - 4 units of 8 um
     - 30.7 um lifts ``base`` and the boosted node, 118.5 fC, in 50 ps
   * - MP5
     - 2 units of 8 um
     - 15.1 um moves 127.2 fC onto ``gate_n`` in 50 ps
   * - MN6, MP6
     - 4.4 um, 5.3 um
     - 43.5 fC on ``control``, in 25 ps to turn MP5 on and in 50 ps to turn it off
   * - MN7, MN8
     - 8 um each
     - Held at the 8 um limit, where 15.1 um would move 127.2 fC off ``gate_n`` in 50 ps through
       both
   * - MN2
     - 8 um
     - Held at the 8 um limit, where 12.1 um would hold ``base`` within 0.2 V of ground while CF
       couples the gate's fall into it, 313.9 fC in 100 ps
   * - MP1
     - 2.6 um
     - Recharges CB, 293.7 fC, within 1 ns
   * - gate_p inverter
     - nmos 1.1 um, pmos 2.2 um
     - 18.0 fC in 50 ps, an edge of 48.3 ps at tt
   * - reset NOR
     - nmos 3.3 um, pmos 8 um
     - 38.3 fC onto the gates of MN8 and MN2 in 30 ps. The pmos is held at the 8 um limit,
       where 15.4 um is needed
   * - reset_b, late, phi_b, phi and first inverters
     - nmos 0.5, 1.9, 0.9, 4 and 2 um, pmos 1.2, 3.8, 2, 8 and 4 um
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
     - 839.2
     - 250.1
     - 130.5
     - 0.712
     - 0.893
     - 0.828 / 0.785
     - 1.185
   * - ss_cold
     - 922.8
     - 274.9
     - 127.8
     - 0.718
     - 0.904
     - 0.751 / 0.713
     - 1.113
   * - ss_hot
     - 922.8
     - 274.9
     - 127.6
     - 0.719
     - 0.904
     - 0.752 / 0.714
     - 1.114
   * - ff_cold
     - 755.7
     - 225.3
     - 133.8
     - 0.704
     - 0.880
     - 0.899 / 0.851
     - 1.251
   * - ff_hot
     - 755.7
     - 225.3
     - 133.3
     - 0.705
     - 0.880
     - 0.900 / 0.852
     - 1.252

The worst oxide voltage in this table is the switch's gate over ``in`` with the held value at
0.65 V and ``in`` at 0.25 V, from the division at the corner's supply. It stays under 1.32 V at
every corner.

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
     - gate_boost_v, boost_rise_ps, hold_error_mv, kickback_mv, feedthrough_db
   * - square_wave
     - 10 MHz square wave from 0.25 to 0.65 V with 0.3 ns edges at 1.32 V, M = 256 after 3 us,
       ``follow`` through a 1 V/us follower of ``hold``, gate to source and gate to drain of
       every transistor
     - oxide_max_v, and the worst of the switch, the bootstrap and the driver
   * - sampler_step
     - At 0.25, 0.45 and 0.65 V, one sampler whose source steps by 20 mV 50 ns before pulse 200
       and one whose source stays, pulses every period plus T/256 of a 10 MHz sine, reads 1 ns
       before pulses 200 and 201
     - alpha, the step's move in that pulse less the move without the step, over 20 mV, and
       the settled held error, each at every level and at the worst level
   * - sampler_thd
     - 10 MHz sine from 0.25 to 0.65 V, one pulse every period plus T/256, 512 pulses to settle
       and 256 read, ``sarprobe fft`` on the records of ``hold`` and ``out`` as the bench's post.
       A second buffer follows an ideal copy of ``hold`` into its own 10 pF
     - THD and fundamental of ``hold`` and ``out``, and ``out`` less the second buffer's
       output at the reads after the pulses at 0.25, 0.45 and 0.65 V
   * - sampler_bandwidth
     - Fifteen tones of 0.1 Vpp from 0.2 to 4 GHz on five samplers, three tones each, that fold
       into bins 1, 4 and 10 of 64, and a sixth sampler with tones at those bins' own frequencies
       as the reference. The tones reach ``in`` only from 3 ns before to 2 ns after each pulse.
       192 pulses settle and 64 are read
     - Gain of each tone against the reference, and the 3 dB point interpolated between the
       first tone below -3 dB and the one before it (design review, R8)

sampler_dc also prints the gate's 10 % to 90 % rise and its boost over ``in`` at each level,
beside the worst level that the rows read. The settling of sampler_step and sampler_thd is what
the slowest alpha needs, 0.022 at ss_cold and 0.45 V. 200 pulses leave 1.2 % of the start in the
step bench, where the difference against the run without the step cancels the rest, and 512
leave 1e-5 in the THD bench, which the FFT's coherence check needs at ss_cold. The sine's phase
at pulse k is 0.05 + k/256 of a period, so the reads after pulses 179, 51 and 243 follow the
minimum, the maximum and the rising mid-level.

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

Figures of the sampler in the monitor
-------------------------------------

These figures come from the same run, ``signoff run signoff/monitor.toml`` at this revision, with
the extracted buffer on ``follow``. The THD rows and the fundamentals are ``sarprobe fft`` on the
records that sampler_thd wrote, and its coherence check passed at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - alpha at 0.25 / 0.45 / 0.65 V
     - 0.936 / 0.963 / 1.107
     - 0.115 / 0.022 / 0.460
     - 0.403 / 0.320 / 0.705
     - 1.183 / 1.282 / 1.351
     - 1.190 / 1.224 / 1.300
   * - Settled held error, worst level (mV)
     - -0.95
     - 4.09
     - 2.13
     - -0.93
     - -1.12
   * - THD at ``hold`` (dBc)
     - -63.48
     - -16.05
     - -40.39
     - -61.19
     - -63.97
   * - THD at ``out`` (dBc)
     - -62.75
     - -16.05
     - -40.38
     - -62.29
     - -62.58
   * - Fundamental at ``hold`` / ``out`` (mV)
     - 199.07 / 197.61
     - 191.95 / 190.68
     - 199.60 / 198.06
     - 199.55 / 198.21
     - 199.36 / 197.90
   * - Error left on ``out`` at 0.25 / 0.45 / 0.65 V (mV)
     - 0.98 / 0.87 / 0.88
     - 0.98 / 0.44 / 0.37
     - 1.11 / 1.19 / 1.27
     - 0.69 / 0.51 / 0.48
     - 1.45 / 1.61 / 1.71
   * - 3 dB bandwidth (MHz)
     - 1525
     - 2833
     - 1964
     - 1262
     - 1234

The sampler meets the -55 dBc share of the THD row at tt and at the fast corners, and misses it
by 39 dB at ss_cold and by 15 dB at ss_hot. There one pulse moves only 0.02 to 0.46 of a step at
ss_cold and 0.32 to 0.71 at ss_hot, far from the plan's 0.9, because the boosted gate rises late
and low (sampler_dc), and the lag behind the sine changes with level. HD3 dominates at both slow
corners. The goal stands on the pending list with these figures, and so does alpha.

alpha goes above 1 at the fast corners and at tt at 0.65 V. The held value overshoots a step
after the switch has opened, because the buffer's input capacitance couples ``out`` into
``hold`` while ``out`` recovers. A copy of the ff_hot step deck with two more reads showed it.
2.5 ns after pulse 200 the step had moved 0.955 of 20 mV at 0.65 V, but ``out`` had dipped
8.4 mV under the old held value by then, through the bootstrap's charge from ``follow``. By the
next read ``out`` had risen 33 mV and ``hold`` had crept up by another 6.9 mV, to 1.30 of the
step. The bench's alpha therefore holds the sampler and the buffer together, which is how the
monitor will see them.

The error left on ``out`` is ``out`` less a second buffer that follows the same held value but
gives no charge to the bootstrap. It is 0.37 to 1.71 mV and changes by at most 0.61 mV over the
three levels at any corner (ss_cold), against the 1.8 to 2.8 mV at 0.25 V that the design review
estimated for ss_cold (R9). THD at ``out`` stays within 1.4 dB of THD at ``hold`` at every
corner. The fundamental at ``out`` is 1.27 to 1.54 mV, or 0.6 to 0.8 %, below that at ``hold``.

At the slow corners the bandwidth bench is no measure of the sampler. At ss_cold the gains of
the fifteen tones jump by up to 1.8 dB from one tone to the next and are not monotonic, and the
first tone below -3 dB is at 3 GHz, so the 2833 MHz is printed but means little. At ss_hot the
gains fall smoothly, but the bandwidth is higher than at tt. We read this as the trickle regime
of the plan (Operating point of the sampler), where a pulse that moves only a third of the step
averages ``in`` over the window instead of settling to its value at the end. The fast corners,
where alpha with an ideal copy is 0.95, give the lowest bandwidth, 1234 to 1262 MHz, which is
the settling regime that the 1 kohm source bounds.

Follow from the buffer against an ideal copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``study/ideal_follow.sh`` reruns sign-off's sampler_step and sampler_thd decks of this revision
with each buffer on ``follow`` replaced by a unity copy of ``hold`` and 42 fF on ``hold``, as in
sampler_dc. The run at this revision (``study/ideal_follow.sh 5``) gave these figures beside the
bench's.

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

With an ideal copy alpha stays under 1 at every corner, and the buffer adds 0.07 to 0.40 at tt
and the fast corners. At the slow corners the buffer changes alpha by at most 0.06, since ``out``
then follows only the small move of ``hold``, and the share coupled back scales with it. The
buffer costs 2.0 dB of THD at tt, 1.0 dB at ss_hot, 6.8 dB at ff_hot and nothing at ff_cold. At ss_cold the ideal-copy record failed the FFT's
coherence check, 2.56e-3 bins off against the 9.77e-4 allowed, so 512 pulses do not settle the
sampler there without the buffer, and no THD was taken from it.

Time step
~~~~~~~~~

sampler_thd and sampler_bandwidth run with a largest time step of 1 ns, and ngspice steps finely
at the pulse edges by itself. ``study/time_step.sh`` reruns both tt decks of this revision with
only that step changed. The run at this revision (``study/time_step.sh 3``) gave a THD at
``hold`` of -63.38 dBc at 0.1 ns and 0.5 ns and -63.47 dBc at 2 ns, against -63.48 dBc in
sign-off, and a bandwidth of 1524 MHz at 100 ps and 1507 MHz at 20 ps, against 1525 MHz. The
bandwidth at 1 ns is 1.2 % above the finest run.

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

``sarprobe agree sampler`` sets the sizing's alpha, THD, bandwidth, kickback and feedthrough
beside the benches at every corner, 55 pairs, and lists each pair off by more than 20 %, or by
more than 3 dB, as a miss. It runs in ``.ci/run`` after sign-off and fails only when a figure
cannot be read. Its run on this revision's sign-off listed 46 misses. The kickback and
feedthrough pairs are those of the table above. The others are these, each as prediction against
bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha at 0.25 / 0.45 / 0.65 V
     - THD (dBc)
     - Bandwidth (MHz)
   * - tt
     - 0.998 / 0.985 / 0.988 against 0.936 / 0.963 / 1.107, all agree
     - -56.49 / -63.48, +6.99 dB, miss
     - 1231 / 1525, -19.3 %
   * - ss_cold
     - 0.898 / 0.809 / 0.795 against 0.115 / 0.022 / 0.460, all miss
     - -55.02 / -16.05, -38.97 dB, miss
     - 997 / 2833, -64.8 %, miss
   * - ss_hot
     - 0.937 / 0.896 / 0.924 against 0.403 / 0.320 / 0.705, all miss
     - -57.03 / -40.39, -16.64 dB, miss
     - 1048 / 1964, -46.6 %, miss
   * - ff_cold
     - 1.016 / 1.013 / 1.013 against 1.183 / 1.282 / 1.351, misses at 0.45 and 0.65 V
     - -55.05 / -61.19, +6.14 dB, miss
     - 1465 / 1262, +16.1 %
   * - ff_hot
     - 1.013 / 1.011 / 1.013 against 1.190 / 1.224 / 1.300, misses at 0.65 V
     - -55.49 / -63.97, +8.48 dB, miss
     - 1439 / 1234, +16.6 %

The bandwidth at tt is the acceptance's pair. It lies inside 20 % by 0.7 points, while the same
model is 7.0 dB off in THD at tt and misses alpha and THD at both slow corners by far, so the
agreement of this one pair does not show a sound model. It gates nothing in this revision and
stands on the pending list with both values. The model drives the switch with ideal 30 ps gates
and the gate at its settled division, and the slow corners' misses come from the late, low
boost that sampler_dc shows. At the fast corners the model's alpha is already slightly above 1,
but it does not hold the buffer's coupling that the bench's alpha carries.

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
