Design notes
============

Each entry records a design failure met while building the channel, with its cause and the fix that was
made. Figures come from schematic simulations, and each names the bench that showed it.

Cascode cut-off in slew
-----------------------

With the plan's currents (top sources 2.8 uA, sinks 5.1 uA) an NMOS cascode fell to 0.17 uA during a 50 ns
input edge at trim code 111111 in the OTA's own slew bench. The CMFB fingers and the tail node take current
away during the edge, which the plan's budget did not count. The top sources were raised to 3.2 uA and the
sinks to 5.5 uA a side. The settle bench now reports at least 0.36 uA at code 111111 and 0.52 uA at code
100000 at every corner.

Comparator offset
-----------------

The first comparator, a latch with a clocked tail, showed about 8.5 mV of input offset sigma over mismatch
seeds, because the latch's NMOS mismatch reached the input undivided. It was replaced by a double-tail design
with a 12u/2u PMOS preamplifier pair ahead of the latch, which gives 1.55 mV sigma at tt over 16 seeds.

Bias cell current
-----------------

The vcm buffer needs about 8 uA to absorb the 2.4 uA that 16 outputs can push into vcm during eq while
staying within about 30 mV, and the vbn and vbp followers add 3 uA. The group therefore draws 15 to 17 uA
against a budget of about 8 uA. A column with its share of the bias cell still draws about 42 uW at tt
(chain bench), against the specification's 60 uW.

vcm after power-up
------------------

vcm settles within 1 us after a 2.4 uA load step, but takes 8.4 to 9.9 us to settle after the supply ramp,
because the OTAs pull vcm through the eq switches while the gate lines come up. The trim's 15 us wait covers
this, and the chain bench prints vcm at the first strobe (vcm_strobe1_v). It is kept as an open point of the
bias cell.

Chain bench run time
--------------------

The first chain runs took 7.4 minutes at tt and 19.4 minutes at ss_cold, far over the 2 minutes planned. An
operation count of a 10 us run at ss_cold showed 148 s of its 241 s in matrix factorisation. At 0 C the
sparse solver rejected pivots below its absolute pivot tolerance of 1e-13, which leakage-sized conductances
reach, and each rejection forced a new ordering. Half of the remaining time went into the seven gate loads,
which repeated every finger of the OTA (43 devices each). The pivot tolerance was set to 1e-20 in the
configuration's options, and each gate load now merges parallel fingers into one device of the same total
width and keeps only what loads the shared lines (17 devices). The chain run at ss_cold now takes 5.0 minutes.
The logic clock is stopped 1 us after the latest end of the search, because every clock event forces the
analog solver to a new time point (see also Logic clock of the chain bench).

Trim code bit order
-------------------

Icarus hands a multi-bit port to d_cosim with its most significant bit first. The first chain deck listed the
code bits from bit 0, which would have fed the trim DAC a bit-reversed code. The A-device now lists code[5]
first.

Clock thresholds of the input bridge
------------------------------------

With different in_low and in_high levels on the adc_bridge, the logic clock passes through the unknown state
on every edge and the logic counts each edge twice, so done came after 136.5 clocks instead of 273. Both
levels are set to half of vddd.

Inputs ahead of the supply
--------------------------

The first chain deck held the pixel and reference lines at 1.75 V from time zero while the supply ramped from
zero, which forward-biased the input TGs' junctions (86 uA from vinp at the first time point). The lines now
ramp up with the supply.

Supply decoupling in the settle bench
-------------------------------------

At ff_cold with the code forced to 000000, the settle bench stopped with "timestep too small" during the
supply ramp. A 100 pF decoupling capacitor on each bench supply removes the stop.

Amplify-phase operating point at ss_cold
----------------------------------------

In the full run ``signoff run signoff/novica.toml`` (schematic), the stability bench at ss_cold gave no
margins: its second operating point, with the reset TGs open and Cr across Cc, failed gmin and source
stepping, and the transient fallback left the output common mode 445 mV below vcm. The cause was the pivot
tolerance of 1e-20 that the configuration sets for the chain transient's speed. The stability bench sets
ngspice's default of 1e-13 in its own control block; at ss_cold both operating points then sit 5.7 mV from
vcm, with 91.5 degrees of differential and 88.2 degrees of common-mode margin.

Chain run with the search bypassed
----------------------------------

