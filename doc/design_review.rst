Design review
=============

The channel's plan was reviewed before design work by working concrete cases through it at the worst corner.
Each finding below has its failing case, its severity, the fix that was made, the test or run that covers it
and where it stands. Findings R1 to R10 come from the first review of the plan, findings S1 to S5 from a second
review, T1 to T6 from a review of the channel before layout, U1 from the error model's first runs, and V1 to V10 from a review of the channel's cost, rule script, flow, drawn OTA and documents. A status of "open" means that the covering run has not yet shown the fix; such items are also
listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - vctl touches only capacitors and gates, so Cc powers up with no charge. The output common mode starts
       hundreds of millivolts from vcm and each line removes only about a fifth of the error, so a full-scale
       frame after the trim clips at the 0.5 V headroom.
     - misses the function row, disturbs the trim
     - While eq is asserted the outputs are tied to vcm and vctl to vbn, which presets Cc and Cr. While
       trim_en is high the CMFB holds Cr across Cc, so the trim needs neither phase.
     - chain bench (cm_strobe1_mv to cm_strobe6_mv, cm_frame1_mv); ``make review-phases-off`` runs it with
       phi1 and phi2 held low through the trim
     - Fixed. In the full run (``signoff run signoff/novica.toml``, schematic, SIGNOFF OPEN) the output common
       mode sits -30.9 to 6.6 mV from vcm at the six strobes of the 32 trimmed runs and -26.5 to 2.5 mV in the
       first frame. ``make review-phases-off`` (ss_cold, schematic) trims to code 31 with the strobes -10.7 to
       -11.7 mV from vcm and a function error of 0.062 %.
   * - R2
     - trim_en falls at a count that knows nothing of phi1, so the first frame can start with a short or
       missing reset, 4 % of full scale off, or with the summing nodes lifted until the input pair cuts off.
     - misses the function and offset rows
     - novica_phase enters run mode only at a rising edge of phi1, and while trimming the input TGs are open
       with the Cs input plates on vcm.
     - ``make review-done-phi1`` and ``make review-done-phi2`` (the trim ending late in phi1 and in mid-phi2);
       the chain bench's first frame
     - Fixed. ``make review-done-phi1`` (ss_cold, schematic): done at 31.26 us, 0.3 us before phi1 ends,
       first-frame offset -0.042 mV and function error 0.062 %. ``make review-done-phi2``: done at 33.06 us in
       mid-phi2, the same figures. novica_phase has no bench of its own yet.
   * - R3
     - In .ac and .noise the summing nodes and vctl have no DC path, so the operating point rails the outputs
       and the margins and noise are read on a dead amplifier.
     - blocks the stability and noise rows
     - Bench-only DC paths that are open at every measured frequency: 1 GH across each Cf, and a source of vcm
       minus vbn in series with 1 GH across each Cc. Each such bench prints the output common-mode error of
       its operating point and gives no figure above 20 mV.
     - stability and noise benches (out_cm_error_mv) at every corner
     - Fixed. The operating points sit -5.2 to -6.6 mV from vcm in the stability bench and -5.2 to -6.1 mV in
       both operating points of the noise bench, at every corner (full run). The amplify-phase operating point at
       ss_cold first needed the default pivot tolerance (design notes).
   * - R4
     - With the whole tail in one fold and the trim DAC at full code, the NMOS cascode current goes negative
       in slew, the fold rises by about 2 V and recovery kicks the summing node.
     - margin on the settling row
     - Top sources carry half the tail plus half the DAC plus 0.5 uA, so every NMOS cascode keeps at least
       0.3 uA in full slew at every code.
     - settle bench (casc_min_ua) with the code forced to 000000 and 111111 and both step signs
     - Fixed. ``make review-settle-codes`` (schematic): lowest NMOS cascode current 0.470 uA at ss_hot and 0.481
       uA at ff_cold with code 63, 0.760 and 0.830 uA with code 0; settling error at most 0.023 %.
   * - R5
     - rhigh has a negative temperature coefficient, so a filter sized at the hot corner is 22 % slower at the
       cold one, where a bias-line kick has not decayed by the sample.
     - margin on crosstalk and trim time
     - The filter time constant is at most 1 us at ss_cold, and the 150-clock wait covers the filter
       capacitors' slewing plus seven time constants there.
     - xtalk bench at every corner; the chain bench prints each line's deviation at the first strobe
       (vbp_dev_mv and the others)
     - Met. Crosstalk 0.011 to 0.013 mV over the four corners (full run). At the first strobe every gate line is
       within 0.14 mV and vcm within 0.32 mV of its final value in all 32 trimmed runs.
   * - R6
     - A hold capacitor on a 1 uA rhigh divider gives vcm a time constant near 9 us, so vcm is still 0.35 V low
       at the first bit.
     - margin on function and trim
     - vcm is buffered in the bias cell, settles within 1 us and stays within 50 mV of vdd/2.
     - chain bench (vcm_strobe1_v, vcm_frame1_v)
     - Fixed for the strobes and the frames: vcm is within 38 mV of vdd/2 at the first strobe and in the first
       frame in every chain run of the full run (worst at ff_cold, sample 1). After the supply ramp vcm takes 8
       to 10 us to settle, not 1 us (design notes); the logic's 15 us wait covers it, and the settle, drift and
       crosstalk benches now wait as long.
   * - R7
     - Weighting the amplify-phase density by the CDS transfer counts white noise twice and nulls the OTA's
       low-frequency noise, and a reset sample taken on the summing node alone misses the kT/C across Cs.
     - the noise row is ill-defined
     - Three variances: the differential voltage across the two Cs in reset from f0 = 1/(2 pi dt) upward, the
       amplify-phase output noise from f0 upward divided by 16, and the OTA's input-referred noise below f0
       divided by 16.
     - tests/test_noise_post.py (white density of known band, 1 pF kT/C at 85 C); the noise bench's rhigh
       check
     - Fixed. tests/test_noise_post.py passes; rhigh_noise_ratio is 1.00 at every corner; noise 146.6 to 159.5 uV
       (full run). The OTA density below f0 is read in the reset phase, because the amplify phase's 1 GH DC path
       resonates inside that band (design notes).
   * - R8
     - The locked rows' runs add up to about 177 CPU minutes, and the longest ones start last, so CI ends
       near 35 minutes.
     - CI aim
     - The locked rows list the longest benches first, the chain run is cut to one zero frame and two
       full-scale frames plus a second zero frame, and bypassed runs skip the search.
     - one whole CI run, timed from report.json
     - Open on run time. A chain run took 484 s at tt with one other run beside it, above the 2-minute aim, and 398 to 681 s with
       eight sharing the cores in the full run of 2026-12-26 at 07:35 UTC, whose spec check took 3566 s
       (signoff/pending: chain_run_time, ci_time). A logic clock without analog breakpoints was tried and
       dropped (design notes, Logic clock of the chain bench).
   * - R9
     - The settling and trim budgets were typical figures. At ss_hot the time constant is 0.30 us and the
       trim's integration gain is lower than budgeted.
     - margin on settling and offset
     - Budgets restated at their worst corner. The chain bench prints the final code, and a code at 000000
       or 111111 is flagged (code_at_rail).
     - settle bench at ss_hot with cap wcs; chain bench (trim_code, code_at_rail)
     - Met. Settling 0.006 to 0.020 %, worst at ss_hot (full run); the 32 trimmed chain runs end on codes 22 to
       45, and code_at_rail is 0 in every run.
   * - R10
     - A kick on a shared line reaches a symmetric idle neighbour as common mode only, so a nominal
       crosstalk bench reads microvolts whatever the bias lines do.
     - the crosstalk row is meaningless
     - The victim holds a half-scale signal while the aggressor steps full scale in both directions.
     - xtalk bench at every corner
     - Met. Shift 0.011 to 0.013 mV at the four corners (full run), against 0.2 mV.
   * - S1
     - After a full-scale line, a 1 us reset slews for most of the phase at ss_hot and leaves about 4 mV at
       the input frozen on Cs, which depends on the previous line.
     - misses the offset row in operation
     - phi1 is lengthened to 1.5 us, and the chain bench adds a zero frame after the full-scale frames and
       reports the worse of its two zero frames as the offset.
     - chain bench (offset_frame1_mv, offset_frame4_mv)
     - Fixed. In the full run the zero frame after the full-scale frames differs from the first by at most 0.007
       mV over the 32 trimmed runs, and the worse of the two gives offset_trimmed -0.146 to 0.033 mV. ``make
       review-done-phi1`` and ``make review-done-phi2`` run it with the lines 1 V apart: -0.042 mV.
   * - S2
     - A trim at 0 C with a 3-sigma pair mismatch leaves more than 1 mV at the input once the die warms to
       85 C, because the DAC current does not track the pair's gm.
     - misses the offset row after warm-up
     - The input pair is 32 um2 a side, so 3 sigma of its threshold offset is 3.4 mV at the OTA (kit delvto
       4.5 mV um over the square root of the area), and the trim corrects about 10 codes of it. The drift is
       budgeted as the correction's share of the pair's gm/I change from 0 C to 85 C, about 0.2 mV at the input.
     - drift bench: the best code at 0 C run at 85 C and the reverse, with a 3.4 mV pair offset of either sign;
       the project's row offset_drift (limit 1 mV) at tt, ss_hot and ff_cold
     - Fixed. Full run: offset_moved_mv -0.164 to 0.164 mV at tt, ss_hot and ff_cold with a pair offset of -3.4
       and 3.4 mV, against 1 mV.
   * - S3
     - The rows are never run on the extracted core, and layout capacitance on the summing nodes and outputs
       can push settling past 0.1 % at ss_hot while every schematic row passes.
     - misses the settling row after layout
     - The OTA, the CMFB and the capacitor array are drawn, each passes DRC, LVS and extraction in its own
       configuration, and every channel bench simulates their extracted netlists.
     - ``signoff run`` on signoff/novica_ota.toml, novica_cmfb.toml and novica_caparray.toml; every row of
       signoff/novica.toml on the extraction
     - Fixed. Every binding row of signoff/novica.toml is met with the extracted blocks in the full run of
       ``.ci/run``, settling 0.022 % at ss_hot and trimmed offset -0.098 to 0.024 mV; the three drawn blocks
       pass DRC, LVS and their own rows (README).
   * - S4
     - With eight columns in eq at once, 16 outputs on vcm and a 3 % mirror error push about 2.4 uA into the
       vcm buffer, and the gate loads of the plan put none of it there.
     - wrong codes stored
     - novica_gateload carries each column's eq-phase common-mode current and the CMFB refresh on vcm and
       vbn, and the vcm buffer is sized for eight columns.
     - chain bench with seven such gate loads (vcm_strobe1_v)
     - Fixed. Full run: with seven such gate loads, which now also carry each column's trim DAC on vbp, and
       mismatch samples that include the bias cell's mirrors, vcm is within 38 mV of vdd/2 at the first strobe
       and the outputs within 31 mV of vcm at every strobe; every search ends on codes 22 to 45.
   * - S5
     - rst_n has no defined relation to iref, so a trim can finish on an unbiased OTA and keep a wrong code.
     - misses the offset row in the system
     - The port table states that rst_n stays low until vdd, vddd and iref are all up, and is released within
       10 us of that.
     - ``make review-iref-late`` runs the chain bench with iref 30 us late and rst_n released 2 us after it
     - Fixed. ``make review-iref-late`` (ss_cold, schematic): done 29.26 us after iref appears, code 31, offset
       -0.040 mV.
   * - T1
     - The blocks' shortest benches were run only at the four corners of the specification, not at the
       crossings that its ranges allow, so a block that fails with fast transistors at low supply and high
       temperature, or with passives on the other side of the transistors, would go unseen.
     - corners not closed
     - ``make crossings`` runs settle and stability, and chain with ``--samples 0``, at ss_cold, ff at 85 C
       and 3.0 V (ff_hot_low), ss with res and cap bcs at 85 C and 3.0 V (ss_bcs_hot), and ff with res and
       cap wcs at 0 C and 3.6 V (ff_wcs_cold).
     - ``make crossings`` (sweeps/crossings.toml)
     - Met with the extracted OTA, CMFB and capacitor array (make crossings of 2026-12-26). Settling 0.008
       to 0.013 %, differential margin 89.9 to 91.2 deg, common-mode margin 88.2 to 88.4 deg, function error
       0.050 to 0.066 %, offset -0.070 to -0.057 mV, trim done at 29.26 us, power 41.4 to 52.8 uW. An earlier
       run on the schematic also met every row. Figures and runs are in doc/corner_runs.rst.
   * - T2
     - The bias cell's start-up path and self-biased vcm buffer were shown only inside the chain runs, with
       one supply ramp and iref arriving with the supply.
     - start-up not shown
     - A start-up bench of the bias cell with eight column loads ramps the supply in 1 us and in 100 us, with
       iref before and after the supply, and the project's row bias_startup holds the settling of every gate
       line and vcm to 15 us, the logic's wait.
     - startup bench, row bias_startup at every corner
     - Met. 0 to 8.46 us over the 16 runs, worst at ss_cold with a 1 us ramp and iref first (full run of
       ``.ci/run``, schematic of the bias cell and gate loads; doc/corner_runs.rst).
   * - T3
     - The mismatch run in CI has 8 samples of one seed, too few to see the tail of the trimmed offset or the
       spread of the gain error that gain fixed-pattern noise needs.
     - margin on offset unknown
     - ``make mismatch`` runs the chain at ss_hot and ss_cold with 24 samples of seed 2, bypassed and
       trimmed, and the settle bench with 8 samples at every corner.
     - ``make mismatch`` (sweeps/mismatch.toml)
     - Met where it ran. Trimmed offset -0.111 to 0.045 mV over 48 samples at ss_hot and ss_cold, spread
       before trim 0.50 to 0.52 mV sigma, gain error -0.117 to 0.104 % over 31 settle samples. One settle
       sample at ff_cold stopped with "timestep too small" (doc/corner_runs.rst, signoff/pending).
   * - T4
     - The chain and crosstalk benches tie every column's vdd and vss to one ideal node, so the shared source
       return that couples neighbours is absent.
     - crosstalk and offset through the returns unseen
     - The group's rails run from the bias cell along the columns through 6 ohm a column pitch.
     - chain bench, column under test at the far end
     - Fixed in the chain bench. Open in the crosstalk bench, where ngspice stops at the fall of trim_en with
       the rails in place (design notes, signoff/pending).
   * - T5
     - ``.ci/run`` took 39 minutes, over the 30-minute aim, with the drift bench's 18 power-up transients a
       run starting last and taking 14 minutes.
     - CI aim
     - The drift search changes the code between the frames of one transient and needs five to seven
       transients; bypassed chain runs start their frames two lines earlier.
     - one whole ``.ci/run`` on a clean clone
     - Open. ``.ci/run`` on a clean clone took 31.0 minutes with an empty HOME (spec check 1828 s, 239 CPU
       minutes) and 25.2 minutes in a later run of the same checks (1480 s, 193 CPU minutes), down from 39,
       with the drift runs at 1.7 to 1.8 minutes and one gate load instance standing for the neighbours
       (design notes). With the error model, the logic's bench and flow and the layout rules added, three
       full runs early on 2026-12-26 took 32.1, 39.6 and 33.9 minutes, and the run of 07:35 UTC that day,
       on another machine, 60.8 minutes, 394 of its some 455 run-minutes in the 44 chain runs. The CMFB
       bench now takes steps of up to 20 ns, which halves its runs (design notes).
   * - T6
     - The noise post script kept its own copy of the chain post script's log reader, so a fix to one would
       miss the other.
     - maintenance
     - benches/measures.py holds the one reader that the chain, crosstalk and noise post scripts import.
     - tests/test_chain_post.py, tests/test_noise_post.py, tests/test_xtalk_post.py
     - Fixed.
   * - U1
     - The trim DAC's unit current was 6.7 nA at tt instead of the 9.2 nA its comments gave, so a code moved the
       OTA's offset by 0.34 mV and six bits spanned 21.3 mV, against 0.5 mV steps over plus or minus 16 mV,
       which covered 4.7 sigma of the OTA's modelled offset (2.27 mV at tt) instead of 7.
     - major
     - Unit fingers widened from 0.5u to 0.8u (9.8 nA, 0.495 mV, 31.2 mV at tt), and the gate load carries
       the wider stacks on vbp.
     - the model bench's trim_step_mv and trim_range_mv at every corner; the chain and bias_startup rows
     - Fixed.
   * - V1
     - A chain run takes 133 to 241 s on one 8-core machine and 398 to 681 s on another, and its 44 runs are
       136 of the 165 run-minutes of a full run, so a 2-core machine as slow as the second would not finish
       ``.ci/run`` within 120 minutes.
     - blocks landing on a small machine
     - The chain's clock is a sine, which sets no breakpoints, the logic's outputs lag the clock by the largest
       step so that d_cosim never cuts a step short, and the deck runs at ngspice's usual truncation tolerance
       of 7 (design notes, Profile of a chain run and Chain step control).
     - the chain at every corner and sample, side by side with the deck at 977cd4e; one whole ``.ci/run`` on
       two cores
     - Open. Side by side at ss_cold the chain takes 0.59 of the time of the deck at 977cd4e, all 44 runs
       ran with the same codes and their figures within 0.00010 mV and 0.0021 %, and ``.ci/run`` on two cores
       was green in 51.6 minutes and 102.6 CPU-minutes (signoff/pending, chain_half_cost and ci_time).
   * - V2
     - layout/rules.py printed zero violations for a GDS that holds none of its layers, and would for a layer
       number that no longer matches the kit.
     - a check that can pass without running
     - Layers are named and looked up in the kit's layer table, and a layout without them or an unknown name
       stops the script.
     - tests/test_rules.py
     - Fixed.
   * - V3
     - tests/test_logic_bench.py applied the planted logic fault and flow/flow_report.py judged limits with
       --check, both of which signoff already does.
     - duplicate checks that can disagree with the sign-off
     - The test and the --check mode are removed; ``make flow`` prints the figures.
     - the [[fault]] trim_keeps_bit and the logic and flow rows of signoff/novica.toml
     - Fixed.
   * - V4
     - The flow report printed no count of slew, capacitance or fanout violations or of unconstrained
       endpoints, and rst_n and bypass were timed as data against clk.
     - unseen timing and electrical faults of the routed logic
     - The report prints the four counts at each corner, each with a row at 0, from sections that must all be
       present, and rst_n and bypass have false paths with their reasons.
     - rows logic_slew_slow to logic_unconstrained_fast; tests/test_flow_report.py
     - Fixed. All eight counts 0, setup slack 78.396 and 79.049 ns.
   * - V5
     - outp and outn, and inp and inn, of the drawn OTA differ by 6 % each in extracted capacitance.
     - offset and common-mode to differential conversion
     - Output bands in opposite order, stubs run on to the twin's track, tail shields beside the inputs.
     - rows ota_output_cap_match and ota_input_cap_match of signoff/novica_ota.toml, at most 1 %
     - Fixed. 0.448 % and 0.333 %.
   * - V6
     - The array's summing-node exits do not face the OTA's inputs, so the column's summing-node wiring would
       cross the array.
     - parasitic on the summing nodes
     - The array sits to the left of the OTA, with sump and sumn on its right edge and the OTA's inp and inn
       on its left edge.
     - the layout scripts and doc/novica_caparray.png
     - Fixed.
   * - V7
     - No tie ring surrounds the input pair's row.
     - substrate noise and latch-up margin at the input pair
     - An ntap ring on tail, inside a 0.62 um NWell.
     - the kit's DRC and LVS in ``signoff run signoff/novica_ota.toml``; layout_lu_b
     - Fixed.
   * - V8
     - The kit's fill could land over the input pair and the capacitor array.
     - matching of the pair and the array
     - NoMetFiller over both, and the Activ and GatPoly no-fill layers over the array; the metal no-fill
       layers are not used because Magic then drops the wiring capacitance (design notes).
     - the layout scripts; extraction unchanged with and without NoMetFiller
     - Fixed.
   * - V9
     - The three layout pictures are illegible at the size they are shown.
     - documentation
     - One colour a level with a legend, device letters, port names and a scale bar, 800 px wide.
     - tests/test_plot.py
     - Fixed.
   * - V10
     - The documents read the noise estimate as all sampled noise, gave an earlier run's table, and timed the
       trim without the release of rst_n.
     - misleads a user
     - README.md and doc/datasheet.rst corrected.
     - no test; text only
     - Fixed.
