Switch-and-hold core
====================

The cell ``switch`` is the transmission gate and hold capacitor of the monitor's sampler. An
sg13_lv_nmos, whose gate the bootstrap lifts above the held value, sits under an sg13_lv_pmos
on phi_b in one column. Their left strips form ``in`` and their right strips form ``hold``. A
cap_cmim from ``hold`` to ``vss`` stands to the right, and a closed ring of ptap ties surrounds the
cell. An ntap in the pmos well ties it to ``vdd``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and edge
     - Meaning
   * - in
     - Metal2, left
     - Node under observation
   * - gate_n
     - Metal2, left
     - nmos gate, driven by the bootstrap
   * - gate_p
     - Metal2, left
     - pmos gate, phi_b
   * - hold
     - Metal3, top
     - Hold node, for the buffer and for probing
   * - vdd
     - Metal2, left
     - Supply and pmos well
   * - vss
     - Metal1 ring
     - Ground and substrate

Sizes
-----

``sarprobe size switch`` sizes the three devices from the lookup tables at the five corners of
the monitor and keeps the worst corner of every figure. Each figure comes from a reduced model of
one pulse, which integrates ``in`` and ``hold`` with the benches' source of 1 kohm and 10 fF and
ideal 30 ps gate edges. Each device conducts its tabulated drain current and couples its gate
edges into both nodes through its gate-drain capacitance at VDS = 0. The hold node is the hold
capacitor, the open switch's overlap and junction capacitance and the buffer's input capacitance.
That share is the buffer's worst predicted input capacitance, 39.9 fF, which ``sarprobe size
buffer`` writes (buffer document).

The nmos gate rises to the level that the bootstrap gives, 0.708 vdd plus 0.9 times the held
value, which the sampler document explains. It stands on the held value and not on the source,
as the bootstrap's bottom plate does.

Each transistor is one finger, because the switch layout draws one finger per device. The model
reads each candidate as a finger of its own width from the tables' width data (lookup-table
document, Finger width), and not as the 1 um finger scaled to that width, since a finger's
current per micrometre changes with its width, and most in moderate inversion. The sizing builds
each width's curves once per corner and level.

The sizing chooses in this order.

#. The pmos is the width, on a 50 nm grid, that gives the smallest worst offset over corners and
   levels, because its charge on phi_b cancels the nmos charge.
#. The hold capacitor is the smallest square cap_cmim that meets the four bounds below at every
   corner and input level (0.25, 0.45 and 0.65 V). The pmos and the capacitor are chosen again
   until neither changes.
#. The nmos is the narrowest width on a 100 nm grid from 0.5 um, the least that the layout
   contacts, for which a pmos and a capacitor meet every bound and the bandwidth row holds.

When no size meets the sampler's THD share, the search runs again against the THD row itself,
and the report says so.

.. list-table::
   :header-rows: 1

   * - Bound
     - Limit
     - Reason
   * - Feedthrough
     - -46 dB
     - The -40 dB row less 6 dB for the real bootstrap's edges and the layout
   * - Offset
     - 2 mV
     - The buffer's mismatch takes about 8 mV of the 10 mV row at 3 sigma
   * - THD at M = 256
     - -55 dBc
     - With the buffer's static curve at -60 dBc, the worst-phase sum is -51 dBc against the -50 dBc row
   * - kT/C noise at 125 C
     - 506 uV rms
     - Noise in one bin of a 256-point record stays a tenth of the harmonic that the THD row allows

The sizing reads these rows from ``signoff/monitor.limits.toml`` and holds only the margins under
them, so a changed row moves its share with it.

With each device read as a finger of its own width, the search meets the THD share at every
corner and chose the following sizes (``sarprobe size switch`` at 5ec3746). From 0.5 um to
1.1 um no nmos has a hold capacitor that meets every bound.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Size
     - Set by
   * - MN
     - sg13_lv_nmos
     - W 1.2 um, L 0.13 um, one finger
     - Narrowest with a pmos and capacitor that meet every bound
   * - MP
     - sg13_lv_pmos
     - W 1.75 um, L 0.13 um, one finger
     - Worst offset 1.40 mV, at ff_cold
   * - CH
     - cap_cmim
     - 2.3 um square, 8.3 fF at tt
     - The least side that the layout takes already meets every bound

The pmos and the capacitor settled in two turns. THD binds, at -55.0 dBc at ss_cold against the
-55 dBc share, with 0.02 dB to spare. The offset keeps 0.60 mV of margin, the feedthrough 8.1 dB
and the kT/C noise 173 uV rms. The hold node is 50.5 fF at tt, of which the buffer's input is
39.9 fF and the open switch 2.35 fF.

Predicted figures
-----------------

