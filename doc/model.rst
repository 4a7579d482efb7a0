Error model
===========

The error model predicts what the channel adds to a pixel signal: its offset before and after the trim
search, its static gain error, its settling 3 us after a step, its temporal noise, and the pattern that 512
columns in 64 groups of eight leave across a frame. It is one Python module, ``model/novica_model.py``
(numpy and scipy), with the ngspice decks it fills in ``model/``. Every parameter comes from short
simulations of the blocks at the same corner, with the kit's models and the extracted OTA, CMFB and
capacitor array, and the model compares its settled error with the transistors' own step.

signoff runs the model as the command bench ``model`` of ``signoff/novica.toml``, once at each corner. It
prints ``agree_pct`` for the row model_agreement, ``fpn_mv`` for the stretch row fpn_stretch, the
temporal noise as ``noise_uv`` and the parameters it used.

Running the model
-----------------

To run one corner, use::

    signoff sim signoff/novica.toml model --corner tt

The run folder (``build/signoff/novica.sim.model/spec/model/tt``) holds every deck the model wrote
(``model_*.sp``), its log, the loop and noise tables, and ``frame.csv``, the frame that the datasheet plots.
A run takes 1.5 to 1.8 CPU minutes, and every ngspice run is single-threaded and runs after the one before.
The command exits with an error when a deck fails, when a log lacks a figure or holds one that is not a
number, or when a loop's operating point has its output common mode more than 20 mV from vcm.

``make model-sweeps`` runs the same bench at tt with ``NOVICA_MODEL_SWEEPS`` set, which adds the long runs
and writes their tables to ``build/model-sweeps/``.

Block runs
----------

