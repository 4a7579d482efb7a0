* Transmission gate with local complement
.subckt novica_tgate a b ctl vdd vss

* pass devices
XMN a ctl b vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.9 kOhm worst with XMP at ss_hot 3.0 V, minimum L for low charge
XMP a ctlb b vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice XMN width, channel charge cancels XMN near vcm

* complement drive
XMIN ctlb ctl vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L, drives only the XMP gate
XMIP ctlb ctl vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XMIN for a symmetric threshold

* wire loads
Cw_ctlb ctlb vss 2f
Cw_a a vss 3f
Cw_b b vss 3f
.ends
