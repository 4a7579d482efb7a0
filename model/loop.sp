NOVICA model: differential loop gain in amplify and reset, OTA noise at its own input
.include @HEADER@
.include @NETLIST@

.param iref_value=1u vrst=1.75

* supplies and global bias current
Vsup vdd 0 {vdd}
Vsupd vddd 0 {vddd}
Iref vdd iref {iref_value}
Rref vdd iref 20meg
Cref vdd iref 0.5p
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias

* static switch controls, amplify phase first with Cr across Cc
Vrst rst 0 0
Vsample sample 0 {vdd}
Vhold hold 0 0
Veqo eqo 0 0
Vrefresh refresh 0 0
Vshare share 0 {vdd}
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

* column core, as wired in the settling bench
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
* a 0 V source at the OTA input refers the OTA noise to its own input
Vnin sumn ota_inp dc 0 ac 0
Xota vdd 0 ota_inp sump ota_outp ota_outn fp fn vctl vbp vbpc vbn vbnc novica_ota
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
* ngspice's default pivot tolerance, since the 1e-20 of the channel transients can settle on a wrong operating point
option pivtol=1e-13

* amplify: operating point and loop gain, voltage run then current run
op
let supply = v(vdd)
set supply_v = "$&supply"
let out_cm_error_amp_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
print out_cm_error_amp_mv
ac dec 20 100 1g
let vx = v(outp)-v(outn)
let vy = v(ota_outp)-v(ota_outn)
let tv = -vy/vx
alter vbrk_p acmag=0
alter vbrk_n acmag=0
alter ibrk_p acmag=1
alter ibrk_n acmag=1
alter ibrk_n acphase=180
ac dec 20 100 1g
let iv = i(vbrk_p)-i(vbrk_n)
let ti = iv/(2-iv)
let loop_gain = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
wrdata @DIR@/loop_amplify@TAG@.txt loop_re loop_im

* reset: the same with the reset switches closed and Cr refreshed
alter vrst dc=$supply_v
alter vrefresh dc=$supply_v
alter vshare dc=0
alter vbrk_p acmag=1
alter vbrk_n acmag=1
alter ibrk_p acmag=0
alter ibrk_n acmag=0
op
let out_cm_error_reset_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
print out_cm_error_reset_mv
ac dec 20 100 1g
let vx = v(outp)-v(outn)
let vy = v(ota_outp)-v(ota_outn)
let tv = -vy/vx
alter vbrk_p acmag=0
alter vbrk_n acmag=0
alter ibrk_p acmag=1
alter ibrk_n acmag=1
ac dec 20 100 1g
let iv = i(vbrk_p)-i(vbrk_n)
let ti = iv/(2-iv)
let loop_gain = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
wrdata @DIR@/loop_reset@TAG@.txt loop_re loop_im

* reset: OTA noise at its own input, in unity feedback through the closed reset switches
alter ibrk_p acmag=0
alter ibrk_n acmag=0
alter vnin acmag=1
noise v(outp,outn) vnin dec 20 1 1g
setplot previous
wrdata @DIR@/noise_ota@TAG@.txt inoise_spectrum
quit
.endc
.end
