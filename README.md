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

The figures below come from the full run of `.ci/run` on a clean clone on 2026-12-25 (`signoff run
signoff/novica.toml`, SIGNOFF OPEN), over the four corners of the specification (tt at 3.3 V and 27 C; ss at
3.0 V and 85 C; ss at 3.0 V and 0 C; ff at 3.6 V and 0 C) and 8 mismatch samples where a row asks for them.
Each figure is the worst over the row's corners and samples. "Extracted" means that the bench simulated the
extracted netlists of the drawn OTA, CMFB and capacitor array, with every other block from its schematic;
signoff prints these rows as met on the schematic.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| offset_trimmed | -1 to 1 mV | -0.098 mV (all 32 from -0.098 to 0.024) | ff_cold, sample 5 | extracted |
| offset_untrimmed_sigma | none (stretch) | 0.623 mV sigma | tt, 8 samples, search bypassed | extracted |
| trim_time | at most 40 us | 29.26 us | ss_hot, sample 3 | extracted |
| power | at most 60 uW | 47.0 uW | tt | extracted |
| power_stretch | at most 25 uW (stretch) | 47.0 uW, missed | tt | extracted |
| function_typical | at most 1 % | 0.050 % | tt | extracted |
| function | at most 1 % | 0.074 % | ss_hot | extracted |
| crosstalk | -0.2 to 0.2 mV | 0.021 mV | ff_cold | extracted |
| settling | at most 0.1 % | 0.022 % | ss_hot | extracted |
| gain_error | none (stretch) | -0.040 to -0.028 % | all corners | extracted |
| phase_margin_differential | at least 60 deg | 90.4 deg | ff_cold | extracted |
| phase_margin_common_mode | at least 50 deg | 88.2 deg | ff_cold | extracted |
| noise | at most 300 uV | 158.1 uV | ff_cold at 85 C | extracted |
| offset_drift (the project's row) | -1 to 1 mV | -0.162 mV | tt, pair offset -3.4 mV | extracted |
| bias_startup (the project's row) | at most 15 us | 8.46 us (16 runs from 0 to 8.46) | ss_cold, 1 us ramp, iref first | schematic (bias cell and gate loads) |
| ota_dc_gain (signoff/novica_ota.toml) | at least 70 dB | 88.2 dB | ss_cold | extracted |
| cmfb_cm_gain (signoff/novica_cmfb.toml) | 0.85 to 1.05 | 0.916 (8 values to 0.984) | ff_cold, outputs 50 mV low | extracted |
| caparray_ratio (signoff/novica_caparray.toml) | 3.98 to 4.02 | 3.9991 | ff_cold | extracted |
| logic_routing and the four slack rows | no violations, slack at least 0 | not measured | | the flow script is not written yet |
| logic_bench, logic_reset | no failures, no unknown outputs | not measured | | the logic bench is not written yet |
| model_agreement, fpn_stretch | at most 0.03 %, at most 0.3 mV | not measured | | the model is not built yet |

In the 32 trimmed chain runs the search ends on codes 15 to 43, never on a rail, the output common mode sits
-19.0 to 22.3 mV from vcm at the strobes and -13.5 to 17.1 mV in the first frame, and vcm is 1.47 to 1.82 V
at the first strobe (vdd/2 at each corner's supply). The three drawn blocks pass DRC and LVS, and their planted
faults are caught: the CMFB's refresh capacitors returned to vcm move cmfb_cm_gain to -19.4 to 25.3, and the
OTA's tracks drawn 0.4 um wide fail the kit's DRC. Corner crossings, mismatch beyond CI and the runs of the
design review are recorded in `doc/corner_runs.rst` and `doc/design_review.rst`.

The rows not measured, the missed stretch goal and the parts not built yet are listed in `signoff/pending`.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim code model and Icarus Verilog's
`ivlng` bridge, Icarus Verilog, KLayout, Python 3 with numpy, scipy, pytest and the klayout module, and
`signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every failure
is on the pending list in `signoff/pending`.

```
make sim     # the chain bench at the typical corner, through signoff sim
make layout  # the drawn blocks into build/gds
make test    # the Python tests, the layout rules, then signoff run on every configuration in signoff/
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
| novica_gateload | the devices of one column on the shared lines, at their operating point, with the eq current and CMFB refresh; its parameter columns makes one instance stand for that many identical neighbours |
| novica_trim | `rtl/novica_trim.sv`, wait counter, bit sequencer and 6-bit SAR register |

## Layout

The OTA, the CMFB and the capacitor array are drawn by one short KLayout script each in `layout/`, which places
the kit's PCells (SG13_dev) and wires them by hand-placed straps. `make layout` writes `build/gds/CELL.gds`, and
each block has a configuration of kind analog of its own (`signoff/novica_ota.toml` and the others) for DRC,
LVS, extraction and one row on the block alone. `layout/plot.py` draws the pictures below from the GDS.

| Block | Size | Matching | Own row | Extracted wiring |
|---|---|---|---|---|
| novica_ota | 49.6 um x 54.7 um | input pair `D A B B A D` (each side two halves of four fingers), folding sinks in two rows `D c a b a b d D` over `D d b D a D c D`, cascodes `D P N N P D`, top sources and tail `D P N T T N P D` | ota_dc_gain at least 70 dB | 225.5 fF |
| novica_cmfb | 40.3 um x 11.3 um | the two halves mirrored about the centre, each cmim its own instance | cmfb_cm_gain 0.85 to 1.05 | 87.7 fF |
| novica_caparray | 110.2 um x 64.7 um | rows `P P p P P` and `N N n N N` (Cs of each side around its own Cf) inside a ring of dummy units on vss | caparray_ratio 3.98 to 4.02 | 178.0 fF |

Every part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and no space beside a wide
line is below the kit's wide-metal spacing, by `layout/rules.py` (`make rules`, run by `make test`). The
worst N+ area is 14.3 um from a tie, in the OTA.

![novica_ota](doc/novica_ota.png)

![novica_cmfb](doc/novica_cmfb.png)

![novica_caparray](doc/novica_caparray.png)

## Benches

The benches are plain ngspice decks in `benches/`. Each drives its inputs through a source impedance with real
edges, loads each output with a 1 pF cap_cmim, and the transient ones start from zero supply. `signoff` supplies
the models, corners and mismatch samples.

| Bench | What it runs | Figures |
|---|---|---|
| chain | bias cell, one column, the seven neighbours as gate loads and the trim logic through d_cosim, power-up, trim and four frames (zero, +full scale, -full scale, zero); the group's rails run from the bias cell with the column at the far end | offset_mv, trim_done_us, error_pct, power_uw, trim_code, code_at_rail, cm_strobe1_mv to cm_strobe6_mv, cm_frame1_mv, vcm_strobe1_v, line deviations at the first strobe |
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
which `make test` prints. Not built yet are the error model, the logic's bench and flow, the planted faults of
the model and of the logic, and the datasheet. The crosstalk bench does not yet carry the group's rails,
because ngspice stops at the fall of trim_en with them in place (design notes), and signoff will not run the
layout rule script as a bench, so `make rules` runs it instead. The stretch goal for power is missed, and
`.ci/run` took 25.2 and 31.0 minutes on 8 cores in two runs of the same checks, against an aim of 30, most
of it in the 44 chain runs. The
design review is kept in `doc/design_review.rst`, the design failures met so far in `doc/design_notes.rst`,
and the runs outside CI in `doc/corner_runs.rst`.
