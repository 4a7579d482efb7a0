NOVICA capacitor array: Cs over Cf on each side at 100 kHz
.include ../circuits/novica_caparray.spice

* summing nodes on AC ground, their current read through these sources
Vsump sump 0 0
Vsumn sumn 0 0

* plates driven one at a time through a small source impedance
Vcinp cinp_s 0 0 ac 0
Vcinn cinn_s 0 0 ac 0
Voutp outp_s 0 0 ac 0
Voutn outn_s 0 0 ac 0
Rcinp cinp_s cinp 100
Rcinn cinn_s cinn 100
Routp outp_s outp 100
Routn outn_s outn 100

Xcaps cinp cinn sump sumn outp outn 0 novica_caparray

.control
let omega = 2*pi*100e3

* capacitance from each plate to its summing node
alter vcinp acmag=1
ac lin 1 100k 100k
let cs_p = mag(i(vsump))/(omega*mag(v(cinp)))
alter vcinp acmag=0
alter voutp acmag=1
ac lin 1 100k 100k
let cf_p = mag(i(vsump))/(omega*mag(v(outp)))
alter voutp acmag=0
alter vcinn acmag=1
ac lin 1 100k 100k
let cs_n = mag(i(vsumn))/(omega*mag(v(cinn)))
alter vcinn acmag=0
alter voutn acmag=1
ac lin 1 100k 100k
let cf_n = mag(i(vsumn))/(omega*mag(v(outn)))

* ratios of both sides, and the one farther from 4
let cs_p_ff = ac1.cs_p*1e15
let cf_p_ff = ac2.cf_p*1e15
let cs_n_ff = ac3.cs_n*1e15
let cf_n_ff = ac4.cf_n*1e15
let ratio_p = ac1.cs_p/ac2.cf_p
let ratio_n = ac3.cs_n/ac4.cf_n
let ratio = ratio_p
if abs(ratio_n - 4) > abs(ratio_p - 4)
  let ratio = ratio_n
end
print cs_p_ff cf_p_ff cs_n_ff cf_n_ff
print ratio_p ratio_n
print ratio
.endc
.end
