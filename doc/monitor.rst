Monitor
=======

The cell ``monitor`` is the block that the specification judges. It holds the sampler and the
buffer, laid out whole inside one substrate guard ring. A pulse at ``sample`` closes the sampler's
switch for about 0.5 ns and ``hold`` moves towards ``in``. The buffer follows ``hold`` to ``out``,
which drives the pad, and ``out`` is also the bootstrap's ``follow``, so the monitor has no ideal
element inside. The sampler and the buffer are described in their own documents.

The monitor is built for sequential undersampling, where each pulse lands a small step later in
the signal's period than the one before, 1/256 of a period on the undersampling bench. The
benches pulse every 20 ns, 100 ns or 100.39 ns, and the THD and bandwidth figures come from
such slow sequences. At 125 C the held value drifts upward between pulses, so long periods fail
the offset row. A sequence whose neighbouring samples lie far apart fails the THD row, because
``out``, and through the bootstrap the next sample, follows a large change only over several
pulses.

With pulses 10 us apart, ``out`` rises by 2.0 to 7.2 mV/us at ss_hot and ff_hot, and by less
than 0.2 mV/us at 27 C and -40 C. Without mismatch the 0.25 V level reads +7.8 mV at ff_hot with
a period of 1 us, which leaves less than the 3 sigma of mismatch (about 6 mV, Results) to the
offset row's +10 mV, and +63.4 mV with a period of 10 us. The 10 MHz sine from 0.25 V to 0.65 V,
sampled coherently every 20.70 ns (256 reads over 53 of its periods), gives THD of -9.5 to
-15.0 dBc at ``out`` and -10.6 to -21.3 dBc at ``hold`` at the five corners. These are study runs
outside CI on the monitor extracted at 21c441f, with the benches' source and load, reading ``out``
1 ns before a pulse.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
   * - in
     - input
     - Node under observation, 0.25 V to 0.65 V
   * - sample
     - input
     - Pulses of 0.5 ns at CMOS levels, one every 20 ns to about 100 ns, stepping slowly
       through the signal as in sequential undersampling
   * - out
     - output
     - Held value, 0.25 V to 0.65 V into 10 pF of pad and probe
   * - ibias
     - input
     - 2 uA into the cell
   * - vdd
     - supply
     - 1.08 V to 1.32 V
   * - vss
     - supply
     - Ground and substrate

Sizes
-----

``sarprobe size monitor`` runs the block sizings in the order that each needs the one before:
the buffer, then the switch, which reads the buffer's input on ``hold``, then the sampler, which
sizes the bootstrap and the driver and widens the switch. ``sarprobe generate monitor`` reads the
three sizes files from ``build/sizing`` and writes the netlist, the layout and the LEF. The
netlist lists the driver, the bootstrap, the switch, the sampler and the buffer ahead of the
monitor's own subcircuit.

Layout
------

The sampler stands on the left and the buffer on the right, with a gap of five Metal3 lanes
between them. ``hold`` leaves the sampler at its top edge and crosses over to its lane on
Metal3, and ``vdd`` comes up a lane on the sampler's left and crosses above it to the buffer's
rail. ``out`` and ``minus`` come down their lanes and return under the sampler on Metal2 to
``follow``, and ``out`` and ``ibias`` run on to pins at the bottom edge. ``in`` leaves at the
bottom edge, and ``sample`` and ``vdd`` at the left edge. Each cell's ring is tied on Metal1 to
the monitor's ring, which carries ``vss``.

With the buffer and the switch of the sizing at 73412db the cell is 139.985 um by 77.7 um
(sign-off run of 73412db), within the plan's 150 um by 80 um. The width cannot shrink much with
the cells side by side, and the cells stacked would be taller than 80 um.

Guard rings
-----------

Every block keeps a ring of its own, and the monitor's ring surrounds them all. The generator
writes ``build/gds/monitor.blocks`` beside the GDS, with the box of each block's contents, and
``make guard-ring`` runs the project's KLayout check on the monitor's GDS. A ring is where Activ,
pSD and Metal1 overlap. Each block takes the innermost closed loop of it around its box, no two
blocks may take the same loop, its contacts must form one unbroken chain along the loop, and its
Metal1 must carry the ``vss`` label. The contacts are grown by 225 nm, which closes the kit's
contact pitch and the joints of abutting strips. A strip of the kit's 0.78 um tap has two rows of
contacts, so there one missing contact is carried by the other row and it takes a missing pair
to break the chain.