In the same full run, every chain run with trim_bypass = 1 gave no figure, because the post script asked for
the common mode at the six strobes that a bypassed search never makes. The bench now prints trim_bypassed,
and the post script leaves out the strobe figures only when it reads 1.

Low band of the noise estimate
------------------------------

The second full run (``signoff run signoff/novica.toml``, schematic) gave 273.9 uV of noise at tt and 157 to
166 uV at the other corners, and at tt 227.6 uV of it came from the OTA's noise below f0. The OTA's
input-referred density was read in the amplify phase, where the summing nodes reach DC only through the
bench's 1 GH inductors; these resonate with Cf and Cc near 4.5 Hz, inside the band from 1 Hz to f0, and at tt
a sweep point fell on the peak (1.25 mV per root hertz). The density is now read in the reset phase, where
the closed reset TGs hold the OTA in unity feedback, and it falls as a flicker spectrum from 11.9 uV per root
hertz at 1 Hz. In ``signoff sim signoff/novica.toml noise --corner tt,ss_hot,ss_cold,ff_cold --at temp=85``
the estimate is 146.6 to 159.5 uV, of which the low band gives 8.1 to 8.7 uV.

Trim DAC missing from the gate load
-----------------------------------

A read of the netlists showed that novica_gateload stood in for each neighbour's trim DAC with one 0.8 um by
2 um device a side, while novica_trimdac puts 63 unit fingers in six-high stacks, 1890 um2 of gate, on vbp.
The chain and crosstalk benches therefore saw the vbp line of the group far lighter than it is, although the
sizing of the vbp filter counted eight DACs. The gate load now carries the DAC's stacks at the reset code
100000 (32 units into fp, 31 into fn). ``signoff sim signoff/novica.toml chain --corner ss_cold --samples 0``
(schematic) then gives vbp within 0.006 mV of its final value at the first strobe, code 31, offset -0.040 mV
and function error 0.062 %, and the crosstalk bench at ss_cold 0.013 mV.

Lines ahead of the supply in the crosstalk bench
------------------------------------------------

The crosstalk bench still held its pixel and reference lines at 1.75 V from time zero, the fault recorded
above for the chain bench. Its lines now ramp up with the supply.

Bench released before vcm had settled
-------------------------------------

With the DAC stacks in the gate loads, the third full run (``signoff run signoff/novica.toml``, schematic)
gave a gain error of -0.118 % and a lowest NMOS cascode current of 0.29 uA in the settle bench at ss_cold.
That bench dropped eq at 8 us, while vcm, still rising after the supply ramp, was 0.26 V low; Cc and Cr were
preset to the wrong level and the output common mode sat 175 mV below vcm at the step. The product cannot
do this, since the logic holds eq for 15 us after rst_n and rst_n follows the supply and iref. The settle,
drift and crosstalk benches now drop eq at 18 or 19 us, and their frames follow 10 us later. In
``signoff sim signoff/novica.toml settle --corner ss_cold --samples 0`` the output common mode is 3.1 mV
from vcm at the step, the gain error -0.042 % and the lowest cascode current 0.53 uA. The same full run
also stopped the crosstalk bench at ff_cold with "timestep too small" in the supply ramp; it now has the
settle bench's 100 pF supply decoupling.

Drift bench run time
--------------------

The drift bench searched each trim code with a full power-up transient for every trial, 18 transients of
24.7 us a run, and its six runs took about 14 minutes of CI at the end of the full run. The search now
changes the forced code between frames of one transient. A first transient runs codes 16 and 48 (and 16
again as a check), a straight line through them gives the centre code, and a second transient runs the centre
and its two neighbours, moving by two codes until the offset changes sign between them (at most four trials).
A run then needs five to seven transients of 24.7 to 34.7 us. ``signoff sim signoff/novica.toml drift
--corner tt --at vos=3.4m`` (schematic) gives the same codes as the old search (21 at 0 C, 23 at 85 C) and the
same offsets within 0.03 uV, with a repeated frame 0.008 uV from the first, in 2.6 minutes.

Redirection in ngspice control blocks
-------------------------------------

In a control block, ``let a = b > c`` is read as ``let a = b`` with its output redirected to a file named
``c``. The first start-up bench wrote a file named 0.01 and gave settling times that ignored the band. The
control blocks of the start-up and drift benches use ``gt``, ``lt``, ``ge`` and ``le`` throughout, and
tests/test_startup_measures.py checks the settling time on lines of known decay.

