NOVICA model: two columns on one bias cell with six gate loads, from the operating point held by the trim
.include @HEADER@
.include @NETLIST@

.param iref_value=1u vrst=1.75 fs=0.5

* supplies and global bias current, at their final values
Vsup sup 0 {vdd}
Vsupd supd 0 {vddd}
Rsup sup vdd 0.5
Rsupd supd vddd 0.5
Csup vdd 0 100p
Csupd vddd 0 100p
Iref vdd iref {iref_value}
Rref vdd iref 20meg
Cref vdd iref 0.5p

* local bias cell and six gate loads
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias
Xload vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload columns=6

* line phases, 5 us a line, phi1 1.5 us, the first rising edge of phi1 at 1 us starts run mode
Vphi1 phi1_s 0 pulse(0 {vdd} 1u 5n 5n 1.495u 5u)
Vphi2 phi2_s 0 pulse(0 {vdd} 2.55u 5n 5n 3.39u 5u)
Rphi1 phi1_s phi1 500
Rphi2 phi2_s phi2 500

* trim_en and eq held from the operating point until 0.5 us, code 100000
Vtrim trim_s 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
Rtrim trim_s trim_h 1k
Req trim_s eq_h 1k
Vcode_hi code_hi 0 {vdd}
Vcode_lo code_lo 0 0

* victim at half scale every line; aggressor quiet, then -full scale, then +full scale
Vvic vic_s 0 pwl(0 {vrst} 2.6u {vrst} 2.65u {vrst-fs/2} 5.95u {vrst-fs/2} 6u {vrst}
+ 7.6u {vrst} 7.65u {vrst-fs/2} 10.95u {vrst-fs/2} 11u {vrst}
+ 12.6u {vrst} 12.65u {vrst-fs/2} 15.95u {vrst-fs/2} 16u {vrst})
Vagg agg_s 0 pwl(0 {vrst} 7.6u {vrst} 7.65u {vrst-fs} 10.95u {vrst-fs} 11u {vrst}
+ 12.6u {vrst} 12.65u {vrst+fs} 15.95u {vrst+fs} 16u {vrst})
Vref ref_s 0 {vrst}
Rvic vic_s vicp 10k
Ragg agg_s aggp 10k
Rvicn ref_s vicn 10k
Raggn ref_s aggn 10k
Cvic vicp 0 1p
Cagg aggp 0 1p
Cvicn vicn 0 1p
Caggn aggn 0 1p

* victim column, as wired in novica_column with the switch controls at 3.3 V
Xv_phase vdd 0 phi1 phi2 trim_h eq_h v_rst v_sample v_hold v_eqo v_refresh v_share novica_phase
Xv_tg_inp vicp v_cinp v_sample vdd 0 novica_tgate
Xv_tg_inn vicn v_cinn v_sample vdd 0 novica_tgate
Xv_tg_platep v_cinp vcm v_hold vdd 0 novica_tgate
Xv_tg_platen v_cinn vcm v_hold vdd 0 novica_tgate
Xv_tg_sump v_sump vcm v_hold vdd 0 novica_tgate
Xv_tg_sumn v_sumn vcm v_hold vdd 0 novica_tgate
Xv_tg_rstp v_sump v_outp v_rst vdd 0 novica_tgate
Xv_tg_rstn v_sumn v_outn v_rst vdd 0 novica_tgate
Xv_tg_eqp v_outp vcm v_eqo vdd 0 novica_tgate
Xv_tg_eqn v_outn vcm v_eqo vdd 0 novica_tgate
Xv_caps v_cinp v_cinn v_sump v_sumn v_outp v_outn 0 novica_caparray
Xv_ota vdd 0 v_sumn v_sump v_outp v_outn v_fp v_fn v_vctl vbp vbpc vbn vbnc novica_ota
Xv_cmfb vdd 0 v_outp v_outn v_vctl vcm vbn v_refresh v_share v_eqo novica_cmfb
Xv_dac vdd 0 vbp vbpc v_fp v_fn code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi
+ code_hi code_lo novica_trimdac
Xv_comp vdd vddd 0 v_outp v_outn 0 v_comp novica_comparator
Cw_v_outp v_outp 0 25f
Cw_v_outn v_outn 0 25f
Xv_adc_p v_outp 0 cap_cmim w=25.7u l=25.7u
Xv_adc_n v_outn 0 cap_cmim w=25.7u l=25.7u

* aggressor column, the same
Xa_phase vdd 0 phi1 phi2 trim_h eq_h a_rst a_sample a_hold a_eqo a_refresh a_share novica_phase
Xa_tg_inp aggp a_cinp a_sample vdd 0 novica_tgate
Xa_tg_inn aggn a_cinn a_sample vdd 0 novica_tgate
Xa_tg_platep a_cinp vcm a_hold vdd 0 novica_tgate
Xa_tg_platen a_cinn vcm a_hold vdd 0 novica_tgate
Xa_tg_sump a_sump vcm a_hold vdd 0 novica_tgate
Xa_tg_sumn a_sumn vcm a_hold vdd 0 novica_tgate
Xa_tg_rstp a_sump a_outp a_rst vdd 0 novica_tgate
Xa_tg_rstn a_sumn a_outn a_rst vdd 0 novica_tgate
Xa_tg_eqp a_outp vcm a_eqo vdd 0 novica_tgate
Xa_tg_eqn a_outn vcm a_eqo vdd 0 novica_tgate
Xa_caps a_cinp a_cinn a_sump a_sumn a_outp a_outn 0 novica_caparray
Xa_ota vdd 0 a_sumn a_sump a_outp a_outn a_fp a_fn a_vctl vbp vbpc vbn vbnc novica_ota
Xa_cmfb vdd 0 a_outp a_outn a_vctl vcm vbn a_refresh a_share a_eqo novica_cmfb
Xa_dac vdd 0 vbp vbpc a_fp a_fn code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi code_lo code_hi
+ code_hi code_lo novica_trimdac
Xa_comp vdd vddd 0 a_outp a_outn 0 a_comp novica_comparator
Cw_a_outp a_outp 0 25f
Cw_a_outn a_outn 0 25f
Xa_adc_p a_outp 0 cap_cmim w=25.7u l=25.7u
Xa_adc_n a_outn 0 cap_cmim w=25.7u l=25.7u

* The configuration lets the sparse solver take pivots down to 1e-20. A relative pivot threshold of 1e-2 keeps
* it off the smallest ones; without it this deck lost its operating point at ss_cold once the OTA's input ring
* was drawn, and ngspice fell back to a transient one.
.option pivrel=1e-2

.control
save v(v_outp) v(v_outn) v(a_outp) v(a_outn)
tran 10n 15.7u

* victim and aggressor 3 us after each step
let victim = v(v_outp)-v(v_outn)
let aggressor = v(a_outp)-v(a_outn)
meas tran victim_quiet find victim at=5.6u
meas tran victim_aggressor_down find victim at=10.6u
meas tran victim_aggressor_up find victim at=15.6u
meas tran aggressor_down find aggressor at=10.6u
meas tran aggressor_up find aggressor at=15.6u
print victim_quiet victim_aggressor_down victim_aggressor_up aggressor_down aggressor_up
quit
.endc
.end
