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
each role's width and its units in the same way. The wiring on ``boost``, ``gate_n`` and
``gate_p`` comes from the wiring file that the sampler's last extraction gave (Model of the
gate). The capacitors come from the division.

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
method at each step. A step that does not converge is halved, and a run that still fails, or
gives a number that is not finite, is an error. The device curves are tabulated once for each
finger width on grids of 10 mV in VGS, 10 mV and then 40 mV in VDS and 0.1 V in VSB. The boost
and the 10 % to 90 % rise of ``gate_n`` are read as sampler_dc reads them, within 1 ns of the
start of the pulse.

The switch model then runs on these waveforms at each corner and level. The nmos gate stands on
the held value through ``follow``, so for a held value other than the level, the risen part of
the gate is shifted by the division's tracking times the difference. The model's ``in`` and
``hold`` carry the wiring of the file, the wiring to the gates coupling their edges in. The ideal
30 ps edges are kept only as a comparison in ``build/sizing/sampler.md``. ``sarprobe size
sampler`` takes 23 s on four cores.

The report also gives the turn-off edges at each corner and level. The nmos gate falls through
its half level 34 to 103 ps before the pmos gate rises through half of vdd, the least at the fast
corners and the most at the slow ones. The pmos gate rises from 10 % to 90 % in 35 to 79 ps, and
the nmos gate falls from 90 % to 10 % of its top in 70 to 178 ps.

Wiring file
~~~~~~~~~~~

``sarprobe wiring`` reads the ``Cw`` lines of the sampler in an extracted netlist and writes
them as ``src/blocks/sampler.wiring``, one net pair and its capacitance in farads a line. The
committed file comes from the extraction of this revision's sampler, ``sarprobe wiring
build/signoff/monitor/spec/sampler_dc/tt/cells.spice`` after ``signoff run
signoff/monitor.toml``, and names it on its first line. It holds 86 pairs, 90.1 fF in all, with
11.4 fF on ``gate_n``, 15.6 fF on ``gate_p`` and 3.3 fF on ``hold``. A missing or garbled file,
or one without ``gate_n``, ``gate_p``, ``hold``, ``in`` or ``xbootstrap_boost``, stops the sizing
with an error, and so does a net that the flattened sampler does not have. ``sarprobe agree
sampler`` sets the file's totals on ``gate_n``, ``gate_p`` and ``hold`` beside those of the run's
extracted cell, so that a stale file shows as a miss.

Cross-check in ngspice
~~~~~~~~~~~~~~~~~~~~~~

``study/gate_model.sh`` flattens the schematic sampler of ``make views``
(``build/spice/sampler.spice``) with the same net names, adds the wiring file as capacitors and
runs two decks at every corner in ngspice. The gate deck holds ``in`` and ``follow`` at 0.45 V
and reads one pulse from a settled state, as the model does. The DC deck is sampler_dc itself.
A second copy of the netlist sets ``pre_layout=0`` on every transistor, as Magic's extraction
does. The kit's transistors default to ``pre_layout=1``, whose longer overlap stands in for the
wiring of a cell that is not laid out yet, and the lookup tables were swept with that default.
The run at this revision (``study/gate_model.sh 4``) gave these figures at 0.45 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Boost, model / schematic (V)
     - Rise, model / schematic (ps)
     - Turn-off skew, model / schematic (ps)
     - Boost and rise with pre_layout=0 (V, ps)
   * - tt
     - 0.829 / 0.831
     - 245 / 246
     - -58 / -58
     - 0.845, 218
   * - ss_cold
     - 0.602 / 0.607
     - 433 / 432
     - -99 / -98
     - 0.704, 427
   * - ss_hot
     - 0.704 / 0.705
     - 394 / 395
     - -98 / -97
     - 0.734, 374
   * - ff_cold
     - 0.900 / 0.902
     - 146 / 147
     - -37 / -37
     - 0.919, 128
   * - ff_hot
     - 0.887 / 0.889
     - 149 / 150
     - -39 / -39
     - 0.908, 132

The model follows the schematic within 0.9 % in boost and 0.7 % in rise at every corner, so the
tables, the capacitance matrix and the integration hold the circuit. The copy with
``pre_layout=0`` gives every sampler_dc figure of sign-off's extracted sampler at every corner
and level to the printed digits, so the wiring file carries all of the extraction's wiring. The
difference between the two copies is the tables' pre-layout overlap, which the model counts on
top of the extracted wiring. At 0.45 V it makes the gate 5 to 28 ps slower and 0.014 to 0.097 V
lower.

Agreement with sign-off
~~~~~~~~~~~~~~~~~~~~~~~

