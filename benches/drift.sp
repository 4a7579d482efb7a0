NOVICA offset drift: trim at one end of the temperature range, measure the offset at the other
.include ../circuits/novica_bias.spice
.include ../circuits/novica_gateload.spice
.include ../circuits/novica_ota.spice
.include ../circuits/novica_cmfb.spice
.include ../circuits/novica_caparray.spice
.include ../circuits/novica_tgate.spice
.include ../circuits/novica_phase.spice
.include ../circuits/novica_trimdac.spice
.include ../circuits/novica_comparator.spice

.param vdd=3.3 vddd=1.2 code=32 iref_value=1u vrst=1.75
* vos is a threshold offset of the input pair that does not change with temperature, in series with inp;
* 3.4 mV is 3 sigma of the pair: the kit's hv PMOS delvto is 4.5 mV um over sqrt(WL), each side is two 16 um2 halves
.param vos=3.4m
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
Xload1 vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload
Xload2 vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload
Xload3 vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload
Xload4 vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload
Xload5 vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload
Xload6 vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload
Xload7 vdd 0 vbp vbpc vbn vbnc vcm phi1 novica_gateload

* line phases, 5 us a line, phi1 1.5 us
Vphi1 phi1_s 0 pulse(0 {vdd} 5u 5n 5n 1.495u 5u)
Vphi2 phi2_s 0 pulse(0 {vdd} 6.55u 5n 5n 3.39u 5u)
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

* pixel and reference lines at the reset level: every frame is a zero frame
Vinp vinp_s 0 pwl(0 0 1u {vrst})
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
Vvos sumn_v sumn dc {vos}
Xota vdd 0 sumn_v sump outp outn fp fn vctl vbp vbpc vbn vbnc novica_ota
Xcmfb vdd 0 outp outn vctl vcm vbn refresh share eqo novica_cmfb
Xdac vdd 0 vbp vbpc fp fn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b novica_trimdac
Vstrobe strobe_h 0 0
Xcomp vdd vddd 0 outp outn strobe_h comp novica_comparator
Cw_outp outp 0 25f
Cw_outn outn 0 25f

* ADC load
Xadc_p outp 0 cap_cmim w=25.7u l=25.7u
Xadc_n outn 0 cap_cmim w=25.7u l=25.7u


* The search stands in for the trim at each end of the range: the last code whose offset keeps the sign of
* code 0, or the next one up where that is smaller. The other end then runs with the same code. Each run
* powers up from zero and reads the offset of its first frame, 3 us after phi2 starts, divided by the gain of 4.
.control
save v(outp) v(outn)
foreach pass 1 2
  if $pass = 1
    set t_trim = 0
    set t_use = 85
  else
    set t_trim = 85
    set t_use = 0
  end
  alterparam code = 0
  reset
  option temp = $t_trim
  tran 20n 24.7u
  let vd = v(outp) - v(outn)
  meas tran vd_first find vd at=24.6u
  set vd_zero = $&vd_first
  set code = 0
  foreach bit 32 16 8 4 2 1
    let trial = $code + $bit
    set trial_code = $&trial
    alterparam code = $trial_code
    reset
    option temp = $t_trim
    tran 20n 24.7u
    let vd = v(outp) - v(outn)
    meas tran vd_trial find vd at=24.6u
    let same_side = vd_trial * $vd_zero
    if same_side > 0
      set code = $trial_code
      set vd_code = $&vd_trial
    end
  end
  if $code = 0
    set vd_code = $vd_zero
  end
  if $code < 63
    let trial = $code + 1
    set trial_code = $&trial
    alterparam code = $trial_code
    reset
    option temp = $t_trim
    tran 20n 24.7u
    let vd = v(outp) - v(outn)
    meas tran vd_trial find vd at=24.6u
    let closer = abs(vd_trial) - abs($vd_code)
    if closer < 0
      set code = $trial_code
      set vd_code = $&vd_trial
    end
  end
  alterparam code = $code
  reset
  option temp = $t_use
  tran 20n 24.7u
  let vd = v(outp) - v(outn)
  meas tran vd_use find vd at=24.6u
  let off_trim = 1000 * $vd_code / 4
  let off_use = 1000 * vd_use / 4
  if $pass = 1
    set code_cold = $code
    set offset_cold = $&off_trim
    set offset_warmed = $&off_use
  else
    set code_hot = $code
    set offset_hot = $&off_trim
    set offset_cooled = $&off_use
  end
end
let worse = $offset_warmed
let other = $offset_cooled
if abs(other) > abs(worse)
  let worse = $offset_cooled
end
echo code_cold = $code_cold
echo code_hot = $code_hot
echo offset_cold_mv = $offset_cold
echo offset_hot_mv = $offset_hot
echo offset_warmed_mv = $offset_warmed
echo offset_cooled_mv = $offset_cooled
echo offset_moved_mv = $&worse
.endc
.end
