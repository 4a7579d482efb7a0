NOVICA column CDS amplifier
===========================

NOVICA is a fully differential switched-capacitor correlated double sampling (CDS) amplifier for one column
of a CMOS image sensor, in IHP SG13G2 on sg13_hv devices. It samples the pixel's reset level and signal level
on 1 pF sampling capacitors, amplifies their difference by 4 into 0.25 pF of feedback, and drives a 1 pF ADC
input on each side to within 0.1 % in 3 us. At every power-up it nulls its own offset with a 6-bit
successive-approximation search, whose logic runs on sg13g2_stdcell at 1.2 V.

Eight columns form a group that shares one local bias cell. The group receives a single current from the
sensor's global bias and makes its own gate voltages and common-mode reference, so a bias error stays within
the group.

Features
--------

- Gain of 4 (Cs/Cf = 1 pF/0.25 pF), fully differential, 2 V differential full scale at the output
- 0.1 % settling in 3 us into 1 pF a side
- Power-up offset trim, 6 bits of about 0.5 mV at the OTA input, done 273 clocks (27.3 us) after the release
  of rst_n
- Trimmed input offset within 1 mV over process, supply, temperature and mismatch
- 47 uW a column at 3.3 V, typical, including its share of the bias cell
- 3.0 V to 3.6 V, 0 C to 85 C

Blocks
------

The column holds the sampling and feedback capacitor array (novica_caparray), a folded-cascode OTA
(novica_ota) with switched-capacitor common-mode feedback (novica_cmfb), hv transmission gates
(novica_tgate) with their switch-control logic (novica_phase), the 6-bit current trim DAC into the folding
nodes (novica_trimdac), a clocked comparator (novica_comparator) and nine level shifters (novica_lsup). The
trim logic (novica_trim) is RTL for sg13g2_stdcell. The bias cell (novica_bias) is a cascoded mirror whose
four gate lines leave through an rhigh resistor and a MOS capacitor each, and a buffered vcm.

Ports
-----

Column (novica_column):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vinp
     - input
     - 1.25 V to 2.5 V
     - column line from the pixel
   * - vinn
     - input
     - 1.25 V to 2.5 V
     - reference line
   * - outp, outn
     - output
     - vcm plus or minus 1.0 V
     - to the ADC, 1 pF each
   * - phi1, phi2
     - input
     - vdd
     - reset and amplify phases, non-overlapping
   * - trim_en, eq, strobe
     - input
     - vddd
     - trim controls from novica_trim
   * - c0 to c5
     - input
     - vddd
     - trim code from novica_trim
   * - comp
     - output
     - vddd
     - comparator decision to novica_trim
   * - vbp, vbpc, vbn, vbnc, vcm
     - input
     - analog
     - gate lines and common-mode reference from the group's bias cell
   * - vdd, vddd, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     -

The line levels are the range that the benches drive: the chain and settle benches hold both lines at
1.75 V and step the pixel line 0.5 V either way, and the review runs of ``make review`` put the lines at
2.5 V and 1.5 V. Lines outside 1.25 V to 2.5 V have not been simulated.

Bias cell (novica_bias), one per eight columns:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - iref
     - input
     - 1 uA into the cell
     - global bias current (the benches give its source 20 MOhm and 0.5 pF)
   * - vbp, vbpc, vbn, vbnc, vcm
     - output
     - analog
     - to the eight columns of the group
   * - vdd, vss
     - supply
     - 3.3 V, 0 V
     -

Trim logic (novica_trim, one per column):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz logic clock
   * - rst_n
     - input
     - asynchronous reset, active low; each release starts a new trim
   * - bypass
     - input
     - skip the search and keep the reset code 100000
   * - comp
     - input
     - the column's comparator
   * - trim_en, eq, strobe, code[5:0]
     - output
     - to the column through kit buffers
   * - done
     - output
     - high once the code is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - iref
     -
     - 1
     -
     - uA
   * - Logic clock
     -
     - 10
     -
     - MHz
   * - Line time (phi1 period)
     -
     - 5
     -
     - us
   * - phi1 width
     -
     - 1.5
     -
     - us
   * - ADC load on each output
     -
     - 1
     -
     - pF

rst_n must stay low until vdd, vddd and iref are all up, and must be released within 10 us of that.

Operation
---------

