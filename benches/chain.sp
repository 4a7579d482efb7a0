NOVICA chain: bias cell, one column, seven gate loads and the trim logic
.include ../circuits/novica_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=3.3 vddd=1.2 trim_bypass=0 max_step=5n
* iref_delay moves the global current, and with it the release of rst_n, later by whole lines
.param iref_delay=0 phases_in_trim=1
* release_delay moves the release of rst_n within a line, and frame_delay moves the frames by whole lines;
* a bypassed search ends with the wait, so its frames come two lines earlier
.param release_delay=0 frame_delay=0
.param t0={iref_delay} tf={iref_delay+frame_delay-10u*trim_bypass} t_rst={iref_delay+2u+release_delay} t_end={tf+50u}
.param iref_value=1u vrst=1.75 fs=0.5
.param vrst_p={vrst} vrst_n={vrst} third_sign=1

* supplies ramp from zero in 1 us
Vsup sup 0 pwl(0 0 1u {vdd})
Vsupd supd 0 pwl(0 0 1u {vddd})
Rsup sup sup_r 0.5
Rsupd supd supd_r 0.5
Vi_bias sup_r vdd_bias 0
Vi_ref sup_r vdd_ref 0
Vi_cold supd_r vddd_col 0
Vi_logic supd_r vddd_logic 0

* group rails from the bias cell, the column under test at the far end
* r_rail is a 2 um Metal3 line at 0.103 ohm/sq over one column pitch of about 120 um, the drawn capacitor
* array with its wiring
.param r_rail=6
Rvdd1 sup_r vdd_1 {r_rail}
Rvdd2 vdd_1 vdd_2 {r_rail}
Rvdd3 vdd_2 vdd_3 {r_rail}
Rvdd4 vdd_3 vdd_4 {r_rail}
Rvdd5 vdd_4 vdd_5 {r_rail}
Rvdd6 vdd_5 vdd_6 {r_rail}
Rvdd7 vdd_6 vdd_7 {r_rail}
Rvdd8 vdd_7 vdd_8 {r_rail}
Rvss1 0 vss_1 {r_rail}
Rvss2 vss_1 vss_2 {r_rail}
Rvss3 vss_2 vss_3 {r_rail}
Rvss4 vss_3 vss_4 {r_rail}
Rvss5 vss_4 vss_5 {r_rail}
Rvss6 vss_5 vss_6 {r_rail}
Rvss7 vss_6 vss_7 {r_rail}
Rvss8 vss_7 vss_8 {r_rail}
Vi_col vdd_8 vdd_col 0

* global bias current with its output impedance
Iref vdd_ref iref pwl(0 0 {t0+1n} 0 {t0+1u} {iref_value})
Rref vdd_ref iref 20meg
Cref vdd_ref iref 0.5p

* local bias cell and seven neighbours as gate loads, on the rail tap of their mean position so the far
* column sees the same return drop as with seven taps
Xbias iref vdd_bias 0 vbp vbpc vbn vbnc vcm novica_bias
Xload vdd_4 vss_4 vbp vbpc vbn vbnc vcm phi1 novica_gateload columns=7

* line phases, 5 us a line, phi1 1.5 us
Vphi1 phi1_s 0 pulse(0 {vdd*phases_in_trim} 5u 5n 5n 1.495u 5u)
Vphi2 phi2_s 0 pulse(0 {vdd*phases_in_trim} 6.55u 5n 5n 3.39u 5u)
Vphi1_run phi1_r 0 pulse(0 {vdd} {tf+30u} 5n 5n 1.495u 5u)
Vphi2_run phi2_r 0 pulse(0 {vdd} {tf+31.55u} 5n 5n 3.39u 5u)
Bphi1 phi1_b 0 v={max(v(phi1_s), v(phi1_r))}
Bphi2 phi2_b 0 v={max(v(phi2_s), v(phi2_r))}
Rphi1 phi1_b phi1 500
Rphi2 phi2_b phi2 500

