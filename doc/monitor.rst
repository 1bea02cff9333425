Monitor
=======

The cell ``monitor`` is the block that the specification judges. It holds the sampler and the
buffer, laid out whole inside one substrate guard ring. A pulse at ``sample`` closes the sampler's
switch for about 0.5 ns and ``hold`` moves towards ``in``. The buffer follows ``hold`` to ``out``,
which drives the pad, and ``out`` is also the bootstrap's ``follow``, so the monitor has no ideal
element inside. The sampler and the buffer are described in their own documents.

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
     - Pulses of 0.5 ns at CMOS levels, one every 20 ns or more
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

The cell is 149.865 um by 67.28 um (``build/lef/monitor.lef``), against the plan's 150 um by
80 um. The width cannot shrink much with the cells side by side, and the cells stacked would be
taller than 80 um.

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
``vdd`` and loads ``out`` with 10 pF.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - input
     - ``sample`` low, ``in`` driven directly at 0.25, 0.45 and 0.65 V, AC at 10 MHz, capacitance
       from the imaginary part of the current into ``in``, largest level
     - cin_ff
   * - supply
     - The 10 MHz sine from 0.25 V to 0.65 V through the benches' source of 1 kohm and 10 fF,
       pulses every 20 ns (the highest rate), mean current from ``vdd`` from 200 ns to 400 ns,
       bias current included
     - idd_ua
   * - offset
     - DC at 0.25, 0.45 and 0.65 V through the benches' source, pulses every 100 ns, ``out``
       less the source averaged over the fourth and fifth pulse periods (305 ns to 505 ns),
       largest magnitude with its sign, 30 fixed-seed samples at each corner
     - offset_mv

Each bench starts from ``hold`` at its level, which the operating point holds with ``.ic``, and
the buffer finds its own output. An earlier version of the offset bench also held ``out`` at the
level, and the buffer's first stage then started at its rail. At ss_cold and 0.25 V ``out`` took
more than 1 us to recover from that, and single samples read -67 mV to +16 mV. Without it, the
bench's 505 ns leave 0.17 mV to 0.26 mV of settling at 0.25 V on all 30 samples at ss_cold, each
read against the same sample run for 2 us (samples of the sign-off run below, study runs outside
CI). The error is always towards a more negative offset. The transient takes 1 ns as its largest
step, which moves the offsets by less than 0.04 mV against 0.1 ns at tt, ss_cold and ff_hot.

Results
-------

The figures below come from the sign-off run of 4db8511 on the extracted monitor. The
capacitance bench was checked once with a plain 10 fF capacitor in place of the monitor, which
it reads as 10.00 fF at every level.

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
     - 7.63
     - 7.79
     - 7.93
     - 7.40
     - 7.50
   * - Supply current (uA)
     - at most 200
     - 59.2
     - 52.0
     - 55.9
     - 62.6
     - 67.0
   * - Offset, mean (mV)
     -
     - -5.56
     - -3.78
     - -6.34
     - -6.12
     - -7.02
   * - Offset, sigma (mV)
     -
     - 1.77
     - 2.52
     - 1.77
     - 1.71
     - 1.85
   * - Offset, mean less 3 sigma (mV)
     - at least -10
     - -10.88
     - -11.35
     - -11.64
     - -11.26
     - -12.57
   * - Offset, mean plus 3 sigma (mV)
     - at most 10
     - -0.24
     - 3.78
     - -1.03
     - -0.98
     - -1.46
   * - Width and height (um)
     - 150 and 80, stretch
     - 149.865 by 67.28
     -
     -
     -
     -

The input capacitance and the supply current hold at every corner with a wide margin. The
capacitance is that of the switch's junctions and overlaps and their wiring, and it grows by less
than 0.1 fF over the input range.

The offset row fails at every corner, by 0.9 mV to 2.6 mV at the low end, and stands on the
pending list. The mean is the pedestal that the switch leaves on ``hold``, which grows with the
level from about -1 mV at 0.25 V to -5.5 mV at 0.65 V at tt, and the worst level is 0.65 V in
every sample but some at ss_cold. The spread is mostly the buffer's. The tool predicts 1.59 mV of
offset sigma for the buffer at tt against 1.77 mV over the 30 samples. At ss_cold the spread grows
to 2.52 mV, where the buffer's tail has left saturation at 0.25 V. The pedestal belongs to the
charge cancellation of the switch, which is planned after the buffer's loop and the oxide work.

Faults
------

The transmission gate's pmos cut to a quarter width is a fault against the offset row. On the
sized schematic at nominal, with typical resistors and capacitors, the offset bench gives the
following at the five corners (study runs outside CI).

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Sound (mV)
     - -6.42
     - -3.77
     - -4.73
     - -5.47
     - -5.71
   * - pmos at a quarter width (mV)
     - -29.76
     - -23.89
     - -25.07
     - -33.04
     - -33.84

The narrow pmos no longer cancels the nmos's charge, and the offset moves by 18 mV to 28 mV, far
past the row. Sign-off cannot judge the fault yet, because the offset row fails on the sound
design too, so the entry stands on the pending list until the row passes.

The guard ring deleted is a fault against the guard-ring check. The patch leaves the monitor's
own ring out of the layout, and the check then fails, since the monitor's box has no loop around
it and the inner rings lose their tie to ``vss``. The sign-off run above reports the fault
caught.
