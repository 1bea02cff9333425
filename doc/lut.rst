Lookup tables
=============

The sizing reads the kit's devices from lookup tables rather than from one operating point. A
table holds one device at one corner on a rectangular grid, and values between the grid points
are interpolated. A MOS table holds one finger of 1 um, and the width data beside it carry that
finger to every finger width from the kit's minimum of 0.15 um to 10 um. The tables are plain
text in ``tests/cases/lut``, one file for each device and corner and one more for the width data
of each MOS table, and they are committed with the project.

.. list-table::
   :header-rows: 1

   * - Device
     - Corners
     - Model section
   * - sg13_lv_nmos, sg13_lv_pmos
     - tt, ss_cold, ss_hot, ff_cold and ff_hot of the monitor
     - cornerMOSlv.lib, mos_tt, mos_ss or mos_ff
   * - npn13G2
     - tt, ss_hot and ff_cold of the sensor
     - cornerHBT.lib, hbt_typ, hbt_wcs or hbt_bcs

Each corner uses its own temperature. The npn13G2 tables span the sensor's whole temperature
range instead, because the sensor is characterised over temperature at every process corner.

MOS tables
----------

A MOS table holds, for one finger of the reference width of 1 um, the drain current, gm, gds,
gmb, the threshold, and cgg, cgs, cgd and cdd. The capacitances include the overlap
capacitances, and cdd also the drain junction, so that they are the ones that a node sees. For the
pmos every voltage and current is a magnitude. The grid is as follows.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L
     - 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2 and 4 um
   * - VSB
     - 0, 0.2, 0.4 and 0.65 V for the nmos, 0, 0.35, 0.7 and 1.1 V for the pmos
   * - VDS
     - 0, 0.03, 0.06, 0.12, 0.2, 0.3, 0.45, 0.6, 0.8, 1.05 and 1.32 V
   * - VGS
     - 0 to 1.32 V in 66 mV steps, and below zero -0.198, -0.396 and -0.66 V for the nmos and
       also -0.924 and -1.122 V for the pmos

The axes go past the plan's minimum where the switch needs them. An open switch device sits at
VGS = -vin (nmos) or vin - vdd (pmos), down to -1.07 V, and the pmos of a closed switch has its
body at vdd, so its VSB reaches 1.07 V. Lengths are dense below 0.35 um, where the threshold
rolls off quickly.

Along each axis four neighbouring points are interpolated. Currents, conductances and
capacitances are interpolated as logarithms along VSB and L, and against log L, with a cubic.
Along VGS the drain current and gm go together through a cubic Hermite curve of ln(id), whose
slope at each grid point is gm/id. That curve follows the bend from weak to strong inversion,
where four points of ln(id) alone were 2.8% off in id and 4.6% in gm at ss_cold.

Two kinds of value bend too sharply for a cubic. gds falls by decades into saturation, and the
capacitances step at the saturation knee along VDS and at the onset of inversion along VGS. They
follow a monotone cubic (Fritsch and Carlson) as logarithms, which cannot swing past its
neighbours. The drain current and gm along VDS are interpolated over the channel's opening,
1 - exp(-VDS / (kT/q)), which takes out the bend of the first few thermal voltages in weak
inversion. At VDS = 0 the current over the opening tends to gds times kT/q, which the table holds, and
gm over the opening takes the gm/ID of the next point. A point outside the grid is an error.

Finger width
------------

A finger's current per micrometre changes with its width, and differently at each length, bias
and corner. At L = 0.5 um, VGS = 0.7 V and VDS = 0.6 V at tt an nmos finger of 10 um carries 24%
more per micrometre than one of 1 um, and a pmos finger 11% less. In weak inversion the effect
grows (design review, R11), and below 0.5 um the narrow-width effect turns it round.

