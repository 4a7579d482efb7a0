NOVICA CMFB common-mode transfer: bias cell, CMFB, outputs driven off half the supply, vctl on the OTA's CMFB fingers
.include ../circuits/novica_bias.spice
.include ../circuits/novica_cmfb.spice

.param vdd=3.3 iref_value=1u dcm=50m vd=0.5
* eq until 15 us, then 60 lines of 5 us, read just before the last share ends
.param lines=60 t_meas={21.55u+(lines-1)*5u+3.3u} t_end={t_meas+0.2u}

* supply ramps from zero in 1 us
Vsup sup 0 pwl(0 0 1u {vdd})
Rsup sup vdd 0.5

* global bias current with its output impedance
Iref vdd iref pwl(0 0 1n 0 1u {iref_value})
Rref vdd iref 20meg
Cref vdd iref 0.5p
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias

* outputs dcm off half the supply and +-vd apart, through the OTA's output resistance; the transfer is read
* against the bias cell's own vcm, so its offset from half the supply only moves the common-mode step
Voutp outp_s 0 pwl(0 0 1u {vdd/2+dcm+vd})
Voutn outn_s 0 pwl(0 0 1u {vdd/2+dcm-vd})
Routp outp_s outp 10k
Routn outn_s outn 10k
Xadc_p outp 0 cap_cmim w=25.7u l=25.7u
Xadc_n outn 0 cap_cmim w=25.7u l=25.7u

* OTA CMFB fingers on vctl, two a side
XMS4P 0 vctl 0 0 sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMS5P 0 vctl 0 0 sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMS4N 0 vctl 0 0 sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
XMS5N 0 vctl 0 0 sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u

* eq, then refresh (phi1) and share (phi2) as in run mode
Veq eq_s 0 pwl(0 0 1u {vdd} 15u {vdd} 15.005u 0)
Vrefresh refresh_s 0 pulse(0 {vdd} 20u 5n 5n 1.495u 5u)
Vshare share_s 0 pulse(0 {vdd} 21.55u 5n 5n 3.39u 5u)
Req eq_s eq 500
Rrefresh refresh_s refresh 500
Rshare share_s share 500

Xdut vdd 0 outp outn vctl vcm vbn refresh share eq novica_cmfb

* steps of up to 20 ns, as in the settle bench: at tt the transfer moved by 0.0004 against 5 ns in half the time
.tran 5n {t_end} 0 20n
.save v(outp) v(outn) v(vcm) v(vbn) v(vctl)

* transfer at the end of the last share
.meas tran vctl_vbn find par('v(vctl)-v(vbn)') at={t_meas}
.meas tran out_cm find par('(v(outp)+v(outn))/2-v(vcm)') at={t_meas}
.meas tran vctl_vbn_prev find par('v(vctl)-v(vbn)') at={t_meas-5u}
.meas tran vctl_vbn_mv param='vctl_vbn*1000'
.meas tran out_cm_mv param='out_cm*1000'
.meas tran line_step_uv param='(vctl_vbn-vctl_vbn_prev)*1e6'
.meas tran cm_gain param='vctl_vbn/out_cm'
.end