Clock coupling into vctl
------------------------

The first CMFB layout ran the vctl strap beside the share gate strap, 1.5 fF apart, which gave 12 mV of
offset on vctl and a common-mode transfer of 0.67 and 1.15 for the two signs in ``signoff run
signoff/novica_cmfb.toml``. Charge coupled from a clock onto vctl or a Cr top plate is divided by Cr
(50 fF), not by the vctl node. Gate tracks now run next to their own device row, static tracks sit on both
sides of vctl and of the Cr top plates, and the drains of XSCP and XSCN face XRBP and XRBN.

Common-mode transfer of the drawn CMFB
--------------------------------------

In steady state the CMFB moves vctl by Cr/(Cr + Cp) of the output common-mode error, where Cp is the
capacitance on each Cr top plate other than Cr itself. Switch junctions and overlaps give about 1.4 fF, the
cmim top plate and its TopMetal1 tie about 1.1 fF and the wiring about 1 fF, and the share TGs inject a charge
that follows the output level. The transfer reads 0.92 to 0.98 on the extracted layout and 0.92 to 1.03 on the
schematic, so the block's own row accepts 0.85 to 1.05. A transfer of 0.92 lowers the common-mode loop gain by
about 8 %, which the common-mode phase margin row covers.

Layout details of the kit's PCells
----------------------------------

- An ntap1 inside ThickGateOx fails NW.e1, which needs 0.62 um of NWell around the tie, while the PCell draws
  0.24 um. The OTA and CMFB scripts draw the NWell 0.62 um past every ntap1.
- The cmim PCell draws its TopMetal1 plate 0.275 um inside the MIM at 8.11 um and 0.34 um at 5.72 um, and not
  symmetrically. A tab drawn from the nominal edge left a notch (TM1.b) and an open top plate. The scripts
  draw to the plate's own bounding box.
- The centre of a 12.855 um unit lies off the 5 nm grid. The capacitor array script snaps every coordinate,
  and a via's centre before its size.
- M3.d and M4.d require 0.144 um2 pads in via stacks.
- Magic extracts each finger as its own device, and netgen merges them against the schematic's ng. The OTA's
  fingers were set to the drawn rows (ng of 2 or 4 with total W and L kept).

Operating point of the OTA gain bench
-------------------------------------

The first OTA gain bench set vctl with a common-mode servo of gain 100 and no limit. At ss_cold the operating
point failed after gmin and source stepping, because the servo drove vctl far past the rails during the
search. The servo's output is now limited to 0.5 V around vbn (a tanh), and every corner converges.

Group rails in the chain and crosstalk benches
----------------------------------------------

The chain and crosstalk benches tied every column's vdd and vss to one node, so the shared source return
between neighbours was absent. The chain bench now runs the group's supply and ground from the bias cell
along the columns through 6 ohm a column pitch (a 2 um Metal3 line at 0.103 ohm/sq over about 120 um), with
the column under test at the far end. With the same rails in the crosstalk bench, the aggressor next to the
victim, ngspice stopped with "timestep too small" 3 ns into the fall of trim_en, naming the group's supply
node, at tt, ss_cold and ff_cold (ss_hot ran, with a shift of 0.0055 mV). These did not remove the stop: pivot
tolerances of 1e-16, 1e-15 and 1e-14, the KLU solver, trapezoidal integration, gmin of 1e-10, rshunt of
1e12 ohm, itl4 of 60, a 50 ns edge, no supply decoupling, 0.5 pF between the rails at each column, the kit
buffers on the victim's ground, 0 V current probes in the supplies, 1 kOhm and 5 fF ahead of the kit buffers,
and rails of 0.5 and 0.12 ohm a pitch. Rails of 0.1 ohm ran at tt (0.0152 mV), and a pivot tolerance of
1e-13 ran past the fall but took over 15 minutes where the bench takes 3.4. The crosstalk bench therefore
still has one supply node, and its shared returns are listed as open in signoff/pending.

Chain run time with seven gate loads
------------------------------------

