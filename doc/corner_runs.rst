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
     - 0.0081
     - -0.028
     - 91.1
     - 88.4
     - 0.050
     - -0.057
     - 29.26
     - 31
     - 41.4
   * - ff_hot_low
     - ff, 3.0 V, 85 C, bcs
     - 0.0126
     - -0.035
     - 90.0
     - 88.2
     - 0.063
     - -0.068
     - 29.26
     - 31
     - 42.7
   * - ss_bcs_hot
     - ss, 3.0 V, 85 C, bcs
     - 0.0124
     - -0.036
     - 89.9
     - 88.2
     - 0.066
     - -0.070
     - 29.26
     - 31
     - 41.9
   * - ff_wcs_cold
     - ff, 3.6 V, 0 C, wcs
     - 0.0076
     - -0.040
     - 91.2
     - 88.4
     - 0.063
     - -0.060
     - 29.26
     - 31
     - 52.8

These figures come from ``make crossings`` of 2026-12-26 (``signoff sim sweeps/crossings.toml settle
stability`` and ``signoff sim sweeps/crossings.toml chain --samples 0`` at the four corners, 471 s for the
target), which simulated the extracted OTA, CMFB and capacitor array with every other block from its
schematic, with the trim DAC's unit fingers at 0.8 um. Its chain runs had the logic clock as a sine, which
the chain bench has since dropped for its pulse again (design notes, Logic clock of the chain bench); at tt
the two clocks gave the same code and zero frames within 0.02 uV at the output. Every row holds at every crossing, so no block needed a repair and no crossing was
added as a row. The output common mode sits 16.9 to 25.7 mV from vcm at the step of the settle bench, and 4.5
to 6.6 mV in the chain's first frame. An earlier run of the same target on the schematic, before the blocks
were drawn and the DAC widened, also met every row, with settling of 0.0071 to 0.0117 %, function errors of
0.062 to 0.083 % and offsets of -0.047 to -0.038 mV.

Start-up of the bias cell
-------------------------

The start-up bench runs in CI as the row bias_startup. The table gives the time from the later of the supply
and iref until every gate line and vcm stays within 1 % of its final value, in microseconds, from the full run
of ``.ci/run`` of 2026-12-26 (schematic of the bias cell and the gate loads, with the trim DAC's wider
unit fingers on vbp).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp, iref first
     - 1 us ramp, iref 10 us later
     - 100 us ramp, iref first
     - 100 us ramp, iref 10 us later
   * - tt
     - 7.02
     - 6.36
     - 0
     - 6.03
   * - ss_hot
     - 7.33
     - 6.53
     - 0
     - 6.21
   * - ss_cold
     - 11.09
     - 8.40
     - 0
     - 7.75
   * - ff_cold
     - 6.04
     - 5.25
     - 0
     - 5.22

With a 100 us ramp and iref present from the start, every line follows the supply within 1 % and has settled
when the ramp ends. The slowest case is a fast ramp with iref already present, where vcm and the gate
lines slew up from the rails with the supply and then settle, and it stays 3.9 us inside the logic's wait.

Mismatch beyond CI
------------------

``make mismatch`` ran the chain bench at ss_hot and ss_cold with 24 samples of seed 2 each, trimmed and with
the search bypassed, and the settle bench with 8 samples at each of the four corners (``sweeps/mismatch.toml``,
extracted OTA, CMFB and capacitor array, the other blocks from their schematics, the trim DAC with its 0.8u
unit fingers). It took 57 minutes on 8 cores on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
   * - trimmed offset, 24 samples (mV)
     - -0.152 to 0.047 over both corners
     -
   * - offset before trim, sigma of 24 samples (mV)
     - 0.526
     - 0.500
   * - trim time (us)
     - 29.255 to 29.258 over both corners
     -

Over the 48 trimmed runs the search ends on codes 24 to 39, never on a rail, the output common mode sits -16.1
to 42.9 mV from vcm at the strobes and -13.0 to 30.6 mV in the first frame, and vcm is 1.473 to 1.545 V at the
first strobe. The bypassed runs give offsets of -0.892 to 0.882 mV before trim.

The gain error over the 32 settle samples is -0.119 to 0.103 %, with a sigma of 0.068 to 0.069 % at each
corner (mean -0.023 to -0.035 %). The error model, which draws the gain from the capacitor units' spread
alone, gives a sigma of 0.061 % (``doc/model.rst``), so its gain spread, and with it the frame's FPN at full
scale, reads about a tenth low against these transistor runs. Settling stays at 0.0056 to 0.027 %, and the
lowest NMOS cascode current in slew is 0.474 uA. Every settle sample ran. In the run of 2026-12-25, before the
DAC's fingers were widened, the settle run at ff_cold, sample 7 had stopped with "timestep too small" at
24.947 us as phi2 fell, naming the supply node vdd; the same sample ran this time.
