NOVICA noise: reset and amplify configurations of one column with its bias cell
.include ../circuits/novica_column.spice

.param vdd=3.3 vddd=1.2 iref_value=1u vrst=1.75

* supplies and global bias current
Vsup vdd 0 {vdd}
Vsupd vddd 0 {vddd}
Iref vdd iref {iref_value}
Rref vdd iref 20meg
Cref vdd iref 0.5p
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias

* static switch controls: reset phase, CMFB holding Cr across Cc
Vrst rst 0 {vdd}
Vsample sample 0 {vdd}
Vhold hold 0 0
Veqo eqo 0 0
Vrefresh refresh 0 0
Vshare share 0 {vdd}
Vstrobe strobe_h 0 0

* trim code at mid-scale
Vcode_hi code_hi 0 {vdd}
Vcode_lo code_lo 0 0

* input lines through their source impedance
Vinp vinp_s 0 {vrst} ac 1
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
* a 0 V source at the OTA input refers the OTA noise to its own input
Vnin sumn ota_inp dc 0 ac 0
Xota vdd 0 ota_inp sump outp outn fp fn vctl vbp vbpc vbn vbnc novica_ota
Xcmfb vdd 0 outp outn vctl vcm vbn refresh share eqo novica_cmfb
Xdac vdd 0 vbp vbpc fp fn code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi
+ code_hi code_lo novica_trimdac
Xcomp vdd vddd 0 outp outn strobe_h comp novica_comparator

* ADC load
Xadc_p outp 0 cap_cmim w=25.7u l=25.7u
Xadc_n outn 0 cap_cmim w=25.7u l=25.7u

* bench-only DC paths, open at every frequency measured
Lf_p sump outp 1G
Lf_n sumn outn 1G
Ecc_p ccp vctl vcm vbn 1
Ecc_n ccn vctl vcm vbn 1
Lcc_p outp ccp 1G
Lcc_n outn ccn 1G

* voltage across the two Cs, sensed only
Ecs_p csp 0 cinp sump 1
Ecs_n csn 0 cinn sumn 1
Rcs_p csp 0 1g
Rcs_n csn 0 1g

* rhigh thermal noise check: 0 V across a divider of two equal resistors
Vrt rta 0 dc 0 ac 0
Xrt1 rta rtm 0 rhigh w=0.5u l=20u
Xrt2 rtm 0 0 rhigh w=0.5u l=20u
Vrr rra 0 0.1
Xrr rra 0 0 rhigh w=0.5u l=20u

.control
* the kit-wide pivot tolerance of 1e-20 speeds the chain transient but can leave an operating point on a wrong
* solution (see the stability bench), so this bench goes back to ngspice's default
option pivtol=1e-13
op
let out_cm_error_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
let rhigh_r_ohm = -0.1/i(vrr)
print out_cm_error_mv
let dt_us = 3.1
print dt_us
print rhigh_r_ohm

* reset: differential voltage across the two Cs, sampled when phi1 falls 3.1 us before the ADC
noise v(csp,csn) vinp dec 20 1 1G
setplot noise1
wrdata noise_reset.txt onoise_spectrum

* reset: OTA noise at its own input, with the OTA in unity feedback through the closed reset TGs; in the
* amplify phase the summing nodes have only the bench's 1 GH path at DC, which resonates near 4 Hz and would
* enter the band below f0
alter vinp ac=0
alter vnin ac=1
noise v(outp,outn) vnin dec 20 1 1G
setplot noise3
wrdata noise_in.txt inoise_spectrum

* amplify: differential output, from an operating point that is checked like the first
alter vrst dc=0
op
let out_cm_error_amp_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
print out_cm_error_amp_mv
alter vnin ac=0
alter vinp ac=1
noise v(outp,outn) vinp dec 20 1 1G
setplot noise5
wrdata noise_amp.txt onoise_spectrum

* rhigh thermal density at 1 kHz, the tenth point of the sweep
alter vinp ac=0
alter vrt ac=1
noise v(rtm) vrt dec 10 100 10k
setplot noise7
let rhigh_vn2 = onoise_spectrum[10]^2
let rhigh_f = frequency[10]
print rhigh_vn2
print rhigh_f
quit
.endc
.end
