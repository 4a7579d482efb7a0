NOVICA settling: 0.5 V differential steps of both signs in one amplify phase, from zero supply
.include ../circuits/novica_bias.spice
.include ../circuits/novica_gateload.spice
.include ../circuits/novica_ota.spice
.include ../circuits/novica_cmfb.spice
.include ../circuits/novica_caparray.spice
.include ../circuits/novica_tgate.spice
.include ../circuits/novica_phase.spice
.include ../circuits/novica_trimdac.spice
.include ../circuits/novica_comparator.spice

.param vdd=3.3 vddd=1.2 code=32 iref_value=1u vrst=1.75 fs=0.5
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* supplies ramp from zero in 1 us
Vsup sup 0 pwl(0 0 1u {vdd})
Vsupd supd 0 pwl(0 0 1u {vddd})
Rsup sup vdd 0.5
Rsupd supd vddd 0.5
Csup vdd 0 100p
Csupd vddd 0 100p

* global bias current with its output impedance
Iref vdd iref pwl(0 0 1u {iref_value})
Rref vdd iref 20meg
Cref vdd iref 0.5p

* local bias cell and seven neighbours as gate loads
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias
Xload vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload columns=7

* line phases, 5 us a line, phi1 1.5 us; phi1 stops after 25 us so the step frame keeps phi2
Vphi1 phi1_s 0 pulse(0 {vdd} 5u 5n 5n 1.495u 5u 5)
Vphi2 phi2_s 0 pwl(0 0 6.55u 0 6.555u {vdd} 9.945u {vdd} 9.95u 0 11.55u 0 11.555u {vdd} 14.945u {vdd} 14.95u 0
+ 16.55u 0 16.555u {vdd} 19.945u {vdd} 19.95u 0 21.55u 0 21.555u {vdd} 24.945u {vdd} 24.95u 0 26.55u 0 26.555u {vdd})
Rphi1 phi1_s phi1 500
Rphi2 phi2_s phi2 500

* trim held off: trim_en and eq drop at 18 us, no earlier than the logic's 15 us wait after the supply, and
* run starts on the phi1 edge at 20 us
Vtrim trim_s 0 pwl(0 0 1u {vdd} 18u {vdd} 18.01u 0)
Rtrim trim_s trim_h 1k
Req trim_s eq_h 1k

* forced trim code
Vd0 d0 0 pwl(0 0 1u {vdd*b0})
Vd1 d1 0 pwl(0 0 1u {vdd*b1})
Vd2 d2 0 pwl(0 0 1u {vdd*b2})
Vd3 d3 0 pwl(0 0 1u {vdd*b3})
Vd4 d4 0 pwl(0 0 1u {vdd*b4})
Vd5 d5 0 pwl(0 0 1u {vdd*b5})
Vd0b d0b 0 pwl(0 0 1u {vdd*(1-b0)})
Vd1b d1b 0 pwl(0 0 1u {vdd*(1-b1)})
Vd2b d2b 0 pwl(0 0 1u {vdd*(1-b2)})
Vd3b d3b 0 pwl(0 0 1u {vdd*(1-b3)})
Vd4b d4b 0 pwl(0 0 1u {vdd*(1-b4)})
Vd5b d5b 0 pwl(0 0 1u {vdd*(1-b5)})

* pixel line: reset level, -full scale at 16.6 us, back to the reset level at 23.6 us
Vinp vinp_s 0 pwl(0 0 1u {vrst} 26.6u {vrst} 26.65u {vrst-fs} 33.6u {vrst-fs} 33.65u {vrst})
Vinn vinn_s 0 pwl(0 0 1u {vrst})
Rinp vinp_s vinp 10k
Rinn vinn_s vinn 10k
Cinp vinp 0 1p
Cinn vinn 0 1p

* column, as wired in novica_column with the phase logic at 3.3 V
Xphase vdd 0 phi1 phi2 trim_h eq_h rst sample hold eqo refresh share novica_phase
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
Xota vdd 0 sumn sump outp outn fp fn vctl vbp vbpc vbn vbnc novica_ota
Xcmfb vdd 0 outp outn vctl vcm vbn refresh share eqo novica_cmfb
Xdac vdd 0 vbp vbpc fp fn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b novica_trimdac
Vstrobe strobe_h 0 0
Xcomp vdd vddd 0 outp outn strobe_h comp novica_comparator
Cw_outp outp 0 25f
Cw_outn outn 0 25f

* ADC load
Xadc_p outp 0 cap_cmim w=25.7u l=25.7u
Xadc_n outn 0 cap_cmim w=25.7u l=25.7u

* replicas of the two NMOS cascodes, driven with their terminal voltages, read their currents
Erp_d rp_d 0 outp 0 1
Erp_g rp_g 0 vbnc 0 1
Erp_s rp_s 0 fp 0 1
Vrp_i rp_d rp_di 0
XRP rp_di rp_g rp_s 0 sg13_hv_nmos w=16.6u l=2u ng=1 as=5.644p ad=5.644p ps=33.88u pd=33.88u
Ern_d rn_d 0 outn 0 1
Ern_g rn_g 0 vbnc 0 1
Ern_s rn_s 0 fn 0 1
Vrn_i rn_d rn_di 0
XRN rn_di rn_g rn_s 0 sg13_hv_nmos w=16.6u l=2u ng=1 as=5.644p ad=5.644p ps=33.88u pd=33.88u

.tran 20n 40.6u
.save v(outp) v(outn) v(vinp) v(vinn) v(vcm) i(vrp_i) i(vrn_i)
* the table of the step in the log feeds the datasheet's settling plot
.print tran v(outp) v(outn) v(vinp) v(vinn)

* first step: output from zero to +full scale
.meas tran out_before1 find par('v(outp)-v(outn)') at=26.55u
.meas tran out_3us1 find par('v(outp)-v(outn)') at=29.6u
.meas tran out_final1 find par('v(outp)-v(outn)') at=33.55u
.meas tran in_before1 find par('v(vinp)-v(vinn)') at=26.55u
.meas tran in_final1 find par('v(vinp)-v(vinn)') at=33.55u
.meas tran casc_p1 min i(vrp_i) from=26.6u to=29.6u
.meas tran casc_n1 min i(vrn_i) from=26.6u to=29.6u

* second step: back to zero
.meas tran out_3us2 find par('v(outp)-v(outn)') at=36.6u
.meas tran out_final2 find par('v(outp)-v(outn)') at=40.55u
.meas tran casc_p2 min i(vrp_i) from=33.6u to=36.6u
.meas tran casc_n2 min i(vrn_i) from=33.6u to=36.6u

* figures
.meas tran error1_pct param='100*abs(out_3us1-out_final1)/abs(out_final1-out_before1)'
.meas tran error2_pct param='100*abs(out_3us2-out_final2)/abs(out_final2-out_final1)'
.meas tran error_pct param='max(error1_pct,error2_pct)'
.meas tran gain_error_pct param='100*((out_final1-out_before1)/(4*(in_before1-in_final1))-1)'
.meas tran casc_min_ua param='1e6*min(min(casc_p1,casc_n1),min(casc_p2,casc_n2))'
.meas tran out_cm_mv find par('((v(outp)+v(outn))/2-v(vcm))*1000') at=26.55u
.end