The table sets the model (``build/sizing/sampler.figures`` of ``sarprobe size sampler`` at this
revision) beside the schematic's sampler_dc (DC deck of ``study/gate_model.sh 4``) and beside
sign-off's sampler_dc on the extracted sampler (``signoff run signoff/monitor.toml`` at this
revision), in that order. The error is the model's against sign-off, and a pair off by more than
20 %, or by more than 3 dB, is a miss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Gate boost (V)
     - Boost rise (ps)
     - Kickback (mV)
     - Feedthrough (dB)
   * - tt
     - 0.25
     - 0.840 / 0.827 / 0.822, +2.2 %
     - 246 / 241 / 209, +18 %
     - 14.67 / 13.39 / 12.39, +18 %
     - -36.2 / -38.0 / -41.8, +5.6 dB, miss
   * - tt
     - 0.45
     - 0.829 / 0.816 / 0.812, +2.1 %
     - 245 / 242 / 211, +16 %
     - 17.78 / 15.51 / 15.46, +15 %
     - -36.0 / -37.8 / -41.5, +5.6 dB, miss
   * - tt
     - 0.65
     - 0.818 / 0.805 / 0.803, +1.9 %
     - 254 / 263 / 229, +11 %
     - 20.60 / 17.50 / 17.58, +17 %
     - -35.1 / -37.1 / -39.0, +4.0 dB, miss
   * - ss_cold
     - 0.25
     - 0.693 / 0.616 / 0.678, +2.2 %
     - 427 / 410 / 397, +7.6 %
     - 10.35 / 9.31 / 8.29, +25 %, miss
     - -35.4 / -37.8 / -41.0, +5.6 dB, miss
   * - ss_cold
     - 0.45
     - 0.602 / 0.471 / 0.583, +3.3 %
     - 433 / 410 / 404, +7.2 %
     - 11.62 / 9.69 / 8.54, +36 %, miss
     - -35.2 / -37.3 / -40.6, +5.4 dB, miss
   * - ss_cold
     - 0.65
     - 0.450 / 0.306 / 0.437, +3.0 %
     - 433 / 409 / 404, +7.2 %
     - 11.86 / 9.85 / 8.76, +35 %, miss
     - -34.5 / -36.9 / -40.3, +5.8 dB, miss
   * - ss_hot
     - 0.25
     - 0.721 / 0.705 / 0.705, +2.3 %
     - 386 / 376 / 328, +18 %
     - 8.75 / 7.40 / 6.87, +27 %, miss
     - -36.5 / -37.8 / -41.5, +5.0 dB, miss
   * - ss_hot
     - 0.45
     - 0.704 / 0.669 / 0.691, +1.9 %
     - 394 / 387 / 354, +11 %
     - 11.49 / 9.30 / 8.20, +40 %, miss
     - -36.2 / -37.6 / -41.5, +5.3 dB, miss
   * - ss_hot
     - 0.65
     - 0.661 / 0.592 / 0.643, +2.8 %
     - 403 / 391 / 368, +9.5 %
     - 12.73 / 8.90 / 9.72, +31 %, miss
     - -35.2 / -36.7 / -40.6, +5.4 dB, miss
   * - ff_cold
     - 0.25
     - 0.912 / 0.902 / 0.924, -1.3 %
     - 148 / 147 / 128, +16 %
     - 21.26 / 18.22 / 14.48, +47 %, miss
     - -35.9 / -37.8 / -40.8, +4.9 dB, miss
   * - ff_cold
     - 0.45
     - 0.900 / 0.884 / 0.912, -1.3 %
     - 146 / 146 / 126, +16 %
     - 25.23 / 23.03 / 17.01, +48 %, miss
     - -35.6 / -37.4 / -40.5, +4.9 dB, miss
   * - ff_cold
     - 0.65
     - 0.888 / 0.865 / 0.899, -1.2 %
     - 149 / 150 / 134, +11 %
     - 28.53 / 25.60 / 18.44, +55 %, miss
     - -34.8 / -37.1 / -38.9, +4.1 dB, miss
   * - ff_hot
     - 0.25
     - 0.901 / 0.882 / 0.910, -1.0 %
     - 155 / 152 / 138, +12 %
     - 17.05 / 15.13 / 12.53, +36 %, miss
     - -36.8 / -38.8 / -41.5, +4.7 dB, miss
   * - ff_hot
     - 0.45
     - 0.887 / 0.860 / 0.898, -1.2 %
     - 149 / 147 / 134, +11 %
     - 20.96 / 19.45 / 14.25, +47 %, miss
     - -36.4 / -38.6 / -40.9, +4.4 dB, miss
   * - ff_hot
     - 0.65
     - 0.873 / 0.844 / 0.885, -1.4 %
     - 149 / 149 / 134, +11 %
     - 23.56 / 21.86 / 15.46, +52 %, miss
     - -35.4 / -38.2 / -39.2, +3.8 dB, miss

Boost and rise agree at every corner and level, the boost within 3.3 % and the rise within 18 %.
The rise is longer than sign-off's at every corner, by the pre-layout overlap of the tables. At
the slow corners the agreement of the boost is partly a cancellation. The model's gate is lower
than the extracted one's by the same overlap, while sampler_dc's sixth pulse stands lower than
a first pulse from a settled state, by 0.12 to 0.14 V at ss_cold and 0.45 V in both copies of the
schematic, and the model holds no memory of earlier pulses.