The buffer's vss strip under its input rows used to abut the ring, which made the strip part of
the ring's loop and put ring inside the buffer's box. Its active now stops 0.37 um short of the
ring, the kit's least pSD space (pSD.b, 0.31 um) plus the tap's pSD margin of 0.03 um on either
side, and Metal1 alone joins it to the ring.

Benches
-------

Sign-off runs the monitor's benches on the extracted monitor at the five corners of the locked
specification. Each drives ``vdd`` from the corner's supply, draws 2 uA into ``ibias`` from
``vdd`` and loads ``out`` with the pad's 10 pF, and each drives ``in`` through the benches' source
of 1 kohm with 10 fF at ``in``, except the input bench, which drives ``in`` directly.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - input
     - ``sample`` low, ``in`` at 0.25, 0.45 and 0.65 V, AC at 10 MHz, capacitance from the
       imaginary part of the current into ``in``, largest level
     - cin_ff
   * - supply
     - The 10 MHz sine from 0.25 V to 0.65 V, pulses every 20 ns (the highest rate), mean current
       from ``vdd`` from 200 ns to 400 ns, bias current included
     - idd_ua
   * - offset
     - DC at 0.25, 0.45 and 0.65 V, pulses every 100 ns, ``out`` less the source averaged over the
       fourth and fifth pulse periods (305 ns to 505 ns), largest magnitude with its sign, 30
       fixed-seed samples at each corner
     - offset_mv
   * - undersampling
     - The 10 MHz sine from 0.25 V to 0.65 V, a pulse every 1/f + 1/(256 f), 4 pulses to settle
       and 256 read 1 ns before each following pulse, ``sarprobe fft`` on the records of ``out``
       and ``hold`` as the bench's post. A second buffer follows an ideal copy of ``hold`` into
       its own 10 pF, and ``out`` less its output is the error that the bootstrap's charge leaves
       at the read
     - thd_dbc, sfdr_db and gain of ``out``, hold_thd_dbc, the error at 0.25, 0.45 and 0.65 V
       and out_error_hd2_dbc, its second harmonic
   * - bandwidth
     - Fifteen tones of 0.1 Vpp from 0.2 GHz to 4 GHz on five monitors, three tones each, that
       fold into bins 1, 4 and 10 of 64, and a sixth monitor with tones at those bins' own
       frequencies as the reference, 4 pulses to settle and 64 read at ``out``. The tones reach
       ``in`` only from 3 ns before to 2 ns after each pulse
     - bw3db_mhz, interpolated between the first tone below -3 dB and the one before it, or no
       value when the tones do not bracket it (design review, R8)
   * - feedthrough
     - DC at 0.25, 0.45 and 0.65 V, pulses every 100 ns, peak to peak of ``hold`` and of ``out``
       over the period from 307 ns to 407 ns, which starts and ends 2 ns after a pulse, and the
       largest excursion of ``in`` from 405 ns to 407 ns
     - feedthrough_db and out_feedthrough_db against vdd, kickback_mv, worst level

Each bench starts from ``hold`` at its level, which the operating point holds with ``.ic``, and
the buffer finds its own output. An earlier version of the offset bench also held ``out`` at the
level, and the buffer's first stage then started at its rail. At ss_cold and 0.25 V ``out`` took
more than 1 us to recover from that, and single samples read -67 mV to +16 mV. Without it, the
bench's 505 ns leave 0.17 mV to 0.26 mV of settling at 0.25 V on all 30 samples at ss_cold, each
read against the same sample run for 2 us (samples of the sign-off run of 4db8511, study runs
outside CI). The error is always towards a more negative offset. The undersampling and bandwidth
benches settle in 4 pulses. Their figures after 4 pulses agree with those after 128 and 16 pulses
within 0.09 dB and 0.002 dB at ss_cold, ff_cold and ff_hot, and the feedthrough's worst level is
within 0.05 dB of its value two pulses later at every corner. Each of these was a study run
outside CI with the default tolerance.

The offset, feedthrough and undersampling benches, and the sampler's sampler_dc and square_wave,
simulate with ``reltol=1e-4`` and ``trtol=1``. With ngspice's default tolerance their figures were
off by up to 2.6 dB of feedthrough, 3.9 mV of kickback and 3.2 dB of THD at ``hold`` at ss_cold and
0.85 mV of offset at tt, against this setting, which agrees with ``reltol=1e-5`` within 0.05 dB,
0.11 mV of kickback and 0.01 mV of offset (study runs outside CI). Those runs take about twice as
long. The bandwidth bench and sampler_step keep the default, which moves the bandwidth by 0.6 %
at tt and 1.4 % at ss_cold and alpha by 2e-4 against the tight setting, because the bandwidth
bench is the longest run.

