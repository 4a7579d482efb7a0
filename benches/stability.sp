NOVICA stability: differential loop in reset and amplify, common-mode loop with the CMFB held in share
.include ../circuits/novica_bias.spice
.include ../circuits/novica_ota.spice
.include ../circuits/novica_cmfb.spice
.include ../circuits/novica_caparray.spice
.include ../circuits/novica_tgate.spice
.include ../circuits/novica_trimdac.spice
.include ../circuits/novica_comparator.spice

.param vdd=3.3 vddd=1.2 iref_value=1u vrst=1.75

* supplies and global bias current
Vsup vdd 0 {vdd}
Vsupd vddd 0 {vddd}
Iref vdd iref {iref_value}
Rref vdd iref 20meg
Cref vdd iref 0.5p
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias

* static switch controls, reset phase first (altered to amplify below)
Vrst rst 0 {vdd}
Vsample sample 0 {vdd}
Vhold hold 0 0
Veqo eqo 0 0
Vrefresh refresh 0 {vdd}
Vshare share 0 0
Vstrobe strobe_h 0 0

* trim code at mid-scale (100000)
Vcode_hi code_hi 0 {vdd}
Vcode_lo code_lo 0 0

* input lines through their source impedance
Vinp vinp_s 0 {vrst}
Vinn vinn_s 0 {vrst}
Rinp vinp_s vinp 10k
Rinn vinn_s vinn 10k
Cinp vinp 0 1p
Cinn vinn 0 1p

* column core, as wired in novica_column
Xtg_inp vinp cinp sample vdd 0 novica_tgate
Xtg_inn vinn cinn sample vdd 0 novica_tgate
Xtg_platep cinp vcm hold vdd 0 novica_tgate
Xtg_platen cinn vcm hold vdd 0 novica_tgate
Xtg_sump sump vcm hold vdd 0 novica_tgate
Xtg_sumn sumn vcm hold vdd 0 novica_tgate
Xtg_rstp sump outp rst vdd 0 novica_tgate
Xtg_rstn sumn outn rst vdd 0 novica_tgate
Xtg_eqp outp vcm eqo vdd 0 novica_tgate
Xtg_eqn outn vcm eqo vdd 0 novica_tgate
Xcaps cinp cinn sump sumn outp outn 0 novica_caparray
Xota vdd 0 sumn sump ota_outp ota_outn fp fn vctl vbp vbpc vbn vbnc novica_ota
Xcmfb vdd 0 outp outn vctl vcm vbn refresh share eqo novica_cmfb
Xdac vdd 0 vbp vbpc fp fn code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi
+ code_hi code_lo novica_trimdac
Xcomp vdd vddd 0 outp outn strobe_h comp novica_comparator
Cw_outp outp 0 25f
Cw_outn outn 0 25f

* ADC load
Xadc_p outp 0 cap_cmim w=25.7u l=25.7u
Xadc_n outn 0 cap_cmim w=25.7u l=25.7u

* loop break at the OTA outputs, series voltage and shunt current injection
Vbrk_p outp ota_outp dc 0 ac 1
Vbrk_n outn ota_outn dc 0 ac 1 180
Ibrk_p 0 outp dc 0 ac 0
Ibrk_n 0 outn dc 0 ac 0

* bench-only DC paths, open at every frequency measured
Lf_p sump outp 1G
Lf_n sumn outn 1G
Ecc_p ccp vctl vcm vbn 1
Ecc_n ccn vctl vcm vbn 1
Lcc_p outp ccp 1G
Lcc_n outn ccn 1G

.control
* the kit-wide pivot tolerance of 1e-20 speeds the chain transient but lets the amplify-phase operating
* point at ss_cold fall to a wrong solution, so this bench goes back to ngspice's default
option pivtol=1e-13
op
let supply = v(vdd)
set supply_v = "$&supply"
let out_cm_error_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
print out_cm_error_mv
set cm_reset = "$&out_cm_error_mv"

* differential loop, reset phase: voltage run, then current run
ac dec 20 1k 1g
let vx = v(outp)-v(outn)
let vy = v(ota_outp)-v(ota_outn)
let tv = -vy/vx
alter vbrk_p acmag=0
alter vbrk_n acmag=0
alter ibrk_p acmag=1
alter ibrk_n acmag=1
alter ibrk_n acphase=180
ac dec 20 1k 1g
let iv = i(vbrk_p)-i(vbrk_n)
let ti = iv/(2-iv)
let tl = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_reset when tmag=1 fall=1
meas ac ph_reset find tph at=$&ugf_reset
let pm_reset = 180+ph_reset
set pm_reset = "$&pm_reset"

* differential loop, amplify phase with Cr across Cc
alter vrst dc=0
alter vrefresh dc=0
alter vshare dc=$supply_v
alter vbrk_p acmag=1
alter vbrk_n acmag=1
alter ibrk_p acmag=0
alter ibrk_n acmag=0
op
let out_cm_error_amp = ((v(outp)+v(outn))/2 - v(vcm))*1000
set cm_amplify = "$&out_cm_error_amp"
ac dec 20 1k 1g
let vx = v(outp)-v(outn)
let vy = v(ota_outp)-v(ota_outn)
let tv = -vy/vx
alter vbrk_p acmag=0
alter vbrk_n acmag=0
alter ibrk_p acmag=1
alter ibrk_n acmag=1
ac dec 20 1k 1g
let iv = i(vbrk_p)-i(vbrk_n)
let ti = iv/(2-iv)
let tl = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_amplify when tmag=1 fall=1
meas ac ph_amplify find tph at=$&ugf_amplify
let pm_amplify = 180+ph_amplify
set pm_amplify = "$&pm_amplify"

* common-mode loop, amplify phase, CMFB held in share
alter vbrk_n acphase=0
alter ibrk_n acphase=0
alter vbrk_p acmag=1
alter vbrk_n acmag=1
alter ibrk_p acmag=0
alter ibrk_n acmag=0
ac dec 20 1k 1g
let vx = (v(outp)+v(outn))/2
let vy = (v(ota_outp)+v(ota_outn))/2
let tv = -vy/vx
alter vbrk_p acmag=0
alter vbrk_n acmag=0
alter ibrk_p acmag=1
alter ibrk_n acmag=1
ac dec 20 1k 1g
let iv = (i(vbrk_p)+i(vbrk_n))/2
let ti = iv/(1-iv)
let tl = (ac5.tv*ti-1)/(ac5.tv+ti+2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_cm when tmag=1 fall=1
meas ac ph_cm find tph at=$&ugf_cm
let pm_cm = 180+ph_cm

* report, with no margin when the operating point is off
let out_cm_error_amp_mv = $cm_amplify
let pm_reset_deg = $pm_reset
let pm_amplify_deg = $pm_amplify
print out_cm_error_amp_mv
print pm_reset_deg
print pm_amplify_deg
let worst_cm_error = max(abs($cm_reset), abs($cm_amplify))
if worst_cm_error <= 20
  let pm_diff_deg = min(pm_reset_deg, pm_amplify_deg)
  let pm_cm_deg = pm_cm
else
  echo "operating point off by more than 20 mV in common mode, no margin given"
  let pm_diff_deg = 0
  let pm_cm_deg = 0
end
print pm_diff_deg
print pm_cm_deg
.endc
.end