The width data hold, for each finger width, the ratio of every value to the reference finger's
value scaled to that width, and the shift of the threshold. A full width axis would repeat the
reference grid at every width, and at the reference table's density the third width passes the
20 MB that the tables may take. The ratio changes far more slowly than the values themselves,
and in strong inversion hardly at all, so its grid can be coarser than the reference grid except
along VDS, where the drain's share of the channel moves the ratio.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - Finger width
     - 0.15, 0.2, 0.3, 0.5, 1, 2, 4 and 10 um, dense at the narrow end where the threshold moves
       most with width. The 1 um finger is the reference table itself
   * - L
     - 0.13, 0.18, 0.35, 1, 2 and 4 um, which hold every length that the cells draw
   * - VSB and VDS
     - those of the reference table
   * - VGS
     - the reference table's points below zero, 0 to 0.66 V in 66 mV steps, and 0.792, 0.99,
       1.188 and 1.32 V

A finger of a given width and length is built once. The reference values at that length are
scaled to the width and multiplied by the ratio, which is interpolated as a cubic along log width
and log L and as a monotone cubic along VGS, on the reference grid of VSB, VDS and VGS. Lookups
then interpolate that finger as they do the reference table. At VDS = 0 the current and gm vanish,
and the width data hold the ratio of gds for both, which is their ratio as VDS goes to zero.

The sizing predicts every device with its own finger width. A device of several fingers is drawn
as repeated units of one finger each, because the layout's rows take one finger a device, and the
sizes file names the count as ``units`` beside the kit's ``w`` and ``ng``. The generator repeats
the instance that many times with exactly that w and ng.

npn13G2 tables
--------------

An npn13G2 table holds VBE, beta and gm of a diode-connected transistor (VCB = 0, emitter and
substrate at ground) for 1, 2, 4 and 8 emitters, from -40 C to 125 C in 15 C steps, and from
1 nA to 100 uA of collector current at four points a decade. A high-gain source drives the base,
so that the collector current is set exactly. The emitter count is not interpolated.

Mismatch
--------

The sizing predicts offsets from two Pelgrom coefficients of each MOS device, measured with the
kit's mismatch models at tt and kept in ``tests/cases/lut/mismatch.tt.lut``. Both belong to the
difference between two equal devices. a_vt is the sigma of the threshold difference times
sqrt(W L), and a_beta the sigma of the relative current-factor difference times sqrt(W L). A pair
of W by L at a given gm/ID then has a gate-referred offset sigma of
``sqrt(a_vt^2 + (a_beta / gm_id)^2) / sqrt(W L)``.

``sarprobe sweep mismatch`` makes the table with one ngspice run per device, using
``.lib cornerMOSlv.lib mos_tt_mismatch``. A run holds 200 copies of the device at each of three
sizes, 1 by 0.5 um, 4 by 1 um and 4 by 4 um. The kit calls agauss for delvto, factuo, W and L in
the instance line of its subcircuit, so every copy draws its own values. A current source sets
each copy's drain current per square, and a gate drive of gain 66 holds its drain at 0.6 V. One
operating point is taken in weak inversion, at a gm/ID of about 30, and one in strong inversion,
at about 5. A copy's gate voltage moves by its threshold shift plus its current-factor shift
divided by gm/ID, so the two points give both shifts of every copy. Their spread at each size,
times sqrt(2) for a pair and times sqrt(W L), is averaged in quadrature over the three sizes. The
table keeps the sigmas of each size next to the coefficients.

The seeds are fixed with ``.option seed``, 1 for the nmos and 2 for the pmos. A ``set rndseed``
in the control section has no effect, because agauss draws while the deck is parsed. With fixed
seeds the sweep makes the same table again, and a test checks that it does.

.. list-table::
   :header-rows: 1

   * - Device
     - a_vt
     - a_beta
     - Kit's a_vt for a pair
   * - sg13_lv_nmos
     - 5.56 mV um
     - 0.92 % um
     - 5.52 mV um
   * - sg13_lv_pmos
     - 2.98 mV um
     - 0.74 % um
     - 3.11 mV um

