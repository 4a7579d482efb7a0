* cells written for the model tests
.subckt novica_ota vdd vss inp inn outp outn fp fn vctl vbp vbpc vbn vbnc
X0 fn inp tail tail sg13_hv_pmos w=4u l=1u ng=1 $ one finger of the pair
X1 tail inp fn tail sg13_hv_pmos
+ w=4u l=1u ng=1
X2 fp vbn vss vss sg13_hv_nmos w=4.4u l=4u
X3 vss vss vss vss sg13_hv_nmos w=4.4u l=4u
Cw0 fn fp 1.4e-14
.ends novica_ota

.subckt novica_caparray cinp cinn sump sumn outp outn vss
X0 sump cinp cap_cmim l=12.855u w=12.855u
X1 sump cinp cap_cmim l=12.855u w=12.855u
X2 sump outp cap_cmim l=12.855u w=12.855u
X3 vss vss cap_cmim l=12.855u w=12.855u
X4 sumn cinn cap_cmim l=12.855u w=12.855u
.ends novica_caparray

.subckt novica_comparator vdd vddd vss inp inn clk comp
XM1 dip inp tail tail sg13_hv_pmos w=12u l=2u ng=2 $ input pair
XM2 din inn tail tail sg13_hv_pmos w=12u l=2u ng=2
XMN5 xp dip vss vss sg13_hv_nmos w=4u l=2u ng=1
.ends