The capacitance bench was checked once with a plain 10 fF capacitor in place of the monitor, which
it reads as 10.00 fF at every level. Each of the three pulse benches was checked against the
sampler's own benches on the same extracted cells. The monitor's ``hold`` carries 21.5 fF of
wiring against 13.75 fF for the sampler's ``hold`` and the buffer's input, and with the
difference added to the sampler's bench, THD at ``out`` and at ``hold`` agrees within 0.05 dB at
ss_cold and ff_hot, the bandwidth within 0.5 %, and the feedthrough and kickback at 0.45 V within
0.01 dB and 0.2 mV once ``follow`` comes from a buffer with 10 pF rather than an ideal copy
(study runs outside CI with the default tolerance).

Results
-------

The figures below come from the sign-off run of 73412db on the extracted monitor, with the
pmos-input buffer (buffer document) and the switch that the sampler sizing widened to 3.4/5 um
for it. The first six rows are the specification's binding rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Input capacitance (fF)
     - at most 20
     - 8.90
     - 9.10
     - 9.26
     - 8.63
     - 8.75
   * - Bandwidth (MHz)
     - at least 400
     - 1191
     - 1362
     - 1208
     - 1222
     - 1207
   * - THD at ``out`` (dBc)
     - at most -50
     - -57.45
     - -56.14
     - -58.75
     - -54.11
     - -51.37
   * - Feedthrough at ``hold`` (dB)
     - at most -40
     - **-39.63**
     - **-38.54**
     - **-39.51**
     - **-37.61**
     - **-35.86**
   * - Offset, mean less 3 sigma (mV)
     - at least -10
     - **-13.52**
     - **-12.53**
     - **-13.45**
     - **-13.76**
     - **-14.07**
   * - Offset of the largest-magnitude level, mean plus 3 sigma (mV)
     - at most 10
     - -1.22
     - 0.21
     - -1.22
     - -1.47
     - -2.24
   * - Supply current (uA)
     - at most 200
     - 59.0
     - 50.4
     - 54.2
     - 66.0
     - 71.5
   * - Offset, mean (mV)
     -
     - -7.37
     - -6.16
     - -7.34
     - -7.62
     - -8.16
   * - Offset, sigma (mV)
     -
     - 2.05
     - 2.12
     - 2.04
     - 2.05
     - 1.97
   * - THD at ``hold`` (dBc)
     -
     - -57.88
     - -56.24
     - -59.99
     - -54.32
     - -51.49
   * - Error left on ``out`` at 0.25 / 0.65 V (mV)
     -
     - 0.73 / 1.11
     - 0.44 / 1.01
     - 1.40 / 2.21
     - 0.36 / 0.55
     - 1.06 / 1.45
   * - Its second harmonic (dBc)
     -
     - -81.4
     - -71.5
     - -80.1
     - -87.1
     - -79.7
   * - Kickback into ``in`` (mV)
     -
     - 17.82
     - 17.00
     - 13.15
     - 23.07
     - 21.38
   * - Width and height (um)
     - 150 and 80, stretch
     - 139.985 by 77.7
     -
     -
     -
     -

The THD row now holds at every corner. At ss_cold, where the landed buffer left -49.87 dBc at
``out`` (sign-off run of 41c4f13), ``out`` is within 0.11 dB of ``hold``, since the buffer's
loop stays within a factor of 1.42 over the range and the error that the bootstrap's charge
leaves on ``out`` has a second harmonic of -71.5 dBc. The worst is now ff_hot, where ``hold``
itself gives -51.49 dBc. The input capacitance, the bandwidth and the supply current hold with a
wide margin.

Two rows fail and stand on the pending list. The feedthrough misses at every corner, worst at
ff_hot, and the offset misses at every corner by 2.5 mV to 4.1 mV at the low end. The offset's
mean is the pedestal that the switch leaves on ``hold``, which grows with the level, and both
belong to the switch's charge, which is not cancelled yet. The wider switch made both worse by
about 1 dB and 1.3 mV against the landed run, and the kickback into ``in`` rose from 10.9 to
19.3 mV to 13.2 to 23.1 mV. The spread is mostly the buffer's, 1.97 to 2.12 mV.

