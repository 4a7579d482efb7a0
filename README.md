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

Every figure below comes from the schematic: no block is drawn yet. "Full run" is the last run of
`signoff run signoff/novica.toml` on 2026-12-25, which ended SIGNOFF OPEN, over the four corners of the
specification (tt at 3.3 V and 27 C; ss at 3.0 V and 85 C; ss at 3.0 V and 0 C; ff at 3.6 V and 0 C) and
8 mismatch samples where a row asks for them. Each figure is the worst over the row's corners and samples.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| offset_trimmed | -1 to 1 mV | -0.146 mV (all 32 from -0.146 to 0.033) | ss_hot, sample 7 | full run |
| offset_untrimmed_sigma | none (stretch) | 0.565 mV sigma | tt, 8 samples, search bypassed | full run |
| trim_time | at most 40 us | 29.26 us | ss_hot, sample 1 | full run |
| power | at most 60 uW | 47.6 uW | tt | full run |
| power_stretch | at most 25 uW (stretch) | 47.6 uW, missed | tt | full run |
| function_typical | at most 1 % | 0.062 % | tt | full run |
| function | at most 1 % | 0.089 % | ss_hot | full run |
| crosstalk | -0.2 to 0.2 mV | 0.013 mV | tt | full run |
| settling | at most 0.1 % | 0.020 % | ss_hot | full run |
| gain_error | none (stretch) | -0.057 to -0.042 % | all corners | full run |
| phase_margin_differential | at least 60 deg | 90.8 deg | ff_cold | full run |
| phase_margin_common_mode | at least 50 deg | 87.9 deg | ff_cold | full run |
| noise | at most 300 uV | 159.5 uV | ff_cold at 85 C | full run |
| offset_drift (the project's row) | -1 to 1 mV | -0.164 mV | ss_hot, pair offset 3.4 mV | full run |
| logic_routing and the four slack rows | no violations, slack at least 0 | not measured | | the flow script is not written yet |
| logic_bench, logic_reset | no failures, no unknown outputs | not measured | | the logic bench is not written yet |
| model_agreement, fpn_stretch | at most 0.03 %, at most 0.3 mV | not measured | | the model is not built yet |

The rows not measured and the missed stretch goal are listed in `signoff/pending`.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim code model and Icarus Verilog's
`ivlng` bridge, Icarus Verilog, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off
command. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every failure
is on the pending list in `signoff/pending`.

```
make sim     # the chain bench at the typical corner, through signoff sim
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
| novica_trimdac | 6-bit binary current steering into the folding nodes, units of six stacked 0.5u/10u devices on vbp |
| novica_comparator | double-tail clocked comparator with a hold latch and an output stage on vddd |
| novica_lsup | 1.2 V to 3.3 V cross-coupled level shifter |
| novica_gateload | the devices of one column on the shared lines, at their operating point, with the eq current and CMFB refresh |
| novica_trim | `rtl/novica_trim.sv`, wait counter, bit sequencer and 6-bit SAR register |

## Benches

The benches are plain ngspice decks in `benches/`. Each drives its inputs through a source impedance with real
edges, loads each output with a 1 pF cap_cmim, and the transient ones start from zero supply. `signoff` supplies
the models, corners and mismatch samples.

| Bench | What it runs | Figures |
|---|---|---|
| chain | bias cell, one column, seven gate loads and the trim logic through d_cosim, power-up, trim and four frames (zero, +full scale, -full scale, zero); the group's rails run from the bias cell with the column at the far end | offset_mv, trim_done_us, error_pct, power_uw, trim_code, code_at_rail, cm_strobe1_mv to cm_strobe6_mv, cm_frame1_mv, vcm_strobe1_v, line deviations at the first strobe |
| settle | one column with forced code, 0.5 V differential steps of both signs | error_pct, gain_error_pct, casc_min_ua |
| stability | .ac loop gain in reset and amplify, and of the common-mode loop with the CMFB held in share | pm_diff_deg, pm_cm_deg, out_cm_error_mv |
| noise | .noise in reset and amplify at 85 C, estimate from three variances | noise_uv and its parts, rhigh_noise_ratio |
| xtalk | two columns and six gate loads, victim at half scale, aggressor stepping full scale both ways | shift_mv |
| startup | bias cell and eight gate loads from zero supply, supply ramp of 1 us or 100 us, iref before or after the supply | settle_us, the final line voltages |
| drift | one column with forced code and a fixed pair offset; the best code at 0 C run at 85 C, and the reverse | offset_moved_mv, code_cold, code_hot, offset_warmed_mv, offset_cooled_mv |
| ota_gain | the OTA alone with its bias cell, DC paths open above 0.1 Hz (signoff/novica_ota.toml) | dc_gain_db, out_cm_error_mv |
| cmfb_cm | the CMFB alone, outputs 50 mV above or below vcm for 60 lines (signoff/novica_cmfb.toml) | cm_gain |
| caparray_ratio | the capacitor array alone, .ac at 100 kHz (signoff/novica_caparray.toml) | ratio, cs_p_ff, cf_p_ff, cs_n_ff, cf_n_ff |

The offset is the settled differential output of a frame with equal reset and signal levels, divided by 4,
and the chain bench reports the worse of its two zero frames. The noise estimate adds three variances: the
differential voltage across the two Cs in reset from f0 = 1/(2 pi dt) upward, with dt = 3.1 us between the
reset sample and the ADC sample, the amplify-phase output noise from f0 upward divided by 16, and the OTA's
input-referred noise below f0, read in the reset phase, divided by 16. The noise bench gives no figure when either operating point's
output common mode is more than 20 mV from vcm, or when rhigh does not make its thermal noise.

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

## Open items

Every row of the specification that is not met, and every part not yet built, is listed in `signoff/pending`,
which `make test` prints. Not built yet are the drawn OTA, CMFB and capacitor array with their extracted runs,
the error model, the logic's bench and flow, the four planted faults, the corner crossings and the datasheet.
The stretch goal for power is missed (47.6 uW against 25 uW), and a chain run takes 3.6 minutes alone at
ss_cold against an aim of 2. The design review is kept in `doc/design_review.rst` and the design failures met so far
in `doc/design_notes.rst`.