Kickback and feedthrough now lie above the bench, where the ideal edges put them far below it,
but 27 of the 30 pairs still miss, and only the kickback at tt agrees. The kickback is 15 to 55 %
high, and the feedthrough 3.8 to 5.8 dB high. The schematic with the tables' ``pre_layout=1`` is
itself 0.9 to 3.9 dB above the extracted sampler in feedthrough, and the model is another 1.3 to
2.9 dB above the schematic.

The switch figures on the modelled gates, each as prediction against sign-off's benches
(sampler_step, sampler_thd's ``hold_thd_dbc`` and sampler_bandwidth at this revision), are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha at 0.25 / 0.45 / 0.65 V
     - THD (dBc)
     - Bandwidth (MHz)
   * - tt
     - 0.886 / 0.823 / 0.887 against 0.936 / 0.963 / 1.107, all agree
     - -56.35 / -63.48, +7.1 dB, miss
     - 1703 / 1525, +12 %
   * - ss_cold
     - 0.164 / 0.028 / 0.407 against 0.115 / 0.022 / 0.460, misses at 0.25 and 0.45 V
     - -16.40 / -16.05, -0.3 dB
     - 919 / 2833, -68 %, miss
   * - ss_hot
     - 0.445 / 0.324 / 0.657 against 0.403 / 0.320 / 0.705, all agree
     - -38.90 / -40.39, +1.5 dB
     - 2420 / 1964, +23 %, miss
   * - ff_cold
     - 0.990 / 0.974 / 0.984 against 1.183 / 1.282 / 1.351, misses at 0.45 and 0.65 V
     - -72.35 / -61.19, -11.2 dB, miss
     - 1511 / 1262, +20 %
   * - ff_hot
     - 0.985 / 0.976 / 0.989 against 1.190 / 1.224 / 1.300, misses at 0.45 and 0.65 V
     - -60.51 / -63.97, +3.5 dB, miss
     - 1460 / 1234, +18 %

The modelled gates bring alpha at the slow corners close to the bench, where the ideal edges put
it at 0.8 to 0.9, and the THD at both slow corners within 1.5 dB. At ss_cold the small alphas at
0.25 V and 0.45 V still miss by 43 % and 31 %. The bandwidth at tt, the acceptance
pair, is 11.7 % high. At the fast corners and at tt at 0.65 V the bench's alpha is above 1 by the
buffer's coupling (Figures of the sampler in the monitor), which the model does not hold, and the
model's alpha agrees instead with the ideal-copy study's 0.871 / 0.823 / 0.878 at tt. The THD at
tt, ff_cold and ff_hot misses by 7.1, 11.2 and 3.5 dB. At ss_cold the bandwidth bench measures
nothing sound, and at ss_hot, in the bench's trickle regime, the model is 23 % above it.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

* The tables' transistors are pre-layout devices, whose overlap capacitance includes an
  allowance for wiring. The extracted cell has ``pre_layout=0`` and the wiring itself, so the
  model counts that wiring twice. This is the largest part of the slow rise and of the high
  kickback and feedthrough.
* Each pulse starts from a settled state, with ``in``, ``hold`` and ``follow`` fixed during the
  gate model's run. The benches' pulses every 100 ns leave the bootstrap in a state that lowers
  the boost at ss_cold, and the model has no kickback from ``in`` into the gates.
* The device capacitances enter as a capacitance matrix at the last step's bias, with the source
  junction taken from the drain's at VDS = 0. Charge is conserved in the MIM and wiring
  capacitors but only approximately in the transistors.
* Past the top of the tables' VGS and VDS the current goes on along its slope at the edge. A
  forward-biased body, as on MP1 while ``boost`` is below vdd, is read at VSB = 0, and its diode
  current is left out.
* The buffer is not in the model. The hold node carries its predicted input capacitance, but not
  the coupling from ``out`` back into ``hold`` that lifts the bench's alpha above 1.
* The wiring has no resistance, since Magic's extraction gives none here.

Prediction against the bench
----------------------------

``sarprobe agree sampler`` sets the sampler's predictions beside sign-off's benches at every
corner, 17 pairs a corner, alpha, THD, bandwidth, and boost, rise, kickback and feedthrough at
the three levels, and the three wiring pairs at tt. It lists each pair off by more than 20 %, or
by more than 3 dB, as a miss, and fails only when a figure cannot be read or when its acceptance
pair, the bandwidth at tt, misses. ``make agree`` runs it after ``agree buffer``, and ``.ci/run``
runs ``make agree`` after sign-off. Its run on this revision's sign-off listed 38 misses of 88,
the ones in the tables above, and all three wiring pairs agreed exactly. Before the gate model 46
of 55 pairs missed.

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
