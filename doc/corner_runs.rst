Runs outside CI
===============

The runs below are too long for CI and are started by make targets. Each figure names its run and says
whether it comes from the schematic or from the extracted OTA, CMFB and capacitor array.

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench at the crossings that the specification's ranges allow,
with the corners of ``sweeps/crossings.toml``. Settle and stability serve the OTA, the CMFB, the capacitor
array, the switches and the phase logic, and the chain bench with ``--samples 0`` serves the comparator, the
level shifters, the trim DAC and the logic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Settling (%)
     - Gain error (%)
     - Differential margin (deg)
     - Common-mode margin (deg)
     - Function error (%)
     - Offset (mV)
     - Trim done (us)
     - Code
     - Power (uW)
   * - ss_cold
     - ss, 3.0 V, 0 C, wcs
     - 0.0074
     - -0.044
     - 91.7
     - 88.2
     - 0.062
     - -0.040
     - 29.26
     - 31
     - 41.7
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0.0117
     - -0.058
     - 90.6
     - 88.0
     - 0.079
     - -0.045
     - 29.26
     - 31
     - 42.9
   * - ss_bcs_hot
     - ss, 3.0 V, 85 C, bcs
     - 0.0113
     - -0.060
     - 90.5
     - 88.0
     - 0.083
     - -0.047
     - 29.26
     - 31
     - 42.2
   * - ff_wcs_cold
     - ff, 3.6 V, 0 C, wcs
     - 0.0071
     - -0.054
     - 91.8
     - 88.1
     - 0.070
     - -0.038
     - 29.26
     - 31
     - 53.3

These figures come from the schematic (the run was made before the blocks were drawn, with the OTA and CMFB
netlists already free of their estimated wire loads), in ``signoff sim sweeps/crossings.toml settle stability``
and ``signoff sim sweeps/crossings.toml chain --samples 0`` at the four corners. Every row holds at every
crossing, so no block needed a repair and no crossing was added as a row. The output common mode sits 8.6 to
18.1 mV from vcm at the step of the settle bench, and 4.7 to 6.7 mV in the chain's first frame.