* pixel and reference lines come up with the supply, then zero, +full scale, -full scale, zero
Vinp vinp_s 0 pwl(0 0 1u {vrst_p} {tf+36.6u} {vrst_p} {tf+36.65u} {vrst_p-fs} {tf+40u} {vrst_p-fs} {tf+40.05u} {vrst_p}
+ {tf+41.6u} {vrst_p} {tf+41.65u} {vrst_p+fs*third_sign} {tf+45u} {vrst_p+fs*third_sign} {tf+45.05u} {vrst_p})
Vinn vinn_s 0 pwl(0 0 1u {vrst_n})
Rinp vinp_s vinp 10k
Rinn vinn_s vinn 10k
Cinp vinp 0 1p
Cinn vinn 0 1p

* the column
Xcol vdd_col vddd_col vss_8 vinp vinn outp outn phi1 phi2 trim_en eq strobe
+ c0 c1 c2 c3 c4 c5 comp vbp vbpc vbn vbnc vcm novica_column

* ADC load
Xadc_p outp 0 cap_cmim w=25.7u l=25.7u
Xadc_n outn 0 cap_cmim w=25.7u l=25.7u

* trim logic inputs
* The 10 MHz clock is a sine that rises through mid-supply at 52.5 ns and every 100 ns after, as a pulse with
* 5 ns edges would. A pulse puts four breakpoints in every period, and after each one ngspice restarts from a
* step of 20 to 100 ps, which cost 60 time points a period; the sine sets none, and the input bridge sees
* each edge at most one step and its own 1 ns late.
Vclk clk_s 0 sin({0.5*vddd} {0.5*vddd} 10meg 27.5n 0 -90)
Vrst rstn_s 0 pwl(0 0 {t_rst} 0 {t_rst+10n} {vddd})
Vbyp byp_s 0 pwl(0 0 1u {vddd*trim_bypass})
Rclk clk_s clk 1k
Rrstn rstn_s rst_n 1k
Rbyp byp_s bypass 1k
Cclk clk 0 5f
Crstn rst_n 0 5f
Cbyp bypass 0 5f

Aadc [clk rst_n bypass comp] [d_clk d_rst_n d_bypass d_comp] to_digital
.model to_digital adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
* Icarus puts the most significant bit of a bus first in the vector.
* The logic's outputs lag each clock edge by 1 ns more than the largest step, so the step that carries an edge
* always ends before the outputs change and d_cosim never has to cut it short to show them. A cut step that
* the solver then rejects would send Icarus back in time, which its shim reports as a time reversal. With a
* lag of exactly the largest step, a run at tt stopped with "timestep too small" as the search ended.
Atrim [d_clk d_rst_n d_bypass d_comp] [d_trim_en d_eq d_strobe d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/novica_trim.vvp"] delay={max_step+1n}
Adac [d_trim_en d_eq d_strobe d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_done] [l_trim_en l_eq l_strobe l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=1n t_fall=1n)

* kit buffers at vddd
Xbuf_trim trim_en l_trim_en vddd_logic 0 sg13g2_buf_1
Xbuf_eq eq l_eq vddd_logic 0 sg13g2_buf_1
Xbuf_strobe strobe l_strobe vddd_logic 0 sg13g2_buf_1
Xbuf_c0 c0 l_c0 vddd_logic 0 sg13g2_buf_1
Xbuf_c1 c1 l_c1 vddd_logic 0 sg13g2_buf_1
Xbuf_c2 c2 l_c2 vddd_logic 0 sg13g2_buf_1
Xbuf_c3 c3 l_c3 vddd_logic 0 sg13g2_buf_1
Xbuf_c4 c4 l_c4 vddd_logic 0 sg13g2_buf_1
Xbuf_c5 c5 l_c5 vddd_logic 0 sg13g2_buf_1
Xbuf_done done l_done vddd_logic 0 sg13g2_buf_1
Cdone done 0 5f

* ngspice lowers the truncation tolerance from 7 to 1 once XSPICE devices are present. The chain runs at 3,
* because at 7 three of 18 runs stopped with "timestep too small", two of them in the supply ramp.
.control
set xtrtol=3
.endc

.tran 5n {t_end} 0 {max_step}
.save v(outp) v(outn) v(vcm) v(vbp) v(vbpc) v(vbn) v(vbnc) v(strobe) v(done) v(vinp) v(vinn)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) i(vi_col) i(vi_bias) i(vi_ref) i(vi_cold)

