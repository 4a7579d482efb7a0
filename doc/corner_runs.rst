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

Start-up of the bias cell
-------------------------

The start-up bench runs in CI as the row bias_startup. The table gives the time from the later of the supply
and iref until every gate line and vcm stays within 1 % of its final value, in microseconds, from the full run
of ``.ci/run`` (schematic of the bias cell and the gate loads).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp, iref first
     - 1 us ramp, iref 10 us later
     - 100 us ramp, iref first
     - 100 us ramp, iref 10 us later
   * - tt
     - 7.96
     - 4.43
     - 0
     - 5.27
   * - ss_hot
     - 8.29
     - 5.36
     - 0
     - 5.34
   * - ss_cold
     - 8.46
     - 7.57
     - 0
     - 6.91
   * - ff_cold
     - 7.58
     - 2.88
     - 0
     - 4.54

With a 100 us ramp and iref present from the start, every line follows the supply within 1 % and has settled
when the ramp ends. The slowest case is a fast ramp with iref already present, where vcm and the gate
lines slew up from the rails with the supply and then settle, and it stays 6.5 us inside the logic's wait.

Mismatch beyond CI
------------------

``make mismatch`` ran the chain bench at ss_hot and ss_cold with 24 samples of seed 2 each, trimmed and with
the search bypassed, and the settle bench with 8 samples at each of the four corners (``sweeps/mismatch.toml``,
extracted OTA, CMFB and capacitor array, the other blocks from their schematics). It took 44 minutes on
8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
   * - trimmed offset, 24 samples (mV)
     - -0.111 to 0.045 over both corners
     -
   * - offset before trim, sigma of 24 samples (mV)
     - 0.523
     - 0.497
   * - trim time (us)
     - 29.255 to 29.258 over both corners
     -

Over the 48 trimmed runs the search ends on codes 21 to 43, the output common mode sits -25.3 to 31.2 mV from
vcm at the strobes and -20.4 to 25.3 mV in the first frame, and vcm is 1.461 to 1.529 V at the first strobe.
The bypassed runs give offsets of -0.906 to 0.852 mV before trim.

The gain error over 31 settle samples is -0.117 to 0.104 %, with a sigma of 0.068 to 0.075 % at each corner
(mean -0.023 to -0.035 %). This spread is what the model will need for gain fixed-pattern noise. Settling
stays at 0.0056 to 0.027 %, and the lowest NMOS cascode current in slew is 0.476 uA.

One settle run failed: at ff_cold, sample 7, ngspice stopped with "timestep too small" at 24.947 us, as phi2
falls, naming the supply node vdd. It is listed as open in signoff/pending.
