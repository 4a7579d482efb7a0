NOVICA bias start-up: the bias cell and eight column loads from zero supply
.include ../circuits/novica_bias.spice
.include ../circuits/novica_gateload.spice

.param vdd=3.3 iref_value=1u
* t_ramp is the supply's rise time; iref_late 0 brings iref before the supply, 1 brings it 10 us after
.param t_ramp=1u iref_late=0
.param t_supply={1u+t_ramp} t_iref={iref_late*(t_supply+10u)} t_later={max(t_supply, t_iref+0.5u)}
.param t_end={t_later+40u}

* supply ramps from zero after 1 us
Vsup sup 0 pwl(0 0 1u 0 {t_supply} {vdd})
Rsup sup vdd 0.5
Csup vdd 0 100p

* global bias current from a supply of its own, with its output impedance
Vglobal global 0 {vdd}
Iref global iref pwl(0 0 {t_iref+1n} 0 {t_iref+0.5u} {iref_value})
Rref global iref 20meg
Cref global iref 0.5p

* bias cell and its eight columns, outputs held on vcm as while eq is asserted
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias
Xload vdd 0 vbp vbpc vbn vbnc vcm 0 novica_gateload columns=8

* samples at most 50 ns apart, so the last sample outside the band is within 50 ns of the settling time
.tran 50n {t_end}
* the control block reads t_later from this node
Vmark mark 0 {t_later}

* The settling time runs from the later of the supply and iref to the last sample of any line outside 1 %
* of its final value, read 40 us later. A line that ends far from its working point gives no figure, so a
* cell that never started cannot pass.
.control
save v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcm) v(vdd) v(mark)
run
let t_from = v(mark)[0]
let last = t_from
let dead = 0
foreach line vbp vbpc vbn vbnc vcm
  let final = v($line)[length(time) - 1]
  let outside = abs(v($line) - final) gt 0.01 * abs(final)
  let t_out = vecmax(time * outside)
  if t_out gt last
    let last = t_out
  end
  echo line_$line = $&final
end
let vdd_final = v(vdd)[length(time) - 1]
let vcm_share = v(vcm)[length(time) - 1] / vdd_final
let vbn_final = v(vbn)[length(time) - 1]
let vbp_drop = vdd_final - v(vbp)[length(time) - 1]
echo vcm_share = $&vcm_share
if abs(vcm_share - 0.5) gt 0.05
  let dead = 1
end
if vbn_final lt 0.3
  let dead = 1
end
if vbp_drop lt 0.3
  let dead = 1
end
let settle_us = 1e6 * (last - t_from)
if dead = 0
  echo settle_us = $&settle_us
else
  echo startup: a line ended away from its working point, so no settling time is given
end
.endc
.end
