# NOVICA

NOVICA is a fully differential switched-capacitor CDS column amplifier for a CMOS image sensor in IHP SG13G2.
It has a gain of 4, settles to 0.1 % in 3 us and draws under 60 uW a column from 3.3 V (3.0 to 3.6 V,
0 to 85 C), on sg13_hv devices. At every power-up each column trims its own offset with a 6-bit
successive-approximation search, written in SystemVerilog for sg13g2_stdcell at 1.2 V, which runs inside the
ngspice transient through d_cosim.

Eight columns share one local bias cell, which receives a single current from the sensor's global bias and
makes the gate voltages for its group. Currents are routed globally and voltages locally, so a bias error stays
within a group of eight. Each gate line leaves the bias cell through an rhigh series resistor and a MOS
capacitor to the rail of the devices it biases, because a gate voltage is only defined against that source.

## Block diagram

```
 iref (1 uA, one per 8 columns)
   |
 novica_bias --vbp vbpc vbn vbnc (rhigh + MOS-cap filtered), vcm (buffered)--+--> 7 more columns
                                                                              |
  vinp --TG--+--Cs--+ sump ---------------+--Cf--+                            |
             |      |                     |      |                            |
        TG to vcm  TG to vcm    novica_ota (folded cascode) --+--> outp --+-- 1 pF ADC, eq TG to vcm
             |      |                     |      |  ^fp ^fn   ^vctl        |
  vinn --TG--+--Cs--+ sumn ---------------+--Cf--+  |         |            +--> outn -- (same)
                   reset TG across each Cf          |     novica_cmfb      |
                                          novica_trimdac  (vctl TG to vbn) |
                                                ^ code[5:0]        novica_comparator
   clk, rst_n, bypass --> novica_trim (RTL, 1.2 V) --> novica_lsup x9 --> strobe
                               ^ comp (1.2 V) <----------------------------+
   phi1, phi2 (3.3 V) --> novica_phase (run entry latched on phi1) --> switch controls
```

## Results