The kit gives each device a delvto sigma of 3.9 mV um (nmos) or 2.2 mV um (pmos) over sqrt(W L),
so a pair's a_vt should be sqrt(2) times that. The nmos agrees within 1%. The pmos is 4% low
because its 600 draws happen to spread that much less than the kit's sigma, while the threshold
shift read from each copy follows its own delvto within 0.4%.

a_beta is larger than the kit's factuo term alone, 0.71 and 0.47 % um for a pair, because the kit
also varies W and L by 4 nm and 2 nm per device whatever its size. Those terms fall as 1/W and
1/L rather than with the area, so a_beta holds for devices near the measured sizes and is
pessimistic for much larger ones.

The file has the usual first line and header, with ``samples``, ``seed``, ``sizes`` and ``vds``
lines, and one row for each device with the two bias currents, the two coefficients and the
sigmas of each size. The reader checks the kit, the corner and the section, that both devices
are there in order, and that each coefficient follows from its sigmas.

File format
-----------

A table begins with a line that says that it is generated and by which command, followed by
``key = value`` lines for the kit, the device, the corner, the model section, the temperature,
the supply, the ngspice version, the command, the axes, the columns and their units. The line
``data`` starts the rows, one for each grid point, with the innermost axis last. The reader checks
the kit and the device, and that every row holds the grid point that its place in the file
calls for. A missing table, a garbled line, a header that names another kit and a row out of
order each stop the tool with the file and line.

The width data ``DEVICE.CORNER.width.lut`` have the same header, with the reference width and
their own axes. Their data are blocks, one for each stored width, length, VSB and VDS in that
order. A block line starts with ``@`` and gives the width, the length, VSB, VDS and the threshold
shift in mV. Under it comes one row for each VGS point with the ratios of id, gm, gds, gmb, cgg,
cgs, cgd and cdd, each written as 1000 (ratio - 1) rounded, which keeps the files small. The
reader checks that the corner, the model section and the reference width are the reference
table's, that VSB and VDS are its axes, that every block stands where the grid calls for it with
all its rows, and that every ratio is positive. A MOS table without its width data, or with width
data that fail any of these checks, stops the tool.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``sarprobe sweep DEVICE... [-j N]``
     - The tables of the devices at every corner, one ngspice run with one thread for each
       corner in ``build/sweep/DEVICE.CORNER``, and for a MOS device one more for each stored
       finger width in ``build/sweep/DEVICE.CORNER.WIDTH``, N runs at once. ``all`` names every
       device and the mismatch table, and ``make tables`` runs it on every core.
   * - ``sarprobe sweep mismatch [-j N]``
     - The mismatch table, one run for each MOS device in ``build/sweep/DEVICE.tt.mismatch``.
   * - ``sarprobe lookup DEVICE --corner NAME --l UM [--w UM] --vgs V --vds V [--vsb V]``
     - ``name = value`` lines in SI units for one finger of width ``w``, with the derived
       ``gm_id``, ``id_w`` (per metre of width), ``ft`` and intrinsic ``gain``. Without ``--w``
       the finger is the reference table's 1 um. ``--gm-id X`` in place of ``--vgs`` finds the
       gate bias on the falling side of the gm/ID curve. A width outside 0.15 to 10 um is an
       error, as is any point off the grid.
   * - ``sarprobe lookup npn13G2 --corner NAME --nx N --temp C --ic A``
     - vbe, beta and gm

Accuracy
--------

The finger-width error before and after the width data, at three points per device at tt, is
below (``study/finger_width.sh`` at 7ca2f86). Before is the reference table's 1 um finger
scaled to the width, as the sizing read the tables until then, and after is the finger of that
width, each against ngspice.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - VGS, VDS, VSB (V)
     - id before
     - gm before
     - id after
     - gm after
   * - sg13_lv_nmos
     - 5 / 0.5
     - 0.7, 0.6, 0
     - -12.2%
     - -8.4%
     - -0.16%
     - +0.06%
   * - sg13_lv_nmos
     - 5 / 0.5
     - 0.25, 0.6, 0
     - -39.0%
     - -34.4%
     - +0.54%
     - +0.95%
   * - sg13_lv_nmos
     - 0.8 / 0.13
     - 0.8, 0.02, 0.45
     - +3.9%
     - +3.1%
     - -0.17%
     - +0.12%
   * - sg13_lv_pmos
     - 5 / 0.5
     - 0.7, 0.6, 0
     - +10.3%
     - +10.5%
     - -0.11%
     - +0.16%
   * - sg13_lv_pmos
     - 5 / 0.5
     - 0.25, 0.6, 0
     - +15.8%
     - +14.8%
     - -0.14%
     - -0.16%
   * - sg13_lv_pmos
     - 2 / 1
     - 0.6, 0.6, 0
     - +6.2%
     - +6.0%
     - +0.02%
     - +0.11%