A chain run took 6 to 8 minutes at ss_cold when eight runs shared the cores, and the 44 chain runs of a full
run held CI well over its 30-minute aim. Two settings were tried first. A maximum time step of 20 ns instead of
5 ns cut the time points from 30063 to 23920 and the CPU time by 17 % at ss_cold, but the Icarus shim of
d_cosim then stopped with "time reversal" when ngspice rejected a step. The KLU solver was slower than the
default one. The seven neighbours' gate loads, a third of the chain's transistors, are now one instance of
novica_gateload with columns = 7, in which every transistor repeats its fingers seven times and every
capacitor has seven times the area. The node voltages of seven identical loads in parallel are those of one
such load. Mismatch is drawn once for the instance, over seven times the area, and each capacitor's
perimeter grows by the square root of seven rather than seven, about 0.5 % less fringe. In the chain bench it sits on the rail tap of the neighbours' mean position, the fourth, so the
column at the far end sees the same return drop as with seven taps. The settle, drift, crosstalk and start-up
benches use the same form.

Measures in a control block of the settle bench
-----------------------------------------------

The settle bench was to write its step with wrdata from a control block, with the transient started there.
In batch mode ngspice then evaluated the deck's measures twice, and the second pass failed on every measure
given by param, so the bench gave no figure. A par() measure also needs its ``pa_`` nodes saved, which .save in
the deck does not do for a transient started from a control block. The bench keeps its .tran line and prints
the step as a .print table in its log, which the datasheet's plot script reads. ngspice splits that table into
blocks of four columns, each with its own header, and the reader joins them on the point index.

Trim logic bench in Icarus
--------------------------