The figures below come from the full run of `.ci/run` on a clean clone of 9bce7a8 on 2026-12-26 from 16:42
UTC, on two cores (`signoff run` on every configuration, SIGNOFF PASS for all four), over the four corners of
the specification (tt at 3.3 V and 27 C; ss at 3.0 V and 85 C; ss at 3.0 V and 0 C; ff at 3.6 V and 0 C) and
8 mismatch samples where a row asks for them. Each figure is the worst over the row's corners and samples.
"Extracted" means that the bench simulated the extracted netlists of the drawn OTA (with its input ring and
matched tracks), CMFB and capacitor array, with every other block from its schematic; signoff prints these
rows as met on the schematic. The datasheet, `doc/datasheet.rst`, gives the figures of this run, and its main
curves from an earlier run, before the OTA's ring was drawn.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| offset_trimmed | -1 to 1 mV | -0.155 mV (all 32 from -0.155 to 0.026) | ss_hot, sample 4 | extracted |
| offset_untrimmed_sigma | none (stretch) | 0.448 mV sigma | tt, 8 samples, search bypassed | extracted |
| trim_time | at most 40 us | 29.26 us (32 from 29.26 to 29.265), with rst_n released 1 us after supply and iref; a later release delays it by the same time | tt, sample 2 | extracted |
| power | at most 60 uW | 47.1 uW | tt | extracted |
| power_stretch | at most 25 uW (stretch) | 47.1 uW, missed | tt | extracted |
| function_typical | at most 1 % | 0.084 % | tt | extracted |
| function | at most 1 % | 0.106 % | ss_hot | extracted |
| model_agreement | at most 0.03 % | 0.0177 % (0.0071 to 0.0177) | ss_hot | model against extracted |
| fpn_stretch | at most 0.3 mV (stretch) | 0.311 mV at full scale, missed (dark frame 0.033 to 0.043 mV) | ss_hot | model |
| crosstalk | -0.2 to 0.2 mV | 0.020 mV | ff_cold | extracted |
| settling | at most 0.1 % | 0.022 % | ss_hot | extracted |
| gain_error | none (stretch) | -0.075 to -0.057 % | all corners | extracted |
| phase_margin_differential | at least 60 deg | 90.3 deg | ff_cold | extracted |
| phase_margin_common_mode | at least 50 deg | 88.2 deg | ff_cold | extracted |
| noise | at most 300 uV | 159.1 uV (voltage across Cs in reset only, see Benches) | ff_cold at 85 C | extracted |
| offset_drift (the project's row) | -1 to 1 mV | 0.231 mV | ss_hot, pair offset -3.4 mV | extracted |
| bias_startup (the project's row) | at most 15 us | 11.09 us (16 runs from 0 to 11.09) | ss_cold, 1 us ramp, iref first | schematic (bias cell and gate loads) |
| layout_lu_b (the project's row) | no violations | 0 (worst N+ area 14.3 um from a tie) | | drawn OTA, CMFB and array |
| layout_wide_space (the project's row) | no violations | 0 | | drawn OTA, CMFB and array |
| logic_bench | no failures | 0 failures | RTL | Icarus |
| logic_reset | no unknown outputs | 0 | RTL | Icarus |
| logic_routing | no violations | 0 | | routed logic, stock OpenROAD flow |
| logic_setup_slow, logic_hold_slow | slack at least 0 ns | 78.40 ns, 0.346 ns | slow Liberty, 5 % derate | routed logic |
| logic_setup_fast, logic_hold_fast | slack at least 0 ns | 79.05 ns, 0.119 ns | fast Liberty, 5 % derate | routed logic |
| logic_slew, logic_capacitance, logic_fanout, logic_unconstrained, slow and fast (the project's rows) | no violations, no unconstrained endpoint | 0 each | both Liberty corners | routed logic |
| ota_dc_gain (signoff/novica_ota.toml) | at least 70 dB | 88.2 dB | ss_cold | extracted |
| ota_output_cap_match, ota_input_cap_match (the project's rows) | at most 1 % | 0.448 %, 0.333 % | | extracted OTA |
| cmfb_cm_gain (signoff/novica_cmfb.toml) | 0.85 to 1.05 | 0.986 (8 values from 0.917) | ss_cold, outputs 50 mV high | extracted |
| caparray_ratio (signoff/novica_caparray.toml) | 3.98 to 4.02 | 3.9992 | ff_cold | extracted |

In the 32 trimmed chain runs the search ends on codes 27 to 38, never on a rail, the output common mode sits
-10.8 to 29.8 mV from vcm at the strobes and -7.0 to 23.1 mV in the first frame, and vcm is 1.48 to 1.83 V
at the first strobe (vdd/2 at each corner's supply). The error model's trim step at the OTA input is 0.45 to
0.58 mV over the corners (0.495 mV at tt) and its range 28.5 to 36.5 mV. The three drawn blocks pass DRC and
LVS. Every planted fault is caught:

| Fault | Slip | Caught by |
|---|---|---|
| cmfb_refresh_to_vcm | the CMFB's refresh capacitors returned to vcm instead of vbn, in schematic and layout | cmfb_cm_gain, -19.4 to 25.4 |
| ota_wide_tracks | the OTA's tracks drawn 0.4 um wide on a 0.6 um pitch | the kit's DRC (M2.b, M3.b) |
| caparray_cs_on_outp | one letter of the capacitor array's plan mistyped, so a Cs unit is wired to outp, in schematic and layout | caparray_ratio, 1.4996 |
| trim_keeps_bit | the trim logic keeps the last bit when the comparator says to clear it | logic_bench, 1578 failures |

The gain error and the function error are larger than before the OTA's inputs were balanced, because the
earlier layout's extra 0.86 fF on one input had offset part of the gain error (`doc/design_notes.rst`, Gain
error with balanced inputs). Corner crossings, mismatch beyond CI and the runs of the design review are
recorded in `doc/corner_runs.rst` and `doc/design_review.rst`. The missed stretch goals and the open aims
are listed in `signoff/pending`.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim code model and Icarus Verilog's
`ivlng` bridge, Icarus Verilog, KLayout, Python 3 with numpy, scipy, pytest and the klayout module, and
`signoff`, the project's sign-off command, and for `make datasheet` matplotlib. The trim logic's flow uses
the OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every failure
is on the pending list in `signoff/pending`.

```
make sim     # the chain bench at the typical corner, through signoff sim
make layout  # the drawn blocks into build/gds
make test    # the Python tests, then signoff run on every configuration in signoff/
```

`make sim CORNER=ss_hot` runs the chain bench at another corner. `make test` prints `signoff/pending` at the end
and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. `.ci/run` installs what the checks need and runs
`make test`.

## Operation

At power-up, and after every release of rst_n, the trim logic holds trim_en and eq high for 150 clocks of
10 MHz while the bias lines and vcm settle. During the trim the input TGs are open, the Cs input plates and
both summing nodes sit on vcm, and the OTA runs open loop with its outputs integrating its own offset current.
For each of the six bits, from the MSB, the logic sets the bit, holds eq for 3 clocks (outputs on vcm, vctl on
vbn), releases the outputs for 15 clocks, strobes the comparator for 2 clocks and clears the bit when comp
says that outp is above outn. It then asserts eq once more, holds the code, drops trim_en and raises done,
273 clocks after the release of rst_n. rst_n must stay low until vdd, vddd and iref are all up, and must be
released within 10 us of that. With bypass high the search is skipped and the code stays at 100000.

novica_phase enters run mode at the first rising edge of phi1 after trim_en falls, so the first frame always
starts with a whole reset phase. In run mode phi1 (1.5 us of a 5 us line) closes the reset TG across each Cf
while each Cs samples the reset level, and phi2 places the charge on Cf, so that outp minus outn equals
4 (Vrst minus Vsig). The ADC samples the outputs 3 us after the pixel step. The CMFB refreshes Cr to vcm and
vbn in phi1 and places it across Cc in phi2.

| Mode | trim_en | eq | input TGs and plates | summing nodes | outputs | CMFB |
|---|---|---|---|---|---|---|
| wait | high | high | open, plates on vcm | on vcm | on vcm | held, vctl on vbn |
| bit cycle | high | 0.3 us high | open, plates on vcm | on vcm | integrate | held |
| run | low | low | closed | virtual ground | signal | phi1 refresh, phi2 share |

## Ports of the column

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp | input | 0.5 to 2.5 V | column line from the pixel |
| vinn | input | 0.5 to 2.5 V | reference line |
| outp, outn | output | vcm plus or minus 1.0 V | to the ADC, 1 pF each |
| phi1, phi2 | input | vdd | reset and amplify phases, non-overlapping |
| trim_en, eq, strobe, c0 to c5 | input | vddd | from novica_trim through kit buffers |
| comp | output | vddd | comparator decision to novica_trim |
| vbp, vbpc, vbn, vbnc, vcm | input | analog | gate lines and common-mode reference from novica_bias |
| vdd, vddd, vss | supply | 3.3 V, 1.2 V, 0 V | |

novica_trim has the inputs clk, rst_n, bypass and comp, and the outputs trim_en, eq, strobe, code[5:0] and done.
The bias cell takes iref (1 uA into the cell) and serves eight columns.

## Blocks

Each leaf block is one hand-written SPICE file in `circuits/` with the reason for each size beside the device.
`circuits/novica_trimdac.spice` is written by `circuits/make_trimdac.py`. `circuits/novica_column.spice` wires
one column from the leaves and is included by the benches. The OTA, the CMFB and the capacitor array are
drawn (see Layout), and every channel bench simulates their extracted netlists; the other blocks keep their
estimated wire loads in their schematics.

| Block | Contents |
|---|---|
| novica_bias | cascoded mirror from iref, four gate lines each through rhigh and a MOS capacitor to its own rail, vcm from an rhigh divider through a buffer |
| novica_ota | folded cascode, PMOS input pair of 4 uA, NMOS folding sinks with part on vctl, cascoded PMOS top sources (drawn) |
| novica_cmfb | switched-capacitor CMFB (Cc 100 fF, Cr 50 fF) with an eq switch from vctl to vbn (drawn) |
| novica_caparray | Cs of 4 units and Cf of 1 unit a side, unit 0.25 pF cap_cmim (drawn) |
| novica_tgate | hv transmission gate with its own complement inverter |
| novica_phase | hv switch-control logic and the run flip-flop clocked by phi1 |
| novica_trimdac | 6-bit binary current steering into the folding nodes, units of six stacked 0.8u/10u devices on vbp, 0.5 mV a code at the OTA input at tt |
| novica_comparator | double-tail clocked comparator with a hold latch and an output stage on vddd |
| novica_lsup | 1.2 V to 3.3 V cross-coupled level shifter |
| novica_gateload | the devices of one column on the shared lines, at their operating point, with the eq current and CMFB refresh; its parameter columns makes one instance stand for that many identical neighbours |
| novica_trim | `rtl/novica_trim.sv`, wait counter, bit sequencer and 6-bit SAR register |

## Layout

The OTA, the CMFB and the capacitor array are drawn by one short KLayout script each in `layout/`, which places
the kit's PCells (SG13_dev) and wires them by hand-placed straps. `make layout` writes `build/gds/CELL.gds`, and
each block has a configuration of kind analog of its own (`signoff/novica_ota.toml` and the others) for DRC,
LVS, extraction and one row on the block alone. `layout/plot.py` draws the pictures below from the GDS.

| Block | Size | Matching | Own row | Extracted wiring |
|---|---|---|---|---|
| novica_ota | 50.2 um x 61.3 um | input pair `D A B B A D` (each side two halves of four fingers) inside an ntap ring on tail, folding sinks in two rows `D c a b a b d D` over `D d b D a D c D`, cascodes `D P N N P D`, top sources and tail `D P N T T N P D` | ota_dc_gain at least 70 dB; outp and outn, and inp and inn, within 1 % in extracted capacitance | 257.0 fF |
| novica_cmfb | 40.3 um x 11.3 um | the two halves mirrored about the centre, each cmim its own instance | cmfb_cm_gain 0.85 to 1.05 | 87.7 fF |
| novica_caparray | 110.2 um x 63.2 um | rows `P P p P P` and `N N n N N` (Cs of each side around its own Cf) inside a ring of dummy units on vss, sump and sumn out on the right edge toward the OTA | caparray_ratio 3.98 to 4.02 | 178.3 fF |

The column places the array to the left of the OTA, so the array's summing nodes leave on its right edge and
the OTA's inputs on its left. NoMetFiller keeps the kit's metal fill off the input pair and the array, and the
Activ and GatPoly no-fill layers cover the array; the kit's metal no-fill layers are not used, because Magic
then drops the capacitance of the wiring beneath them (`doc/design_notes.rst`).

Every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and no space beside a wide
line is below the kit's wide-metal spacing, by `layout/rules.py`, which runs as the bench rules of
`signoff/novica.toml` with the project's rows layout_lu_b and layout_wide_space (`make rules` runs it alone). The
script takes its layer numbers from the kit's `sg13g2.lyp` by name and stops on a layout that holds none of
them. The worst N+ area is 14.3 um from a tie, in the OTA. `layout/plot.py` draws each level in its own colour
with a legend, the device letters, the port names and a scale bar.

![novica_ota](doc/novica_ota.png)

![novica_cmfb](doc/novica_cmfb.png)

![novica_caparray](doc/novica_caparray.png)

## Benches

The benches are plain ngspice decks in `benches/`. Each drives its inputs through a source impedance with real
edges, loads each output with a 1 pF cap_cmim, and the transient ones start from zero supply. `signoff` supplies
the models, corners and mismatch samples.

| Bench | What it runs | Figures |
|---|---|---|
| chain | bias cell, one column, the seven neighbours as gate loads and the trim logic through d_cosim on a 10 MHz sine clock, power-up, trim and four frames (zero, +full scale, -full scale, zero); the group's rails run from the bias cell with the column at the far end | offset_mv, trim_done_us, error_pct, power_uw, trim_code, code_at_rail, cm_strobe1_mv to cm_strobe6_mv, cm_frame1_mv, vcm_strobe1_v, line deviations at the first strobe |
| settle | one column with forced code, 0.5 V differential steps of both signs | error_pct, gain_error_pct, casc_min_ua |
| stability | .ac loop gain in reset and amplify, and of the common-mode loop with the CMFB held in share | pm_diff_deg, pm_cm_deg, out_cm_error_mv |
| noise | .noise in reset and amplify at 85 C, estimate from three variances | noise_uv and its parts, rhigh_noise_ratio |
| xtalk | two columns and six gate loads, victim at half scale, aggressor stepping full scale both ways | shift_mv |
| startup | bias cell and eight gate loads from zero supply, supply ramp of 1 us or 100 us, iref before or after the supply | settle_us, the final line voltages |
| drift | one column with forced code and a fixed pair offset; the best code at 0 C run at 85 C, and the reverse | offset_moved_mv, code_cold, code_hot, offset_warmed_mv, offset_cooled_mv |
| ota_gain | the OTA alone with its bias cell, DC paths open above 0.1 Hz (signoff/novica_ota.toml) | dc_gain_db, out_cm_error_mv |
| cmfb_cm | the CMFB alone, outputs 50 mV above or below vcm for 60 lines (signoff/novica_cmfb.toml) | cm_gain |
| caparray_ratio | the capacitor array alone, .ac at 100 kHz (signoff/novica_caparray.toml) | ratio, cs_p_ff, cf_p_ff, cs_n_ff, cf_n_ff |
| model | command bench `model/novica_model.py`: the bias cell, the OTA with the DAC and array, the loop in both phases and two columns, then the error model and a frame of 512 columns; the settle bench's own step as the transistors' answer | agree_pct, fpn_mv, fpn_dark_mv, noise_uv and the model's parameters |
| logic | command bench `benches/logic.sh`: the trim logic's testbenches in Icarus (see Trim logic) | failures, unknown_outputs |
| flow | command bench `flow/run_flow.sh`: the trim logic through the stock OpenROAD flow and its timing at two corners | route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, and slew_violations, capacitance_violations, fanout_violations and unconstrained_endpoints at each corner |
| ota_cap_match | command bench `benches/ota_cap_match.py` on the OTA's extraction (signoff/novica_ota.toml) | outputs_mismatch_pct, inputs_mismatch_pct |

The offset is the settled differential output of a frame with equal reset and signal levels, divided by 4,
and the chain bench reports the worse of its two zero frames. The noise estimate adds three variances: the
differential voltage across the two Cs in reset from f0 = 1/(2 pi dt) upward, with dt = 3.1 us between the
reset sample and the ADC sample, the amplify-phase output noise from f0 upward divided by 16, and the OTA's
input-referred noise below f0, read in the reset phase, divided by 16. The estimate leaves out the charge that
each reset switch leaves on Cf and the charge on the summing nodes' own capacitance. The amplify phase moves
both onto Cf like the charge on Cs, so the sampled noise is larger than this estimate. The noise bench gives no
figure when either operating point's output common mode is more than 20 mV from vcm, or when rhigh does not
make its thermal noise.

The drift bench searches the best code at 0 C with a 3.4 mV threshold offset (3 sigma of the input pair) in
series with the input pair, runs the column with that code at 85 C, does the reverse, and reports the worse
offset as offset_moved_mv (row offset_drift of `signoff/novica.toml`, both signs of the offset). The search
changes the forced code between the frames of one transient: a line through codes 16 and 48 gives a first
code, and that code and its two neighbours are run until the offset changes sign between them.

The start-up bench reports the time from the later of the supply and iref until every gate line and vcm stays
within 1 % of its final value (row bias_startup, at most 15 us, the logic's wait). It gives no figure when vcm
ends more than 5 % of the supply away from half of it, or a gate line ends within 0.3 V of its rail.

The chain bench runs the group's vdd and vss from the bias cell along the columns through the estimated
resistance of the rails, so a neighbour's current moves a column's source return. The crosstalk bench does
not yet (see Open items).

Review runs kept out of CI, each through `signoff sim` into its own folder under `build/`:

| Target | Run |
|---|---|
| `make review-phases-off` | chain at ss_cold with phi1 and phi2 held low through the trim |
| `make review-iref-late` | chain at ss_cold with iref 30 us late and rst_n released 2 us after it |
| `make review-done-phi1` | chain at ss_cold with the trim ending 0.3 us before phi1 ends, the lines 1 V apart |
| `make review-done-phi2` | chain at ss_cold with the trim ending in mid-phi2, the lines 1 V apart |
| `make review-settle-codes` | settle at ss_hot and ff_cold with the code forced to 0 and 63 |
| `make review` | all of the above |
| `make crossings` | settle and stability, and chain with `--samples 0`, at ss_cold and at the crossings of `sweeps/crossings.toml` |
| `make mismatch` | chain at ss_hot and ss_cold with 24 samples of seed 2, and settle with 8 samples at every corner (`sweeps/mismatch.toml`) |
| `make model-sweeps` | the error model at tt with its long runs: a frame map of 256 rows, FPN against the trim's bits and noise against temperature, into `build/model-sweeps/` (`doc/model.rst`) |
| `make logic`, `make flow` | the trim logic's testbenches and its flow run alone, into `build/logic` and `build/flow`; `make rules` and `make flow` print their figures and fail only when the script fails |
| `make datasheet` | the datasheet's plots from a full run's folders (`DATASHEET_RUN`, default `build/signoff/novica`), labelled with `DATASHEET_LABEL` |

## Trim logic

`rtl/novica_trim.sv` is checked on its own in Icarus by two testbenches in `benches/`, which
`benches/logic.sh` compiles and runs (`make logic`, and the bench `logic` of `signoff/novica.toml`).

| Testbench | What it checks | Figure |
|---|---|---|
| novica_trim_tb.sv | searches against a model of the column (comp is high when the input offset plus 0.5 mV a code above 32 is positive), offsets across the range, at both ends and beyond them, bypass, rst_n asserted in mid-search and released again; every output at every clock against the sequence (wait of 150 clocks, bit cycles of 3 eq, 15 integrate and 2 strobe clocks, done at clock 273), each bit's decision against a reference search, and the final code within one step of the ideal | failures |
| novica_trim_reset_tb.sv | every output bit after reset is asserted with unknown inputs, and through the sequence | unknown_outputs |

`flow/run_flow.sh` takes the logic through the stock OpenROAD-flow-scripts in `$FLOW_HOME` for the platform
ihp-sg13g2 (`make flow`, and the bench `flow`). It runs synthesis (the slang front end), floorplan with the
tracks of `flow/make_tracks.tcl`, tap cells, power grid, placement, clock tree with timing repair, global and
detailed routing, fill cells without decap cells and the final GDS merge, at a 10 MHz clock with the kit's
slow and fast Liberty as the flow's corners. It then times `6_final.odb` in OpenROAD one corner at a time, with
extracted wires, a propagated clock and a 5 % derate (`flow/report_corner.tcl`), and `flow/flow_report.py`
prints the route violations, the worst setup and hold slack, and the counts of max-slew, max-capacitance and
max-fanout violations (the kit Liberty's limits, a fanout of 8) and of unconstrained endpoints at each corner.
rst_n and bypass have false paths, because the reset is released with no relation to the clock and bypass is
static through the trim, and comp is timed. Everything lands in the run
folder (`build/flow` for `make flow`): the flow's reports in `reports/ihp-sg13g2/novica_trim/base/` (synthesis,
floorplan, placement, clock tree, routing and `5_route_drc.rpt`), its logs in `logs/`, the final database,
netlist and GDS in `results/`, and `orfs.log`, `timing_slow.log` and `timing_fast.log` at the top. The routed
logic has 132 cells after synthesis, 24 of them flip-flops, and the flow takes about 70 s on two cores.

## Open items

Every row of the specification that is not met, and every part not yet built, is listed in `signoff/pending`,
which `make test` prints. Both stretch goals are missed: the power, and the model's column FPN at full scale,
which the capacitors' gain spread sets. The crosstalk bench does not yet carry the group's rails, because
ngspice stops at the fall of trim_en with them in place (design notes). `.ci/run` on two cores of an 8-core
machine took 51.6 minutes and 102.6 CPU-minutes, 76 of them in the 44 chain runs, against an aim of 30
minutes on 8 cores; a chain run takes 0.59 of the time of the earlier deck side by side, short of the half
that was aimed at (design notes, Profile of a chain run and Chain step control). The design review is kept in
`doc/design_review.rst`, the design failures met so far in `doc/design_notes.rst`, the runs outside CI in
`doc/corner_runs.rst`, and the error model in `doc/model.rst`.