After the release of rst_n the trim logic holds trim_en and eq high for 150 clocks while the bias lines and
vcm settle. During the trim the input switches are open, the Cs input plates and both summing nodes sit on
vcm, and the OTA runs open loop. For each bit, from the MSB, the logic sets the bit, holds eq for 3 clocks,
lets the outputs integrate the OTA's offset current for 15 clocks, strobes the comparator for 2 clocks and
clears the bit when outp is above outn. It then asserts eq once more, holds the code, drops trim_en and
raises done 273 clocks after the release of rst_n. The column enters run mode at the next rising edge of
phi1, so the first frame always starts with a whole reset phase.

In run mode phi1 closes the reset switch across each Cf while each Cs samples the reset level, and phi2
moves the charge onto Cf, so that outp minus outn equals 4 (Vrst minus Vsig) when the ADC samples, 3 us after
the pixel step. With bypass high the search is skipped and the code stays at 100000.

Performance
-----------

Every figure below is the worst over the row's corners and mismatch samples in the full run of ``.ci/run``
that README.md (Results) gives: a clean clone of 9bce7a8 on two cores, 2026-12-26 from 16:42 UTC
(``signoff run`` on every configuration, SIGNOFF PASS for all four), with 8 mismatch samples where a row asks
for them. The corners are tt (3.3 V, 27 C), ss at 3.0 V and 85 C, ss at 3.0 V and 0 C, and ff at 3.6 V and
0 C, with vddd at 1.2 V, 1.08 V, 1.08 V and 1.32 V. "Extracted" means the drawn OTA (with its input ring and
matched tracks), CMFB and capacitor array from their extracted netlists with the other blocks from their
schematics. The noise is an estimate from .noise plus sampled kT/C, because ngspice has no periodic noise
analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Parameter (row)
     - Limit
     - Worst
     - Where
     - Judged on
   * - Input offset after trim (offset_trimmed)
     - -1 to 1 mV
     - -0.155 mV
     - ss_hot, sample 4
     - extracted, 32 samples
   * - Input offset before trim, sigma (offset_untrimmed_sigma)
     - reported
     - 0.448 mV
     - tt, search bypassed
     - extracted, 8 samples
   * - Trim time from supply and iref (trim_time)
     - at most 40 us
     - 29.26 us, with rst_n released 1 us after supply and iref; a later release delays it by the same time
     - tt, sample 2
     - extracted, 32 samples
   * - Analog power a column (power)
     - at most 60 uW
     - 47.1 uW
     - tt
     - extracted
   * - Power, stretch goal (power_stretch)
     - at most 25 uW
     - 47.1 uW, missed
     - tt
     - extracted
   * - Channel error against 4 times the input, of 2 V full scale (function)
     - at most 1 %
     - 0.106 %
     - ss_hot
     - extracted, whole channel with the trim logic
   * - Settling error 3 us after a 0.5 V step (settling)
     - at most 0.1 %
     - 0.022 %
     - ss_hot
     - extracted
   * - Static gain error (gain_error)
     - reported
     - -0.075 to -0.057 %
     - all corners
     - extracted
   * - Differential phase margin (phase_margin_differential)
     - at least 60 deg
     - 90.3 deg
     - ff_cold
     - extracted
   * - Common-mode phase margin (phase_margin_common_mode)
     - at least 50 deg
     - 88.2 deg
     - ff_cold
     - extracted
   * - Input-referred noise at 85 C (noise)
     - at most 300 uV
     - 159.1 uV (voltage across Cs in reset only, see Limitations)
     - ff_cold
     - extracted, estimate
   * - Neighbour's shift for a full-scale step (crosstalk)
     - -0.2 to 0.2 mV
     - 0.020 mV
     - ff_cold
     - extracted
   * - Model against transistors at 3 us (model_agreement)
     - at most 0.03 %
     - 0.0177 %
     - ss_hot
     - model against extracted
   * - Column FPN over 512 columns, stretch goal (fpn_stretch)
     - at most 0.3 mV
     - 0.311 mV at full scale, missed; 0.043 mV dark
     - ss_hot
     - model
   * - Offset after 85 C of temperature change (offset_drift, own row)
     - -1 to 1 mV
     - 0.231 mV
     - ss_hot, pair offset -3.4 mV
     - extracted
   * - Bias start-up (bias_startup, own row)
     - at most 15 us
     - 11.09 us
     - ss_cold, 1 us ramp, iref first
     - schematic
   * - OTA open-loop gain (ota_dc_gain)
     - at least 70 dB
     - 88.2 dB
     - ss_cold
     - extracted
   * - CMFB common-mode transfer (cmfb_cm_gain)
     - 0.85 to 1.05
     - 0.917 to 0.986
     - ss_cold
     - extracted
   * - Capacitor ratio Cs/Cf (caparray_ratio)
     - 3.98 to 4.02
     - 3.9992
     - ff_cold
     - extracted
   * - N+ beyond 20 um of a substrate tie (layout_lu_b, own row)
     - 0
     - 0, worst 14.3 um
     -
     - drawn blocks
   * - Spaces below the wide-metal rule (layout_wide_space, own row)
     - 0
     - 0
     -
     - drawn blocks
   * - Trim logic bench failures (logic_bench)
     - 0
     - 0
     -
     - RTL in Icarus
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
     -
     - RTL in Icarus
   * - Route violations (logic_routing)
     - 0
     - 0
     -
     - routed logic
   * - Setup and hold slack, slow Liberty, 5 % derate
     - at least 0 ns
     - 78.40 ns, 0.346 ns
     - 1.08 V, 125 C
     - routed logic
   * - Setup and hold slack, fast Liberty, 5 % derate
     - at least 0 ns
     - 79.05 ns, 0.119 ns
     - 1.32 V, -40 C
     - routed logic