The test ``fingers_at_random_points_match_ngspice`` (``tests/finger.rs``) draws 40 points for
each device and corner with a fixed seed, log-uniform in finger width from 0.15 to 10 um and in L
from 0.13 to 4 um, and uniform over the whole VGS, VDS and VSB axes, each point off both grids. It
holds each finger to a fresh ngspice operating point of one finger of that width, id and gm within
2% and gds and every capacitance within 5%. Below 100 pA per micrometre the channel is no design
point, and id, gm and gds are judged only above it. Of about 2,400 values, 15 at 10 points miss
their bound. They are listed in ``tests/cases/lut/finger_misses.txt``, and the test fails when the
misses are no longer exactly those.

A wider sample was run with ``study/lut_accuracy.sh DEVICE CORNER 1000`` for each MOS device and
corner, 1,000 random points drawn in the same way. The table gives the 95th percentile and the
count over the bound of each column.

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - Points above 100 pA/um
     - id p95, over 2%
     - gm p95, over 2%
     - gds p95, over 5%
     - Capacitances, worst p95, over 5%
   * - sg13_lv_nmos
     - tt
     - 642
     - 0.76%, 2
     - 0.96%, 7
     - 2.75%, 17
     - 1.38%, 23
   * - sg13_lv_nmos
     - ss_cold
     - 566
     - 1.22%, 5
     - 1.33%, 11
     - 3.32%, 13
     - 1.49%, 29
   * - sg13_lv_nmos
     - ss_hot
     - 693
     - 0.66%, 2
     - 0.87%, 3
     - 4.25%, 29
     - 1.49%, 23
   * - sg13_lv_nmos
     - ff_cold
     - 622
     - 1.39%, 12
     - 1.41%, 16
     - 3.26%, 18
     - 1.46%, 36
   * - sg13_lv_nmos
     - ff_hot
     - 757
     - 1.10%, 12
     - 1.22%, 16
     - 6.80%, 51
     - 1.39%, 40
   * - sg13_lv_pmos
     - tt
     - 460
     - 0.73%, 5
     - 1.00%, 4
     - 2.88%, 6
     - 1.57%, 21
   * - sg13_lv_pmos
     - ss_cold
     - 403
     - 1.02%, 5
     - 1.65%, 14
     - 5.61%, 28
     - 1.89%, 31
   * - sg13_lv_pmos
     - ss_hot
     - 491
     - 0.58%, 3
     - 0.73%, 2
     - 3.06%, 5
     - 1.93%, 7
   * - sg13_lv_pmos
     - ff_cold
     - 452
     - 1.36%, 10
     - 1.67%, 15
     - 6.26%, 29
     - 2.05%, 30
   * - sg13_lv_pmos
     - ff_hot
     - 536
     - 0.65%, 8
     - 0.78%, 9
     - 3.41%, 14
     - 1.92%, 7

The capacitance column counts misses of cgg, cgs, cgd and cdd together, out of 4,000 values. gds
is the weakest column at the hot corners, where its misses gather in weak inversion at long L.
The capacitances miss mostly at the saturation knee of long devices. The largest single errors
are far larger than the percentiles. They lie at negative VGS, where the hot corners still carry
a little more than the current floor: up to 10% in id, and several times in gm at high VDS, where
the drain's leakage turns gm through zero. A prediction at such a point carries that error.