* trim
.meas tran t_done when v(done)={0.5*vddd} rise=1
.meas tran t_appear param={t0}
.meas tran code_bit0 find v(c0) at={t_end-0.1u}
.meas tran code_bit1 find v(c1) at={t_end-0.1u}
.meas tran code_bit2 find v(c2) at={t_end-0.1u}
.meas tran code_bit3 find v(c3) at={t_end-0.1u}
.meas tran code_bit4 find v(c4) at={t_end-0.1u}
.meas tran code_bit5 find v(c5) at={t_end-0.1u}
.meas tran logic_high param={vddd}

* common mode and lines at each strobe
.meas tran cm_strobe1 find par('(v(outp)+v(outn))/2-v(vcm)') when v(strobe)={0.5*vddd} rise=1
.meas tran cm_strobe2 find par('(v(outp)+v(outn))/2-v(vcm)') when v(strobe)={0.5*vddd} rise=2
.meas tran cm_strobe3 find par('(v(outp)+v(outn))/2-v(vcm)') when v(strobe)={0.5*vddd} rise=3
.meas tran cm_strobe4 find par('(v(outp)+v(outn))/2-v(vcm)') when v(strobe)={0.5*vddd} rise=4
.meas tran cm_strobe5 find par('(v(outp)+v(outn))/2-v(vcm)') when v(strobe)={0.5*vddd} rise=5
.meas tran cm_strobe6 find par('(v(outp)+v(outn))/2-v(vcm)') when v(strobe)={0.5*vddd} rise=6
.meas tran vcm_strobe1 find v(vcm) when v(strobe)={0.5*vddd} rise=1
.meas tran vbp_strobe1 find v(vbp) when v(strobe)={0.5*vddd} rise=1
.meas tran vbpc_strobe1 find v(vbpc) when v(strobe)={0.5*vddd} rise=1
.meas tran vbn_strobe1 find v(vbn) when v(strobe)={0.5*vddd} rise=1
.meas tran vbnc_strobe1 find v(vbnc) when v(strobe)={0.5*vddd} rise=1
.meas tran vcm_final find v(vcm) at={t_end-0.1u}
.meas tran vbp_final find v(vbp) at={t_end-0.1u}
.meas tran vbpc_final find v(vbpc) at={t_end-0.1u}
.meas tran vbn_final find v(vbn) at={t_end-0.1u}
.meas tran vbnc_final find v(vbnc) at={t_end-0.1u}

* frames, sampled 3 us after each step
.meas tran vdiff_frame1 find par('v(outp)-v(outn)') at={tf+34.6u}
.meas tran vdiff_frame2 find par('v(outp)-v(outn)') at={tf+39.6u}
.meas tran vdiff_frame3 find par('v(outp)-v(outn)') at={tf+44.6u}
.meas tran vdiff_frame4 find par('v(outp)-v(outn)') at={tf+49.6u}
.meas tran vin_frame1 find par('v(vinp)-v(vinn)') at={tf+34.6u}
.meas tran vin_frame2 find par('v(vinp)-v(vinn)') at={tf+39.6u}
.meas tran vin_frame3 find par('v(vinp)-v(vinn)') at={tf+44.6u}
.meas tran vin_frame4 find par('v(vinp)-v(vinn)') at={tf+49.6u}
.meas tran vrst_frame1 find par('v(vinp)-v(vinn)') at={tf+31.4u}
.meas tran vrst_frame2 find par('v(vinp)-v(vinn)') at={tf+36.4u}
.meas tran vrst_frame3 find par('v(vinp)-v(vinn)') at={tf+41.4u}
.meas tran vrst_frame4 find par('v(vinp)-v(vinn)') at={tf+46.4u}
.meas tran cm_frame1 find par('(v(outp)+v(outn))/2-v(vcm)') at={tf+34.6u}
.meas tran vcm_frame1 find v(vcm) at={tf+34.6u}

* supply currents over the four frames
.meas tran i_col avg i(vi_col) from={tf+30u} to={tf+50u}
.meas tran i_bias avg i(vi_bias) from={tf+30u} to={tf+50u}
.meas tran i_ref avg i(vi_ref) from={tf+30u} to={tf+50u}
.meas tran i_cold avg i(vi_cold) from={tf+30u} to={tf+50u}
.meas tran supply_v param={vdd}
* with the search bypassed there are no strobes, and the post script leaves out what they mark
.meas tran trim_bypassed param={trim_bypass}
.meas tran supply_vddd param={vddd}
.end