Curves
------

The curves come from the earlier full run of 2026-12-26 at 07:35 UTC, before the OTA's input ring and
matched tracks were drawn; the figures in their captions are that run's, not the table's.

.. figure:: datasheet_settling.png

   Settling of the 0.5 V differential step at tt (settle bench, extracted OTA, CMFB and array). Left: the
   output and four times the input step. Right: the error against the final value, 0.0085 % at the ADC
   sample 3 us after the step. From the full run of ``.ci/run`` of 2026-12-26
   at 07:35 UTC.

.. figure:: datasheet_offset.png

   Input offset of the whole channel before trim (search bypassed, tt) and after its own power-up trim at
   each corner, over the 8 mismatch samples of each (chain bench, extracted OTA, CMFB and array, with the
   trim logic in d_cosim). From the full run of ``.ci/run`` of 2026-12-26
   at 07:35 UTC.

.. figure:: datasheet_noise.png

   Noise at ff_cold and 85 C (noise bench, extracted OTA, CMFB and array). Left: the input-referred density of
   the amplify phase (output over 4) and of the differential voltage frozen across the two Cs in reset.
   Right: their rms from f0 = 1/(2 pi 3.1 us) upward. The bench's estimate adds the OTA's noise below f0 to
   give 159.2 uV. From the full run of ``.ci/run`` of 2026-12-26
   at 07:35 UTC.

.. figure:: datasheet_fpn.png

   The error model's frame at tt: each column's input-referred error 3 us after a step to zero input (dark)
   and to full scale, over 512 columns in 64 groups, with the group means. The full-scale spread comes from
   the capacitor units' gain spread. From the model in the full run of ``.ci/run``
   of 2026-12-26 at 07:35 UTC.

Layout
------

.. figure:: novica_ota.png

   novica_ota, 50.2 um x 61.3 um.

.. figure:: novica_cmfb.png

   novica_cmfb, 40.3 um x 11.3 um.

.. figure:: novica_caparray.png

   novica_caparray, 110.2 um x 63.2 um.

Limitations
-----------

The noise is an estimate from .noise plus sampled kT/C, since ngspice has no periodic noise analysis. It
counts only the voltage across Cs at the reset sample, so it reads low: the charge that each reset switch
leaves on Cf and the charge on the summing nodes' own capacitance are left out, and the amplify phase moves
both onto Cf like the charge on Cs. The crosstalk bench ties both columns and the gate loads to one supply and
one ground node, because ngspice stops at the fall of trim_en with the group's rails in place; the chain bench
carries the rails. The column and the bias cell are not drawn, and their wire loads are estimates. The stretch
goals for power (25 uW) and for FPN at full scale (0.3 mV) are missed. Every open item is listed in
``signoff/pending``.
