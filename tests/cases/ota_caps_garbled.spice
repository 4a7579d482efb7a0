* novica_ota, extracted by Magic
.subckt novica_ota vdd vss inp inn outp outn fp fn vctl vbp vbpc vbn vbnc
X0 fn inp tail tail sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 fp inn tail tail sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
Cw0 outp vss 10f
Cw1 outn vss nine
Cw2 outn outp 1e-15
Cw3 fn outp
+ 0.5f
Cw4 inp tail 4e-15
Cw5 inn tail 4.0fF
Cw6 inp vss 1.0e-15 $ after a comment
Cw7 inn vss 0.0012p
Cw8 fp fn 13.9f
Cw9 vss vss 5f
.ends novica_ota