The offset rows read each sample at its level of largest magnitude, which was 0.65 V, where the
pedestal is most negative, in all 30 tt samples of the sign-off run of 73412db (the tables
fault's fixture). The upper row therefore says nothing of the 0.25 V level, whose mean plus
3 sigma in those samples is +3.83 mV and whose offset without mismatch is positive at 125 C,
+0.71 mV at ss_hot and +2.93 mV at ff_hot (the study runs above, read before the fifth pulse of
100 ns).

Faults
------

Sign-off plants four faults of the plan in copies of the project. Three are judged against
specification rows, and sign-off can judge a fault only against a row that the sound design
passes. The offset and feedthrough rows fail on the sound design, so those entries stand on the
pending list. The THD row passes, but its fault is not caught, so that entry stands on the list
as a miss. Their figures below come from sign-off's fault runs of 73412db on the extracted faulty
monitor.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Offset, mean less 3 sigma (mV)
     - sound
     - -13.52
     - -12.53
     - -13.45
     - -13.76
     - -14.07
   * -
     - pmos at a quarter width
     - -30.73
     - -27.26
     - -28.34
     - -33.26
     - -34.39
   * - THD at ``out`` (dBc)
     - sound
     - -57.45
     - -56.14
     - -58.75
     - -54.11
     - -51.37
   * -
     - pmos at a quarter width
     - -62.69
     - -56.99
     - -61.45
     - -61.04
     - -59.07
   * - Feedthrough at ``hold`` (dB)
     - sound
     - -39.63
     - -38.54
     - -39.51
     - -37.61
     - -35.86
   * -
     - hold capacitor at a quarter
     - -38.98
     - -37.86
     - -38.77
     - -37.03
     - -35.29

The narrow pmos no longer cancels the nmos's charge, and the offset's low end moves by 15 mV to
20 mV, far past the row. Its effect on THD is the one that the design review expected (R2). With
the pmos-input buffer it improves THD at every corner, by 0.9 dB at ss_cold to 7.7 dB at ff_hot,
so the THD entry cannot catch it, and the offset entry, which runs the same patch, is the one
that would. The hold capacitor is already the smallest that the switch's layout takes, 2.37 um
square or about 9 fF, against some 70 fF of buffer input and wiring on ``hold``. At a quarter of
its area it moves the feedthrough by 0.57 dB to 0.74 dB (R4). The fault's patch draws the smaller
capacitor centred on its strap, which the switch's layout refuses for a product.

The guard ring deleted is a fault against the guard-ring check. The patch leaves the monitor's
own ring out of the layout. The check then fails, since the monitor's box has no loop around it,
and the rings of the sampler and the buffer lose their tie to ``vss``. The nmos and pmos tables
swapped is a fault against the agreement, and ``sarprobe agree buffer`` fails on it. Sign-off's
copy of the project holds none of its own runs, so there the monitor's agreement reads the tt
runs of the sign-off run of 73412db, kept in ``tests/fixtures``. On that fixture the patched tool
printed ``agree monitor: FAIL`` in a copy of the project, because its offset prediction with the
swapped tables asks for a source-bulk voltage of 0.75 V, outside the nmos table's grid, and a
prediction that cannot be made fails the check. The fixture from 41c4f13 no longer failed the
sound design's agreement, since the bandwidth now agrees.

Agreement with the tool
-----------------------

``sarprobe agree monitor`` puts the tool's predictions of the whole monitor at tt beside
sign-off's runs. The bandwidth is the sampler model's prediction, and the offset sigma is the
buffer's, from the lookup and mismatch tables. The tool has no model of the spread of the switch's
pedestal, so the buffer's sigma stands for the monitor's. The table gives ``make agree`` on the
sign-off run of 73412db, whose tt runs are the fixture of the tables fault.

.. list-table::
   :header-rows: 1

   * - Pair
     - Predicted
     - Bench
     - Error
     - State
   * - Bandwidth (MHz)
     - 1380
     - 1191
     - +15.9 %
     - agrees
   * - Offset sigma (mV)
     - 2.01
     - 2.05
     - -2.0 %
     - agrees

The bandwidth missed by 28.7 % with the landed buffer and 2.8/4.1 um switch (sign-off run of
41c4f13). With the wider switch the model's bandwidth fell by more than the bench's, and the pair
now agrees, so its row has left the pending list.
