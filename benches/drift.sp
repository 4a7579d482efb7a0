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

.param vdd=3.3 vddd=1.2 iref_value=1u vrst=1.75
* vos is a threshold offset of the input pair that does not change with temperature, in series with inp;
* 3.4 mV is 3 sigma of the pair: the kit's hv PMOS delvto is 4.5 mV um over sqrt(WL), each side is two 16 um2 halves
.param vos=3.4m
* code1 to code3 are the trim codes of the first three frames
.param code1=32 code2=32 code3=32
.func bit(c, d) {floor(c/d) - 2*floor(c/(2*d))}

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

* forced trim code, changed late in the amplify phase of frames 1 and 2 so the next reset starts clean
Vd0 d0 0 pwl(0 0 1u {vdd*bit(code1,1)} 24.8u {vdd*bit(code1,1)} 24.81u {vdd*bit(code2,1)} 29.8u {vdd*bit(code2,1)} 29.81u {vdd*bit(code3,1)})
Vd1 d1 0 pwl(0 0 1u {vdd*bit(code1,2)} 24.8u {vdd*bit(code1,2)} 24.81u {vdd*bit(code2,2)} 29.8u {vdd*bit(code2,2)} 29.81u {vdd*bit(code3,2)})
Vd2 d2 0 pwl(0 0 1u {vdd*bit(code1,4)} 24.8u {vdd*bit(code1,4)} 24.81u {vdd*bit(code2,4)} 29.8u {vdd*bit(code2,4)} 29.81u {vdd*bit(code3,4)})
Vd3 d3 0 pwl(0 0 1u {vdd*bit(code1,8)} 24.8u {vdd*bit(code1,8)} 24.81u {vdd*bit(code2,8)} 29.8u {vdd*bit(code2,8)} 29.81u {vdd*bit(code3,8)})
Vd4 d4 0 pwl(0 0 1u {vdd*bit(code1,16)} 24.8u {vdd*bit(code1,16)} 24.81u {vdd*bit(code2,16)} 29.8u {vdd*bit(code2,16)} 29.81u {vdd*bit(code3,16)})
Vd5 d5 0 pwl(0 0 1u {vdd*bit(code1,32)} 24.8u {vdd*bit(code1,32)} 24.81u {vdd*bit(code2,32)} 29.8u {vdd*bit(code2,32)} 29.81u {vdd*bit(code3,32)})
Vd0b d0b 0 pwl(0 0 1u {vdd*(1-bit(code1,1))} 24.8u {vdd*(1-bit(code1,1))} 24.81u {vdd*(1-bit(code2,1))} 29.8u {vdd*(1-bit(code2,1))} 29.81u {vdd*(1-bit(code3,1))})
Vd1b d1b 0 pwl(0 0 1u {vdd*(1-bit(code1,2))} 24.8u {vdd*(1-bit(code1,2))} 24.81u {vdd*(1-bit(code2,2))} 29.8u {vdd*(1-bit(code2,2))} 29.81u {vdd*(1-bit(code3,2))})
Vd2b d2b 0 pwl(0 0 1u {vdd*(1-bit(code1,4))} 24.8u {vdd*(1-bit(code1,4))} 24.81u {vdd*(1-bit(code2,4))} 29.8u {vdd*(1-bit(code2,4))} 29.81u {vdd*(1-bit(code3,4))})
Vd3b d3b 0 pwl(0 0 1u {vdd*(1-bit(code1,8))} 24.8u {vdd*(1-bit(code1,8))} 24.81u {vdd*(1-bit(code2,8))} 29.8u {vdd*(1-bit(code2,8))} 29.81u {vdd*(1-bit(code3,8))})
Vd4b d4b 0 pwl(0 0 1u {vdd*(1-bit(code1,16))} 24.8u {vdd*(1-bit(code1,16))} 24.81u {vdd*(1-bit(code2,16))} 29.8u {vdd*(1-bit(code2,16))} 29.81u {vdd*(1-bit(code3,16))})
Vd5b d5b 0 pwl(0 0 1u {vdd*(1-bit(code1,32))} 24.8u {vdd*(1-bit(code1,32))} 24.81u {vdd*(1-bit(code2,32))} 29.8u {vdd*(1-bit(code2,32))} 29.81u {vdd*(1-bit(code3,32))})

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