The same run (``sarprobe size switch`` at 5ec3746) predicts these figures, which
``build/sizing/switch.figures`` holds one a line as ``CORNER.NAME = value`` and
``build/sizing/switch.md`` prints at each corner and level.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Hold capacitor (fF)
     - 8.30
     - 9.10
     - 9.10
     - 7.51
     - 7.51
   * - Hold node (fF)
     - 50.5
     - 51.4
     - 51.5
     - 49.7
     - 49.7
   * - nmos on-resistance, worst level (ohm)
     - 2168
     - 7065
     - 4422
     - 1257
     - 1326
   * - Least alpha
     - 0.99
     - 0.80
     - 0.90
     - 1.01
     - 1.01
   * - Bandwidth with the source (MHz)
     - 1231
     - 997
     - 1048
     - 1465
     - 1439
   * - Feedthrough, worst level (dB)
     - -57.6
     - -55.7
     - -57.1
     - -54.1
     - -55.3
   * - Offset, worst level (mV)
     - -0.97
     - 1.39
     - 1.03
     - -1.40
     - -1.28
   * - Kickback, worst level (mV)
     - 3.57
     - 3.50
     - 3.03
     - 5.05
     - 4.38
   * - THD at M = 256 (dBc)
     - -56.5
     - -55.0
     - -57.0
     - -55.0
     - -55.5
   * - kT/C at 125 C (uV rms)
     - 330
     - 327
     - 327
     - 333
     - 333

The nmos's on-resistance reaches 7065 ohm at ss_cold and 0.65 V, where alpha falls to 0.80. The
switch alone on an ideal source gives 1765 MHz at tt, and with the source 1231 MHz, which
``sarprobe aperture`` at 5ec3746 prints beside the boxcar apertures.

Against the 0.8 um nmos and 1.2 um pmos of the previous revision, which were sized to the THD row
from the 1 um finger scaled to width, the worst predicted kickback rises from 3.28 mV to 5.05 mV,
and THD at ss_cold improves from -51.1 dBc to -55.0 dBc. The model does not see what the larger
switch costs on the extracted sampler with its real gate edges (sampler document, Figures).

Prediction against simulation
-----------------------------

Each model was compared once with ngspice runs of the switch sized at an earlier revision
(nmos 0.5 um, pmos 1.1 um, hold capacitor 2.3 um square) at tt, with the same ideal gate edges,
source and 42 fF buffer estimate (``study/model_check.sh``, which runs ``study/ideal_switch.sh``).
The comparison was not run again at 5ec3746, so the model column below is the model of
that revision, before it read each device as a finger of its own width. That revision boosted
the gate to the source plus vdd, which the model still does when it is given that reference, so
the comparison holds for the model's parts. The comparison with the real bootstrap is in the
sampler document. The feedthrough is the hold node's peak-to-peak excursion over a settled
period against vdd, as the plan's feedthrough bench measures it. The bandwidth run uses single
tones that fold onto one bin of a 64-point record, against a reference tone at 1.6 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - ngspice
     - Model / ngspice
   * - Feedthrough, worst level (dB)
     - -60.12
     - -59.67
     - 0.95 in excursion
   * - Excursion at 0.25, 0.45 and 0.65 V (mV)
     - 1.13, 1.18, 0.78
     - 1.22, 1.25, 0.90
     - 0.93, 0.95, 0.87
   * - Bandwidth at 0.45 V (MHz)
     - 1269
     - 1238
     - 1.03
   * - THD at M = 256 (dBc)
     - -60.32
     - -60.36
     - 0.04 dB apart
   * - Offset at 0.25 V (mV)
     - 0.574
     - 0.587
     - 0.98
   * - Kickback at 0.25, 0.45 and 0.65 V (mV)
     - 2.81, 2.50, 2.24
     - 2.86, 2.42, 2.18
     - 0.98, 1.03, 1.03
   * - alpha at 0.45 V
     - 0.971
     - 0.968
     - 1.00

Bandwidth and feedthrough agree within 20%. The offsets at 0.45 V and 0.65 V are 0.08 mV and
0.01 mV in both, so their ratios say little. The sizing tests hold the present model, with its
fingers, to these ngspice figures, the excursion and kickback within 20% and alpha within 5%,
from ``tests/cases/sizing/ideal_switch_tt.txt``.

An earlier deck for this comparison started its transient with ``uic``. That starts the inner node
of cap_cmim and the device charges at zero, so its hold node was still settling in the period that
it measured. It reported an excursion 2.7 to 3.5 times the turn-off step, where a settled run gives
1.5 to 2.1 times. The deck is gone, and the new decks start from an operating point.

Layout and sign-off
-------------------

``signoff run signoff/monitor.toml`` at 5ec3746 passes drc, lvs, pex and lef for the cell.
The cell is 11.65 by 8.56 um, 99.7 um2, with 4.22 fF of extracted wiring capacitance. The bottom
plate of a short hold capacitor gets fewer ties, so that the tie pads keep their spacing. ``hold``
leaves on Metal3 at the top, away from the input's wiring. On the layout of an earlier revision
extraction gave 0.32 fF from ``hold`` to ``in``, which passes about 0.6% of the input to the 52 fF
hold node while the switch is open. Sign-off prints only the total wiring, so that coupling has
not been read again at 5ec3746. The specification rows need the monitor's top cell and
benches and stand in ``signoff/pending``.
