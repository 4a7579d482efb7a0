NOVICA crosstalk: aggressor and victim columns on one bias cell with six gate loads
.include ../circuits/novica_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=3.3 vddd=1.2 iref_value=1u vrst=1.75 fs=0.5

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

* local bias cell and six gate loads
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias
Xload vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload columns=6

* line phases, 5 us a line, phi1 1.5 us
Vphi1 phi1_s 0 pulse(0 {vdd} 5u 5n 5n 1.495u 5u)
Vphi2 phi2_s 0 pulse(0 {vdd} 6.55u 5n 5n 3.39u 5u)
Rphi1 phi1_s phi1 500
Rphi2 phi2_s phi2 500

* trim held off: eq and trim_en drop at 19 us, no earlier than the logic's 15 us wait after the supply; code at 100000
Vtrim trim_s 0 pwl(0 0 1u {vddd} 19u {vddd} 19.01u 0)
Vlow low_s 0 0
Vhigh high_s 0 pwl(0 0 1u {vddd})
Xbuf_trim trim_en trim_s vddd 0 sg13g2_buf_1
Xbuf_eq eq trim_s vddd 0 sg13g2_buf_1
Xbuf_strobe strobe low_s vddd 0 sg13g2_buf_1
Xbuf_low code_low low_s vddd 0 sg13g2_buf_1
Xbuf_high code_high high_s vddd 0 sg13g2_buf_1

* lines come up with the supply; victim at half scale every line, aggressor at zero, then -full scale, then +full scale
Vvic vic_s 0 pwl(0 0 1u {vrst} 21.6u {vrst} 21.65u {vrst-fs/2} 25u {vrst-fs/2} 25.05u {vrst}
+ 26.6u {vrst} 26.65u {vrst-fs/2} 30u {vrst-fs/2} 30.05u {vrst}
+ 31.6u {vrst} 31.65u {vrst-fs/2} 35u {vrst-fs/2} 35.05u {vrst}
+ 36.6u {vrst} 36.65u {vrst-fs/2} 40u {vrst-fs/2} 40.05u {vrst})
Vagg agg_s 0 pwl(0 0 1u {vrst} 31.6u {vrst} 31.65u {vrst-fs} 35u {vrst-fs} 35.05u {vrst}
+ 36.6u {vrst} 36.65u {vrst+fs} 40u {vrst+fs} 40.05u {vrst})
Vref ref_s 0 pwl(0 0 1u {vrst})
Rvic vic_s vicp 10k
Ragg agg_s aggp 10k
Rvicn ref_s vicn 10k
Raggn ref_s aggn 10k
Cvic vicp 0 1p
Cagg aggp 0 1p
Cvicn vicn 0 1p
Caggn aggn 0 1p

* the two columns
Xvictim vdd vddd 0 vicp vicn vic_outp vic_outn phi1 phi2 trim_en eq strobe
+ code_low code_low code_low code_low code_low code_high comp_victim vbp vbpc vbn vbnc vcm novica_column
Xaggressor vdd vddd 0 aggp aggn agg_outp agg_outn phi1 phi2 trim_en eq strobe
+ code_low code_low code_low code_low code_low code_high comp_aggressor vbp vbpc vbn vbnc vcm novica_column
Ccomp_victim comp_victim 0 5f
Ccomp_aggressor comp_aggressor 0 5f

* ADC loads
Xadc_vp vic_outp 0 cap_cmim w=25.7u l=25.7u
Xadc_vn vic_outn 0 cap_cmim w=25.7u l=25.7u
Xadc_ap agg_outp 0 cap_cmim w=25.7u l=25.7u
Xadc_an agg_outn 0 cap_cmim w=25.7u l=25.7u

* The configuration lets the sparse solver take pivots down to 1e-20. A relative pivot threshold of 1e-2 keeps
* it off the smallest ones; without it this deck stopped with "timestep too small" at the fall of trim_en at
* tt once the OTA's input ring was drawn.
.option pivrel=1e-2

.tran 5n 40u
.save v(vic_outp) v(vic_outn) v(agg_outp) v(agg_outn) v(vcm) v(vbp) v(vbn)

* victim sampled 3 us after each step
.meas tran victim_quiet find par('v(vic_outp)-v(vic_outn)') at=29.6u
.meas tran victim_aggressor_down find par('v(vic_outp)-v(vic_outn)') at=34.6u
.meas tran victim_aggressor_up find par('v(vic_outp)-v(vic_outn)') at=39.6u
.meas tran aggressor_down find par('v(agg_outp)-v(agg_outn)') at=34.6u
.meas tran aggressor_up find par('v(agg_outp)-v(agg_outn)') at=39.6u
.end
