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
That share is the buffer's worst predicted input capacitance, 39.1 fF, which ``sarprobe size
buffer`` writes (buffer document).

The nmos gate rises to the level that the bootstrap gives, 0.708 vdd plus 0.9 times the held
value, which the sampler document explains. It stands on the held value and not on the source,
as the bootstrap's bottom plate does.

Each transistor is one finger, because the switch layout draws one finger per device. The model
reads each candidate as a finger of its own width from the tables' width data (lookup-table
document), since a finger's current per micrometre changes with its width. In moderate
inversion the change is large. At ss_cold and 0.65 V the 2.7 um finger has an on-resistance of
2487 ohm, where the 1 um finger scaled to 2.7 um would give 3310 ohm. The sizing builds each
width's curves once per corner and level.

The sizing chooses in this order.

#. The pmos is the width, on a 50 nm grid, that gives the smallest worst offset over corners and
   levels, because its charge on phi_b cancels the nmos charge.
#. The hold capacitor is the smallest square cap_cmim that meets the four bounds below at every
   corner and input level (0.25, 0.45 and 0.65 V). The pmos and the capacitor are chosen again
   until neither changes.
#. The nmos is the narrowest width from 0.5 um, the least that the layout contacts, for which a
   pmos and a capacitor meet every bound and the bandwidth row holds.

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

With the bootstrap's boost and each device read as its own finger, the search meets the THD
share and chose the following sizes (``sarprobe size switch`` at this revision). No nmos from
0.5 um to 2.6 um has a hold capacitor that meets every bound.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Size
     - Set by
   * - MN
     - sg13_lv_nmos
     - W 2.7 um, L 0.13 um, one finger
     - Narrowest with a pmos and capacitor that meet every bound
   * - MP
     - sg13_lv_pmos
     - W 3.95 um, L 0.13 um, one finger
     - Worst offset 1.28 mV, at ff_cold
   * - CH
     - cap_cmim
     - 7.58 um square, 87.4 fF at tt
     - Smallest that meets every bound, where THD binds at ff_cold

The hold node is 131.7 fF at tt, of which the buffer's input is 39.1 fF.

Predicted figures
-----------------

The same run predicts these figures, which ``build/sizing/switch.figures`` holds one a line as
``CORNER.NAME = value``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Hold node (fF)
     - 131.7
     - 140.5
     - 140.6
     - 122.9
     - 123.0
   * - Least alpha
     - 0.89
     - 0.70
     - 0.78
     - 0.95
     - 0.94
   * - Bandwidth with the source (MHz)
     - 1029
     - 962
     - 975
     - 1090
     - 1079
   * - Feedthrough, worst level (dB)
     - -58.1
     - -57.0
     - -58.4
     - -54.1
     - -55.5
   * - Offset, worst level (mV)
     - -0.72
     - 1.15
     - 0.85
     - -1.28
     - -1.13
   * - Kickback, worst level (mV)
     - 6.95
     - 7.34
     - 6.34
     - 8.77
     - 7.61
   * - THD at M = 256 (dBc)
     - -57.4
     - -55.2
     - -58.6
     - -55.0
     - -55.8
   * - kT/C at 125 C (uV rms)
     - 204
     - 198
     - 198
     - 211
     - 211

THD meets the sampler's share at every corner, with 0.01 dB to spare at ff_cold. The nmos's
on-resistance reaches 2.49 kohm at ss_cold and 0.65 V, where alpha falls to 0.70. With the larger
devices the worst kickback rises from 3.28 mV to 8.77 mV against the 0.8 um switch of the
previous revision.

Prediction against simulation
-----------------------------

Each model was compared once with ngspice runs of the switch sized at the previous revision
(nmos 0.5 um, pmos 1.1 um) at tt, with the same ideal gate edges, source and 42 fF buffer
estimate (``study/model_check.sh``, which runs ``study/ideal_switch.sh``). That revision boosted
the gate to the source plus vdd, which the model still does when it is given that reference, so
the comparison holds for the model's parts. The comparison with the real bootstrap is in the
sampler document. The feedthrough is the hold node's peak-to-peak excursion over a
settled period against vdd, as the plan's feedthrough bench measures it. The bandwidth run uses
single tones that fold onto one bin of a 64-point record, against a reference tone at 1.6 MHz.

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
0.01 mV in both, so their ratios say little. The sizing tests hold the model to these ngspice
figures within 20%, from ``tests/cases/sizing/ideal_switch_tt.txt``.

An earlier deck for this comparison started its transient with ``uic``. That starts the inner node
of cap_cmim and the device charges at zero, so its hold node was still settling in the period that
it measured. It reported an excursion 2.7 to 3.5 times the turn-off step, where a settled run gives
1.5 to 2.1 times. The deck is gone, and the new decks start from an operating point.

Layout and sign-off
-------------------

``signoff run signoff/monitor.toml`` passes drc, lvs, pex and lef for the cell. On the layout of
this revision the cell is 16.93 by 12.26 um, 207.6 um2, with 6.53 fF of extracted wiring
capacitance. The bottom plate of a short hold capacitor gets fewer ties, so that the tie pads keep
their spacing. ``hold`` leaves on Metal3 at the top, away from the input's wiring. On the layout of the previous
revision extraction gave 0.32 fF from ``hold`` to ``in``, which passes about 0.6% of the input to
the 52 fF hold node while the switch is open. The specification rows need the monitor's top cell and benches and stand
in ``signoff/pending``.
