NOVICA OTA open-loop differential gain with its own bias cell
.include ../circuits/novica_bias.spice
.include ../circuits/novica_ota.spice

.param vdd=3.3 iref_value=1u

* supply and bias current
Vsup vdd 0 {vdd}
Iref vdd iref {iref_value}
Rref vdd iref 20meg
Cref vdd iref 0.5p
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias

* amplifier with its output loads
Xota vdd 0 inp inn outp outn fp fn vctl vbp vbpc vbn vbnc novica_ota
Cload_p outp 0 1p
Cload_n outn 0 1p

* unity feedback for DC only: sensed outputs through 1 GH, inputs held by 1 F against the AC drive
Efb_p fbp 0 outp 0 1
Efb_n fbn 0 outn 0 1
Lfb_p fbp inn 1G
Lfb_n fbn inp 1G
Cin_p inp drvp 1
Cin_n inn drvn 1
Vdrv_p drvp 0 dc 0 ac 0.5
Vdrv_n drvn 0 dc 0 ac 0.5 180

* common-mode servo on vctl for DC only, vctl held to vbn at the measured frequency
* The servo's swing is limited to 0.5 V, because an unbounded one drives vctl far past the rails while the
* operating point is searched and stops it at ss_cold.
Ecm ctl 0 vol='v(vbn) + 0.5*tanh(200*((v(outp)+v(outn))/2 - v(vcm)))'
Lcm ctl vctl 1G
Ccm vctl vbn 1

.control
* ngspice's default pivot tolerance, since the 1e-20 of the channel benches can settle on a wrong operating point
option pivtol=1e-13
op
let out_cm_error_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
let vctl_shift_mv = (v(vctl) - v(vbn))*1000
print out_cm_error_mv
print vctl_shift_mv
set cm_error = "$&out_cm_error_mv"

* gain at 0.1 Hz, far below the output pole and far above the feedback paths
ac lin 1 0.1 0.1
let gain_db = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
let cm_error_mv = $cm_error
if abs(cm_error_mv) <= 20
  let dc_gain_db = gain_db
  print dc_gain_db
else
  echo "output common mode off by more than 20 mV, no gain given"
end
.endc
.end