* The search stands in for the trim at each end of the range. A straight line through the offsets of codes 16
* and 48 gives a first code, and three neighbouring codes are then run in successive frames until two of them
* lie on either side of zero; the one of smallest offset is the trim code, as the successive approximation
* would find it. The first frame at the other end runs with that code. Each run powers up from zero, and each
* offset is read 3 us after phi2 starts, divided by the gain of 4.
.control
save v(outp) v(outn)
set unfound = 0
foreach pass 1 2
  if $pass = 1
    set t_trim = 0
    alterparam code1 = 16
    alterparam code2 = 48
    alterparam code3 = 16
  else
    set t_trim = 85
    alterparam code1 = $code_cold
    alterparam code2 = 16
    alterparam code3 = 48
  end

  * line through two codes
  reset
  option temp = $t_trim
  tran 20n 34.7u
  let vd = v(outp) - v(outn)
  meas tran vd_f1 find vd at=24.6u
  meas tran vd_f2 find vd at=29.6u
  meas tran vd_f3 find vd at=34.6u
  if $pass = 1
    let v16 = vd_f1
    let v48 = vd_f2
    let repeat_mv = 1000 * (vd_f3 - vd_f1) / 4
    set repeat_cold = $&repeat_mv
  else
    let warmed = 1000 * vd_f1 / 4
    set offset_warmed = $&warmed
    let v16 = vd_f2
    let v48 = vd_f3
  end
  let centre = floor(16 - 32 * v16 / (v48 - v16) + 0.5)
  if centre lt 1
    let centre = 1
  end
  if centre gt 62
    let centre = 62
  end
  set centre = $&centre

  * three codes about the estimate until zero lies between them
  set found = 0
  repeat 4
    if $found = 0
      let low = $centre - 1
      let high = $centre + 1
      alterparam code1 = $&low
      alterparam code2 = $centre
      alterparam code3 = $&high
      reset
      option temp = $t_trim
      tran 20n 34.7u
      let vd = v(outp) - v(outn)
      meas tran vd_low find vd at=24.6u
      meas tran vd_mid find vd at=29.6u
      meas tran vd_high find vd at=34.6u
      let best = $centre
      let vd_best = vd_mid
      if abs(vd_low) lt abs(vd_best)
        let best = $centre - 1
        let vd_best = vd_low
      end
      if abs(vd_high) lt abs(vd_best)
        let best = $centre + 1
        let vd_best = vd_high
      end
      set best = $&best
      set vd_best = $&vd_best
      let crossed = vd_low * vd_high
      if crossed le 0
        set found = 1
      else
        let next = $centre - 2
        if abs(vd_high) lt abs(vd_low)
          let next = $centre + 2
        end
        set centre = $&next
        if next lt 1
          set found = 1
        end
        if next gt 62
          set found = 1
        end
      end
    end
  end
  if $found = 0
    echo drift search: no sign change found within four trials at $t_trim C
    set unfound = 1
  end
  let trimmed = 1000 * $vd_best / 4
  if $pass = 1
    set code_cold = $best
    set offset_cold = $&trimmed
  else
    set code_hot = $best
    set offset_hot = $&trimmed
  end
end

* hot trim code at 0 C
alterparam code1 = $code_hot
alterparam code2 = $code_hot
alterparam code3 = $code_hot
reset
option temp = 0
tran 20n 24.7u
let vd = v(outp) - v(outn)
meas tran vd_use find vd at=24.6u
let cooled = 1000 * vd_use / 4
set offset_cooled = $&cooled

let worse = $offset_warmed
let other = $offset_cooled
if abs(other) gt abs(worse)
  let worse = $offset_cooled
end
echo code_cold = $code_cold
echo code_hot = $code_hot
echo offset_cold_mv = $offset_cold
echo offset_hot_mv = $offset_hot
echo offset_warmed_mv = $offset_warmed
echo offset_cooled_mv = $offset_cooled
echo frame_repeat_mv = $repeat_cold
if $unfound = 0
  echo offset_moved_mv = $&worse
end
.endc
.end