Icarus 13 refused automatic variables inside an always block ("sorry: Overriding the default variable lifetime
is not yet supported"), so the bench declares its variables at module level. A reset declared as
``logic rst_n = 1'b0`` gave no falling edge at time zero, so the asynchronous reset never acted and every
output stayed unknown until the first clock. The bench leaves rst_n unknown at time zero and then drives it
low.

Hold repair in the logic flow
-----------------------------

A clock uncertainty of 0.5 ns given without -setup or -hold applies to hold as well, and the flow put in about
30 hold delay cells for a 100 ns clock. The constraint now gives 0.5 ns for setup and 0.05 ns for hold, with a
hold margin of 0.1 ns in the flow, and three delay cells remain.

Two releases of the cell Liberty
--------------------------------

The ORFS platform's copy of the sg13g2_stdcell Liberty is an older release than the kit's in libs.ref, and the
two name their cell footprints differently, while the platform matches cells by footprint. The flow takes its
typical, slow and fast Liberty from the kit alone, so that every corner comes from one release.

Trim DAC step
-------------

The error model's run of the OTA and trim DAC at tt (``signoff sim signoff/novica.toml model --corner tt``)
read a unit current of 6.7 nA, where the DAC's comments gave 9.2 nA, so a code moved the OTA's offset by
0.34 mV and the six bits spanned 21.3 mV instead of the 0.5 mV steps over plus or minus 16 mV that the
design asks for. The current of these narrow fingers does not follow their width: fingers of 0.75u gave
9.2 nA and 0.47 mV, 1.39 times the current of 0.5u rather than 1.5, and 0.8u gives 9.8 nA, a step of
0.495 mV and a range of 31.2 mV at tt.
The 63 fingers of six-high stacks now put 3024 um2 of gate on vbp, which the gate load carries too, and the
bias start-up at ss_cold with the 1 us supply ramp grew from 8.5 us to 11.1 us (bias_startup, at most 15 us).

Flow under a parallel make
--------------------------

The flow passed when run alone, but in the full run of ``.ci/run`` it stopped at once with "No rule to make
target .../2_1_floorplan.sdc". ``make test`` runs the configurations with ``make -j``, and the parent's job
server reached the flow's own make through MAKEFLAGS, so the flow's steps ran in parallel and the floorplan
asked for an SDC that synthesis had not yet written. ``flow/run_flow.sh`` now starts the flow's make without
MAKEFLAGS, MFLAGS and MAKELEVEL, and a flow started from ``make -j 4 -O`` ran through.

Layout runs that start together
-------------------------------

In a full run of ``.ci/run`` the planted fault of the capacitor array failed in its build, which signoff
counts as no catch. Its ``make layout`` had started beside the OTA fault's, and the kit's PCell library stopped
with "No such file or directory" for SVaricap_code.py. The library writes each module that it loads to one
fixed name in TMPDIR and deletes it after loading, so two KLayout runs that start together can delete each
other's module. Each drawing run now gets a TMPDIR of its own, and the kit's KLayout path is set for the
drawing runs alone instead of for every tool that make starts.

Layout rule script as a bench
-----------------------------

signoff first refused the LU.b and wide-line spacing script as a command bench, because the bench named no
cell and its command never read the netlist. Given ``no_corners``, as the logic's benches are, the same
command runs once as the bench rules of ``signoff/novica.toml`` and its figures are judged by the project's
rows layout_lu_b and layout_wide_space.

Logic clock of the chain bench
------------------------------

A chain run took 484 s at tt (``signoff sim signoff/novica.toml chain --corner tt --samples 0``, one run
with one other beside it on the 8 cores, 2026-12-26), and the 44 chain runs hold CI over its 30-minute aim.
An operation count of the first 10 us showed 7751 time points, about 77 for each period of the logic clock: the clock is a pulse source with 5 ns
edges, and each of its four corners a period is a breakpoint after which ngspice cuts the step to a tenth of
the edge and lets it grow again. Two clocks without analog breakpoints were tried, and both were dropped
because the Icarus shim of d_cosim cannot go back in time.

- A d_osc digital oscillator queues its edges ahead of the analog solver, which handles them before the step
  that they fall in. When that step was rejected and redone shorter, the shim saw time go back ("time
  reversal (2.295e-05->2.294913404e-05) in Icarus Shim VPI", at tt) and signoff failed the run, although its
  figures matched.
- A sine between 0 and vddd through the same input bridge, crossing mid-supply at 52.5 ns and every 100 ns
  after, sets no breakpoints. The run took 334 s at tt alone, and 372 s at ss_cold and 210 s with the search
  bypassed side by side, with the same code, done 1.2 ns later, the zero frames within 0.02 uV at the output
  and the function error at 0.0536 % against 0.0551 %, and ``make crossings`` ran with it at four corners. In
  the next full run the chain run at tt, sample 8, reported "time reversal (2.4955069e-05->2.495506727e-05)", 2.5 ns after a clock crossing
  that fell 2.5 ns after the end of phi2's fall, where the solver takes its smallest steps.

With the pulse, each crossing falls inside an edge whose steps are already cut by its breakpoints, and the
shim had not stopped in any chain run of a full run or of ``make mismatch``, so the chain bench kept the
pulse clock and its stop after the search until the profile below found what sends Icarus back in time. In the sine's one run at tt, a maximum step of 20 ns cut the time
points from 22551 to 15786 and the time by a further 19 %, and a transient tolerance factor of 3 instead of
the 1 that ngspice sets for XSPICE devices saved as much; a factor of 7, tried with the pulse clock, stopped
with "timestep too small" in the supply ramp. The chain's run time stays open in signoff/pending.

Steps of the CMFB and crosstalk benches
---------------------------------------

The CMFB bench runs 60 lines, 320 us, with a largest step of 5 ns, and its 8 runs and the 8 of its planted
fault took about 20 CPU minutes of a full run. With steps of up to 20 ns, as the settle bench uses,
the transfer at tt read 0.95716 and 0.93257 for outputs 50 mV above and below vcm against 0.95731 and 0.93295,
and a run took 58 s instead of 116 s (``signoff sim signoff/novica_cmfb.toml cmfb_cm --corner tt``,
2026-12-26); the bench now uses 20 ns. The same change in the crosstalk bench halved its time but moved its
figure at tt from 0.0150 to 0.0078 mV, which shows that a shift of some 10 uV is close to what the solver
resolves at a relative tolerance of 1e-4 on a 1 V output; the crosstalk bench keeps 5 ns, and its figure is
read as a bound well under the limit of 0.2 mV rather than as a measured coupling.

Profile of a chain run
----------------------

A chain run of the deck at 977cd4e was profiled at ss_cold, with the extracted OTA, CMFB and capacitor array,
by running the deck of its ``signoff sim`` folder in ngspice with ``stop when time > T`` at each phase
boundary and ``rusage all`` before each ``resume`` (2026-12-26, one run with others beside it on 8 cores, so
the seconds are a share of 214 s and the iterations are the figure to compare).

.. list-table::
   :header-rows: 1

   * - Phase
     - Time
     - Accepted points
     - Rejected points
     - Iterations
     - Seconds
   * - power-up
     - 0 to 2 us
     - 1768
     - 470
     - 6700
     - 14.8
   * - wait, 150 clocks
     - 2 to 17 us
     - 9423
     - 1329
     - 25148
     - 60.7
   * - six bit cycles
     - 17 to 29 us
     - 11457
     - 2723
     - 39157
     - 83.3
   * - end of the search
     - 29 to 30 us
     - 820
     - 169
     - 2571
     - 6.4
   * - four frames
     - 30 to 50 us
     - 6751
     - 975
     - 19645
     - 48.7
   * - whole run
     - 0 to 50 us
     - 30219
     - 5666
     - 93221
     - 213.8

Matrix loads took 80 % of the time, at about 2.2 ms an iteration for some 400 PSP transistors, so the cost
follows the number of iterations. The breakpoints came from the pulse clock (four corners in each of its 310
periods, 1240 in all), the line phases (112), the pixel lines, supplies, iref and rst_n (about 20) and the
output bridges of the logic (two at each of about 40 output changes). After every breakpoint ngspice cuts the
order to one and restarts from a step of 20 to 100 ps that doubles back to the 5 ns cap, so each clock corner
cost about ten points: a 100 ns period took 59 points in the wait, when nothing but the counter moves, and
the clock alone accounted for some 40 % of the points. Between edges the steps sat at the 5 ns cap that a
TSTEP of 5 ns sets, and ngspice had lowered the truncation tolerance (trtol) from 7 to 1 because XSPICE
devices are present.

The time reversal in the Icarus shim was traced with a small deck of a toggle flip-flop or a counter in
d_cosim beside a diode clipper that makes the solver reject some 2800 steps. Input events that change no
output never sent Icarus back (0 reversals with a counter whose output stays put, for a pulse clock and for a
sine), while a toggling output gave 7 reversals with a pulse clock and 51 with a sine. When the logic
changes an output more than its delay (1 ns) before the end of the step that carried the clock edge, d_cosim
cuts the step short so that ngspice sees the output, and when the solver rejects that shorter step and
retries with a shorter one still, Icarus is already past its end. With the output delay at or above the
largest step no step is ever cut, and the same toy decks gave no reversal.

Chain step control
------------------

The chain deck now clocks the logic with a 10 MHz sine through the same 1 kOhm and 5 fF, delays the logic's
outputs by 1 ns more than the largest step (5 ns), and raises the truncation tolerance that ngspice sets for
XSPICE devices from 1 to 3 (``set xtrtol=3``). These were first run at ss_cold on the deck of one ``signoff
sim`` folder (2026-12-26, four or five runs together on 8 cores, with other runs beside them). The reference
ran in the batch of the sine-clock decks at trtol 1 and 3 and the 10 ns cap (245 s) and again in the batch of
the trapezoidal decks (256 s). The pulse deck at trtol 3 and the decks at trtol 5 and 7 ran in a batch without
it, so their ratios are taken against 245 s and carry the spread of the load; the iteration counts, where
given, do not depend on it.

.. list-table::
   :header-rows: 1

   * - Deck
     - Points
     - Analysis time
     - Result
   * - 977cd4e: pulse clock, 5 ns cap, trtol 1
     - 30308
     - 245 s and 256 s
     - reference
   * - pulse clock, trtol 3
     - 25147
     - 189 s
     - 0.77 of the reference
   * - sine clock, output delay 5 ns
     - 21505
     - 200 s
     - 0.82
   * - sine clock, 10 ns cap and delay
     - 21710
     - 217 s
     - 0.89
   * - sine clock, output delay 5 ns, trtol 3
     - 16069
     - 173 s
     - 0.71
   * - sine clock, output delay 5 ns, trtol 7
     - 14464
     - 125.6 s
     - 0.49 (47886 iterations against 93221), but see below
   * - sine clock, trtol 7, 10 ns or 20 ns cap and delay
     - 11472, 11701
     - 143 s, 125 s
     - 4661 and 5115 rejected steps against 1904; 52713 and 55703 iterations
   * - sine clock, trtol 5 or 7, trapezoidal
     - 13607, 13137
     - 121 s, 117 s
     - trapezoidal with a 10 ns or 20 ns cap stopped with "timestep too small" in the supply ramp
   * - pulse clock, 20 ns cap, output delay 20 ns
     - none
     - none
     - "timestep too small" at 18.98 us, trouble with node vss_1, when an output changed 20 ns after the
       edge, far into a long step; a 20 ns cap with a 5 ns delay and a 5 ns cap with a 20 ns delay ran

The profile of the deck at trtol 7 gives 688, 3456, 4794, 327 and 5228 accepted points for the five phases
above and 47886 iterations in all, with the 5 ns cap binding in the wait, in the integration of each bit and
in the frames. A larger cap traded points for rejected steps: a 20 ns cap cut each frame to 1000 points and
raised its rejections from 120 to 440, for no net gain. A raised Newton limit (itl4 25) changed neither deck,
so the rejections are truncation-error rejections.

Trtol 7 did not hold at every corner and sample. Run at the four corners with 8 samples each, three of the
first 18 runs stopped with "timestep too small": ss_cold sample 1 at 0.35 us and ss_hot sample 6 at 0.48 us
in the supply ramp, and tt sample 6 at 17.26 us, as the wait ended. With an output delay of exactly the
largest step, tt sample 4 had also stopped so at 29.26 us, as the search ended, and ran with a delay of 6 ns,
or with trtol 5 or 3. The deck therefore keeps trtol 3 and the 6 ns delay.

The deck as kept ran at the four corners with 8 samples, bypassed at tt with 8 samples and at the four
corners without mismatch, the 44 runs of a full run, on the same extracted netlists as the deck at 977cd4e
(``signoff sim signoff/novica.toml chain``, 2026-12-26, six runs at a time on six cores). Every run ran to
its end, every search ended on the same code as with the deck at 977cd4e, about 6 ns later, the offsets of
both zero frames moved by at most 0.00010 mV and the frame errors by at most 0.0021 % of full scale. The
runs' analysis time summed to 5004 s against 9305 s for the deck at 977cd4e, which ran earlier at another
load. Side by side at ss_cold, each run on a core of its own at the same time, the deck at 977cd4e took
184.6 s and 180.4 s (93349 iterations, 30308 points, 5643 rejected) and the new deck 107.6 s and 108.3 s
(54700 iterations, 16056 points, 2586 rejected), 0.59 of the time, short of the half that was aimed at
(signoff/pending, chain_half_cost).

Steps of the crosstalk and drift benches
----------------------------------------

Neither bench has XSPICE devices, so both already run at trtol 7 and without clock breakpoints; only the step
cap was left to try. The crosstalk bench with a 20 ns cap (``.tran 5n 40u 0 20n``, ``signoff sim
signoff/novica.toml xtalk`` at the four corners, side by side with the deck at 977cd4e, 2026-12-26) stopped
at ss_cold with "timestep too small" at 0.71 us, trouble with node vdd, and moved shift_mv from 0.015,
0.00875 and 0.021175 mV to 0.00775, 0.0055 and 0.0095 mV at tt, ss_hot and ff_cold, so it keeps its 5 ns
cap. The drift bench with a 100 ns cap on its 20 ns TSTEP stopped with "timestep too small" at
24.95 us at tt, trouble with node vdd, at the code change late in a frame, so it keeps its 20 ns. A drift run
takes about 90 s at tt.

Rule script on a layout without its layers
------------------------------------------

``layout/rules.py`` printed zero violations for a GDS that held none of the layers it measures, and it would
have done the same for a layer number that no longer matched the kit, because each layer was a number in the
script and a missing layer became an empty region. Each layer is now named as in the kit's ``sg13g2.lyp`` and
looked up there. An unknown name, a missing or garbled table, or a GDS without Activ and without any of Metal1
to TopMetal2 stops the script with a message (tests/test_rules.py). The figures on the drawn blocks did not
change.

Reset and bypass timed as data
------------------------------

rst_n and bypass shared the input delay of comp, so the flow timed them against clk. The reported setup slack
at the slow corner (78.011 ns) was the recovery check of rst_n, and the flow placed a delay cell on each of
them to meet removal and hold against a minimum input delay of 0. Neither input has such a relation to clk.
rst_n is released by the power-up sequence, and only count[0] changes on the first clock after the release.
bypass is static through the trim. Both now have false paths. The worst setup path is now comp to code[3]
(78.396 ns slow, 79.049 ns fast), and the hold slacks are unchanged (0.3458 and 0.119 ns), from ``signoff sim
signoff/novica.toml flow`` on 2026-12-26.

Check reports that print nothing when clean
-------------------------------------------

``report_check_types -violators`` and ``check_setup -unconstrained_endpoints`` print nothing when nothing is
wrong, so a report that never ran would read as clean. ``flow/report_corner.tcl`` puts a section line before
each report, and ``flow/flow_report.py`` fails unless every section is present and parsed and each limit's
worst pin agrees with the violator list. The kit Liberty sets the limits (a transition of 2.5074 ns, 0.3 pF
and a fanout of 8 at both corners). The worst fanout pin drives exactly 8.

No-fill layers over the OTA and the array
-----------------------------------------

The kit's Magic input reads the Activ and GatPoly no-fill layers (1/23 and 5/23) as obstructions in the active
and poly planes and paints them over the devices, so the OTA's input gates split into one net per finger and
LVS failed (23 pmos in the layout against 7). These layers stay off the OTA; Activ and GatPoly fill must keep
1 um and 1.1 um from any NWell (AFil.d, GFil.e), so none can land inside the input pair's ring anyway. The
array has no devices under its box and keeps both. Magic also reads the metal no-fill layers (8/23 to 67/23,
126/23, 134/23) as obstructions, and the capacitance of the wires beneath them mostly disappears from the
extraction: the OTA's inp read 9.5 fF instead of 23.2 fF, the array's cinp to vss 13.8 fF instead of 31.0 fF,
and with the top-metal no-fill layers sump to vss 0.2 fF instead of 15.2 fF. NoMetFiller (160/0), which the
kit's filler scripts honour for Metal1 to TopMetal2, covers the input pair and the array instead. Magic reads
it as fill blockage in its comment plane, and the extracted netlist is the same with and without it.

Tie ring of the input pair
--------------------------

The input pair's row sits in an ntap ring on tail, the net of its well and bodies. The ntap1 cell's own well
encloses its active by only 0.24 um, below NW.e1 (0.62 um in thick oxide), and its Metal1 stopped 0.16 um short
at the ring's corners (M1.b). A 0.62 um NWell surrounds the ring, 1.3 um from the ptap (NW.f1) and 1.7 um from
the vdd well (NW.b1, NBL.d), and Metal1 joins at the corners.

Matched nets of the OTA
-----------------------

outp and outn differed by 6.12 % in extracted capacitance (19.659 and 20.900 fF) and inp and inn by 5.87 %
(10.570 and 9.967 fF). The output bands now hold outp and outn in opposite order, each Metal1 stub of a pair
runs on to its twin's track, and tail shields run on both sides of inp and inn. An input band without the
shields inside the ring gave 5.26 % (14.0 and 13.3 fF), and mirrored input runs across the whole block gave
23.2 fF each; running them side by side from the left edge gave 17.734 and 17.675 fF (0.333 %), and the
outputs read 22.590 and 22.489 fF (0.448 %), by ``benches/ota_cap_match.py`` in ``signoff run
signoff/novica_ota.toml`` (extracted, 2026-12-26).

Gain error with balanced inputs
-------------------------------

The settle bench steps vinp alone, which moves the summing nodes' common mode by about 0.19 V, and a
difference in their capacitance to ground turns that into a differential output. The earlier layout's extra
0.86 fF from inp (sumn) to vss added about +0.65 mV at the output and hid part of the static gain error. In an
edited-netlist check, 0.86 fF added to inp gave -0.036 % and added to inn -0.097 %, about 0.036 % a fF. With
the inputs balanced the settle bench at ss_hot reads -0.067 % against -0.037 % (``signoff sim
signoff/novica.toml settle --corner ss_hot``, extracted, 2026-12-26).

Pivots in the crosstalk decks
-----------------------------

With the OTA's input ring and matched tracks drawn, the first full run stopped the crosstalk bench at tt with
"timestep too small" at 19.0033 us, 3 ns into the fall of trim_en, trouble with node vdd and a step of
6.25e-21 s, and the error model's two-column deck lost its operating point at ss_cold (gmin and source
stepping failed, and ngspice fell back to a transient operating point). Both decks run with the pivot
tolerance of 1e-20 that the configuration sets for the chain's cold corners, so the sparse solver may take a
pivot of almost any size. Run again from the same run folders, the crosstalk deck ran to its end with a
relative pivot threshold of 1e-2 (shift_mv 0.014325 mV) and with the default pivot tolerance of 1e-13 (the same
figure), and the model's deck found its operating point with the threshold of 1e-2. Both decks now set
``.option pivrel=1e-2``. The same threshold did not help the chain's three stops at a truncation tolerance
of 7, which stopped at the same times with it. Whether it serves the crosstalk bench on the group's rails was
not tried.
