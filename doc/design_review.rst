Design review findings
======================

The plan was reviewed once before any design work (Design review of the plan, Findings). This
table keeps each finding with the test or run that will cover it. No test of this table has been
run yet, since the cells that they need are still on the pending list. Later issues fill in the
runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The boost capacitor's bottom plate on ``in`` pulls a 1 kohm source from 0.45 V to
       0.075 V at every pulse, and the hold node swings 27.6 mV (-32.8 dB against the -40 dB
       row).
     - High
     - The bottom plate is driven from the buffer output with break-before-make phases and a
       small boosted node. The bootstrap's edge rates are sized with the feedthrough bench.
     - Feedthrough bench at five corners with the 1 kohm source, printing kickback_mv beside
       feedthrough_db. Not yet run.
   * - R2
     - With the nmos gate boosted, a quarter-width pmos improves THD (-58 to -67 dBc at tt), so
       the planted fault cannot fail the THD row.
     - High
     - The design is not weakened. The fault entry against the THD row stays and is listed as a
       miss if it is not caught, and a second entry runs the same patch against the offset row.
     - A pmos width sweep on the sized schematic at five corners, then both fault runs in
       sign-off. Not yet run.
   * - R3
     - At ss_cold the follower's tail leaves saturation at a 0.25 V input, and the buffer's
       static curve alone gives -51 to -53.5 dBc.
     - High
     - The input range is defined by linearity. The buffer's static curve must give -60 dBc or
       better at every corner, with tail headroom near 100 mV or loop gain high enough.
     - Static-linearity bench on the buffer at five corners, then the undersampling bench at
       ss_cold. Not yet run.
   * - R4
     - A fourfold smaller hold capacitor still passes the feedthrough row (-50.8 to -54.5 dB),
       because the pmos charge and the buffer's input capacitance cancel and load the step.
     - High
     - The tool's feedthrough model includes both effects and the edge skew and is checked
       against the bench within a factor of 2. The hold capacitor is sized by whichever bound
       binds.
     - The fault on the sized schematic at five corners, listed as a miss if it is not caught.
       Not yet run.
   * - R5
     - The plan's runs come to about 83 minutes on two cores before DRC and LVS.
     - Medium
     - The THD bench discards only the measured settling, the bandwidth bench uses M = 64, the
       agreement check takes offset sigma from an operating-point Monte Carlo, and CI prints the
       sign-off time.
     - Sign-off timed under ``taskset -c 0,1`` at each landing and held to 45 minutes. The
       switch alone is timed now, and the monitor is not built yet.
   * - R6
     - A plain selector between a bank channel's hold node and the shared buffer has the dead
       zone (119 kohm at 0.54 V, ss_cold), and a switch-over moves the new hold node by about
       180 mV.
     - Medium
     - No series switch touches a hold node. Each channel has its own input device on the
       shared input stage, and the selection steers the tail current.
     - Bank bench at ss_cold with switch-over in both directions. Not yet run (second release).
