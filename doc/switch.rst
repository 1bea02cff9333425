Switch-and-hold core
====================

The cell ``switch`` is the transmission gate and hold capacitor of the monitor's sampler. An
sg13_lv_nmos, whose gate the bootstrap will drive to about vin + vdd, sits under an sg13_lv_pmos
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

``hold`` leaves on Metal3 at the top, away from the input's wiring. With both on Metal2 at the left
edge, extraction gave 1.18 fF from ``hold`` to ``in``, and moving ``hold`` brought it to 0.47 fF.
That coupling passes about 0.45% of the input to the hold node while the switch is open.

Sizes
-----

The sizes are provisional until the lookup tables exist. ``sarprobe size switch`` reads the PSP
operating point of both devices from one ngspice run at tt and keeps the plan's sizes, because its
first-order figures meet the bandwidth, feedthrough and offset rows.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Size
   * - MN
     - sg13_lv_nmos
     - W 1 um, L 0.13 um, one finger
   * - MP
     - sg13_lv_pmos
     - W 2 um, L 0.13 um, one finger
   * - CH
     - cap_cmim
     - 8.16 um square, 101 fF

Prediction against simulation
-----------------------------

The sizing's turn-off step and offset were compared once with a transient simulation of the same
devices and capacitor with ideal gate drive (``study/feedthrough_step.sp``, run with
``PDK=ihp-sg13g2 ngspice -b feedthrough_step.sp`` beside the kit's ``.spiceinit``). Its gates ramp
in 30 ps, and the input is a DC level through 1 kohm with 10 fF at the node.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Predicted step (mV)
     - Simulated step (mV)
     - Predicted offset (mV)
     - Simulated offset (mV)
     - Simulated excursion (mV)
   * - 0.25
     - -0.64
     - -0.47
     - -0.64
     - -0.53
     - 2.23
   * - 0.45
     - -1.35
     - -1.17
     - -1.35
     - -1.30
     - 3.66
   * - 0.65
     - -1.30
     - -1.11
     - -1.30
     - -1.29
     - 4.06

Step and offset agree within 35%. A first model that counted only the overlap charge predicted
+1.04 mV at 0.45 V, the wrong sign, because the two overlap charges nearly cancel at these sizes
and half the nmos channel charge decides the step. The model now adds that charge.

The feedthrough row judges the peak-to-peak excursion of the hold node over a whole period. The
excursion is 2.7 to 3.5 times the turn-off step, because the channel forms at turn-on and draws a
dip from the hold node, which the first-order model leaves out. The worst simulated excursion is
-49.4 dB against the -40 dB row, and the model's -59.0 dB is optimistic. This stays on the pending
list until the lookup tables give a model of the dip.

Sign-off
--------

``signoff run signoff/monitor.toml`` passes drc, lvs, pex and lef for the cell. The run on the layout of this
revision gave 17.51 by 12.38 um, 216.77 um2 and 5.83 fF of extracted wiring capacitance. The
specification rows need the monitor's top cell and benches and stand in ``signoff/pending``.
