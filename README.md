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

RESULTS_TABLE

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

OPERATION_AND_FILES