Each deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` of the run, so it simulates the same models,
corner and cells as the benches.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - What the model takes from it
   * - ``model_bias.sp``
     - the bias cell alone on its iref
     - each device's gm and current, and the response of vbp, vbpc, vbn, vbnc and vcm to a current across
       each device
   * - ``model_ota.sp``
     - the OTA, trim DAC, capacitor array and switches of one column in the amplify phase, on its bias cell,
       with the outputs and summing nodes held at vcm by sources
     - gm, the output conductance, the input that holds the outputs a full scale apart, the slew currents,
       Cs, Cf and the summing-node capacitances in differential and common mode, the input resistance, each
       device's gm, current and effect on the differential output current, the DAC bit currents, and gm
       and the DAC currents with vbp 1 mV high
   * - ``model_loop.sp``
     - the column core of the settling bench in amplify and in reset, the loop broken at the OTA outputs
       by voltage and current injection
     - the loop gain of both phases and the OTA's input-referred noise density in reset
   * - ``model_xtalk.sp``
     - two columns on one bias cell with six gate loads, started from the operating point that the trim
       holds, three lines of 5 us
     - the input-referred shift of a half-scale victim for a full-scale aggressor step of each sign
   * - ``model_step.sp``
     - ``benches/settle.sp`` as it stands, with the run's models and cells
     - the transistors' output 3 us after the step to full scale and after the step back

The bias and OTA runs drive a small-signal current across each device in turn, at 1 Hz. A device's
threshold error then moves the output by its response times gm, and its current-factor error by its
response times its current.

The sources that hold the outputs, the summing nodes and vctl in ``model_ota.sp``, and the 1 GH paths and
the common-mode source that set the DC point of ``model_loop.sp``, are fixtures of these parameter runs: the
sources read the OTA at a known operating point, and the 1 GH paths are open at every frequency measured.
They stand in for the CMFB and the feedback only while the model takes its parameters. The transistors' answer that agree_pct compares
with is ``model_step.sp``, the settling bench itself, which has no such source.

Equations
---------

Settling
~~~~~~~~

The feedback factor is

.. math::

   \beta = \frac{C_f}{C_s + C_f + C_p}

and the time constant is the inverse of the amplify loop's crossover, :math:`\tau = 1/(2\pi f_c) =
C_L/(\beta g_m)`, which gives the load :math:`C_L`. The input pair saturates as a tanh, so the output error
:math:`e` falls as

.. math::

   \frac{de}{dt} = -S \tanh\frac{e}{S\tau}, \qquad
   \sinh\frac{e(t)}{S\tau} = \sinh\frac{e_0}{S\tau}\, e^{-t/\tau}

where the slew rate :math:`S` is the overdriven OTA's differential output current over :math:`C_L`. The
step first puts a share :math:`C_f^2 / \bigl((C_f + C_o)(C_s + C_p + C_f - C_f^2/(C_f + C_o))\bigr)` of
the target on the output with the opposite sign, where :math:`C_o = C_L - C_f (1 - \beta)`, and the time
counts from the middle of the 50 ns input edge.

Static gain
~~~~~~~~~~~

A step :math:`u` on vinp alone moves the summing nodes' common mode by :math:`-u\,s_{cm}`, with
:math:`s_{cm} = C_s / (C_{cm,p} + C_{cm,n})`. Any difference between the two sides' capacitance ratios
turns that move into a differential output, so the step gain is

.. math::

   G = \frac{C_{s,p}}{C_{f,p}} - s_{cm}\left(\frac{C_{cm,p}}{C_{f,p}} - \frac{C_{cm,n}}{C_{f,n}}\right)

The static output :math:`V` then satisfies :math:`V = G u - v_h(V)/\beta`, where the OTA input that holds
the output is :math:`v_h(V) = V/A_0 + (V/V_{FS})^2 V (1/A_{swing} - 1/A_0)`. :math:`A_0` is gm over the
output conductance at vcm, and :math:`A_{swing}` is the secant gain to a full-scale output of 2 V.

Offset and trim
~~~~~~~~~~~~~~~

The offset spread at the OTA input adds every OTA and DAC device:

.. math::

   \sigma_{os}^2 = \frac{1}{g_m^2}\sum_i z_i^2\left[(g_{m,i}\,\sigma_{VT,i})^2 + (I_i\,\sigma_{\beta,i})^2\right],
   \qquad \sigma_{VT,i} = \frac{A_{VT}}{\sqrt{W_i L_i}}, \quad \sigma_{\beta,i} = \frac{A_\beta}{\sqrt{W_i L_i}}

where :math:`z_i` is the device's response and :math:`A_{VT}` and :math:`A_\beta` are the kit's figures,
read from its mismatch library (7 mV um and 0.5 % um for sg13_hv_nmos, 4.5 mV um and 0.4 % um for
sg13_hv_pmos). No mismatch sample is simulated. Each DAC bit moves the offset by its current times the
difference of the folding nodes' responses over gm. The search runs as the logic does, from the MSB, and
clears a bit when the offset plus the DAC and the comparator's error is positive. The comparator's error is
its input pair's threshold spread over the integration gain :math:`g_m T / (C_L + \beta C_f)`, with T = 1.5 us.
The channel's offset is the residual over 4, as the chain bench refers it.

Each group's bias cell draws its own device errors, which move its five lines through the responses of
``model_bias.sp``. The lines then move the offset of all eight columns through the OTA's response to each
line, and move gm and the DAC step through their change with vbp.

Capacitor units spread by the kit's 1 % um over the square root of their area, 0.078 % for a
0.25 pF unit. Each column draws its four Cs units and one Cf unit on each side.

Temporal noise
~~~~~~~~~~~~~~

The noise adds three variances at the channel input, as the noise bench does. In reset, with
:math:`s = j2\pi f`, the OTA's summing node has the load :math:`C_g` (from the reset crossover) and the input
resistance :math:`R` charges Cs from the plate side:

.. math::

   D = (1 + sC_sR)(sC_g + g_m) + sC_s, \qquad
   \overline{v^2_{reset}} = \int_{f_0}^{\infty} \left|\frac{g_m}{D}\right|^2 S_n
   + \left|\frac{sC_g + g_m}{D}\right|^2 8kTR \; df

The second term is the kT/C sampled on both Cs, and tends to :math:`2kT/C_s` for an ideal virtual ground. In
amplify the OTA's density :math:`S_n` reaches the output through :math:`1/\beta` and the closed loop, and
the noise below :math:`f_0 = 1/(2\pi \cdot 3.1\,\mu s)` is counted once, like the offset. Both are divided
by 16.

Frame
~~~~~

The frame has 512 columns in 64 groups of eight, drawn with seed 1. Every column takes a step from its
reset level to a uniform input of -1, -0.5, 0, 0.5 and 1 times full scale, and its error at 3 us is
referred to the input. The fixed-pattern noise at each level is the spread of these errors across the
columns. ``fpn_mv`` is the worst level, ``fpn_dark_mv`` the frame at zero input.

Parameters at tt
----------------

The figures below come from the model's run ``signoff sim signoff/novica.toml model --corner tt``, with the
OTA, CMFB and capacitor array extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - From
   * - gm of the input pair
     - 39.2 uS
     - ``model_ota.sp``, 1 Hz
   * - A0 at vcm, and to full scale
     - 88.3 dB, 83.5 dB
     - ``model_ota.sp``
   * - Cs, Cf, Cp
     - 1004.6 fF, 251.2 fF, 31.4 fF
     - ``model_ota.sp``, 100 kHz
   * - feedback factor
     - 0.195
     - Cs, Cf and Cp
   * - step gain
     - 3.99994
     - side ratios 3.99908 and 3.99906, common mode
   * - time constant, load
     - 0.213 us, 1.63 pF
     - ``model_loop.sp``, crossover 748 kHz, margin 91.6 deg
   * - slew rate
     - 2.68 V/us
     - ``model_ota.sp``, 0.4 V overdrive
   * - trim step and range at the OTA input
     - 0.495 mV, 31.2 mV
     - ``model_ota.sp``, DAC bit currents
   * - offset spread before trim
     - 0.568 mV at the channel input
     - ``model_ota.sp`` and the kit's figures
   * - comparator spread, integration gain
     - 1.30 mV, 35.1
     - its input pair, ``model_loop.sp``
   * - input resistance, reset load
     - 22.0 kOhm, 1.34 pF
     - ``model_ota.sp``, ``model_loop.sp``
   * - crosstalk
     - 0.0015 mV for a full-scale aggressor step
     - ``model_xtalk.sp``

Results
-------

Every figure in this table comes from the model, in ``signoff sim signoff/novica.toml model --corner
CORNER`` at each corner, with the OTA, CMFB and capacitor array extracted and the other blocks from
their schematics. The transistors' settled errors come from the same runs' ``model_step.sp``, with the same
extracted and schematic blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - agree_pct (%)
     - 0.0058
     - 0.0111
     - 0.0049
     - 0.0075
   * - settled error at 3 us, model (%)
     - -0.0361
     - -0.0479
     - -0.0339
     - -0.0468
   * - settled error at 3 us, transistors, out and back (%)
     - -0.0382, -0.0303
     - -0.0590, -0.0453
     - -0.0361, -0.0290
     - -0.0450, -0.0394
   * - fpn_mv, worst level (mV)
     - 0.309
     - 0.311
     - 0.309
     - 0.311
   * - fpn_dark_mv (mV)
     - 0.0369
     - 0.0431
     - 0.0351
     - 0.0328
   * - noise_uv at the corner's temperature (uV)
     - 140.2
     - 149.0
     - 128.2
     - 138.5
   * - trim step and range at the OTA input (mV)
     - 0.495, 31.2
     - 0.579, 36.5
     - 0.472, 29.7
     - 0.453, 28.5
   * - offset after trim (mV)
     - -0.150 to 0.015
     - -0.160 to 0.024
     - -0.128 to 0.014
     - -0.122 to 0.017
   * - gain spread (%)
     - 0.061
     - 0.061
     - 0.061
     - 0.062

The model agrees with the transistors within the specification's 0.03 % of full scale at every corner. The
frame at full scale exceeds the stretch goal of 0.3 mV, because the column gain spread of 0.061 % times
the 0.5 V full scale is 0.31 mV. The dark frame stays below 0.044 mV. Each group's shared bias error
moves its columns' offset by 0.0019 mV rms before the trim, which then removes it, so the frame shows no
block pattern above the columns' own spread.

Long runs
---------

``make model-sweeps`` wrote the tables below from the model at tt, with the same block runs and draws.
The run's ``fpn_map.csv`` holds a frame of 256 rows by 512 columns at half scale, each pixel the column's
error plus a draw of the temporal noise, and ``column_profile.csv`` holds each column's trimmed offset, its
errors at the five levels and the row mean of the map.

.. list-table::
   :header-rows: 1

   * - Trim bits (same range)
     - Step at the input (mV)
     - Dark FPN (mV)
     - Worst FPN (mV)
   * - none, untrimmed
     - none
     - 0.5709
     - 0.6626
   * - 3
     - 1.1143
     - 0.3175
     - 0.4428
   * - 4
     - 0.5200
     - 0.1444
     - 0.3431
   * - 5
     - 0.2516
     - 0.0707
     - 0.3169
   * - 6
     - 0.1238
     - 0.0369
     - 0.3095
   * - 7
     - 0.0614
     - 0.0204
     - 0.3083
   * - 8
     - 0.0306
     - 0.0132
     - 0.3073

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Noise (uV)
     - kT/C (uV)
     - OTA in reset (uV)
     - Amplify (uV)
     - Below f0 (uV)
   * - 0
     - 133.1
     - 72.0
     - 84.5
     - 73.1
     - 6.8
   * - 27
     - 140.2
     - 75.1
     - 90.1
     - 76.5
     - 7.3
   * - 55
     - 147.0
     - 78.1
     - 95.6
     - 79.5
     - 7.9
   * - 85
     - 154.4
     - 81.2
     - 101.5
     - 83.0
     - 8.4

Six bits bring the dark frame within 0.037 mV, and more bits do little for the frame at full scale, whose
spread comes from the capacitors. At 85 C the model gives 154.4 uV, where the noise bench at tt gives
152.2 uV in the full run of ``.ci/run`` of 2026-12-26 (schematic of the bias cell and the extracted drawn
blocks).

What the model leaves out
-------------------------

After a full-scale step the transistors settle a slow last part with a time constant of about 1 us,
which the model does not hold. At ss_hot their output still rises 0.43 mV between 3 us and 7 us after the
step, where the model leaves 0.17 mV, and this makes most of the 0.013 % between them. The settle bench's mismatch run (``make mismatch``, ``doc/corner_runs.rst``) gives a gain-error sigma of
0.068 to 0.069 % at each corner, where the model, which draws the gain from the capacitor units alone, gives
0.061 %, so its FPN at full scale reads about a tenth low. The model does not draw the charge injection of the switches, the rhigh resistors, the DAC
bits' own spread within the search, the comparator latch behind its input pair, or the global currents
that feed each group.

The crosstalk of the model's two-column run, 0.0015 to 0.0025 mV, is about a tenth of the crosstalk
bench's 0.021 mV. That run starts from the operating point that the trim holds and has no level shifters,
and the shift is read from measures that ngspice prints with seven digits. In a uniform frame every
column of a group takes the same share from its seven neighbours, so the figure moves the frame's mean and
neither its spread nor agree_pct. Both figures are near what the solver resolves at a relative tolerance of 1e-4 on a 1 V output (the
crosstalk bench read 0.0150 mV at tt with steps of 5 ns and 0.0078 mV with steps of 20 ns, design notes), so
they bound the coupling rather than measure it.
