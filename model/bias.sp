NOVICA model: local bias cell alone, its lines against each device's current
.include @HEADER@
.include @NETLIST@

.param iref_value=1u

* supply and global bias current
Vsup vdd 0 {vdd}
Iref vdd iref {iref_value}
Rref vdd iref 20meg
Cref vdd iref 0.5p
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias

* injection across each device, one at a time
@INJECTORS@

.control
* ngspice's default pivot tolerance for a plain operating point
option pivtol=1e-13
@RUNS@
quit
.endc
.end
