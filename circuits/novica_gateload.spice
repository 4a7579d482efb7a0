* NOVICA column load on the shared lines
.subckt novica_gateload vdd vss vbp vbpc vbn vbnc vcm phi1

* OTA tail and pair, the pair on vcm as in the trim
XMT tail vbp vdd vdd sg13_hv_pmos w=12.06u l=2u ng=1 as=4.1p ad=4.1p ps=24.8u pd=24.8u $ copy of the OTA tail, 4 uA
XM1 fn vcm tail tail sg13_hv_pmos w=32u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ both halves of one pair device
XM2 fp vcm tail tail sg13_hv_pmos w=32u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ both halves of the other pair device

* trim DAC at its reset code 100000: the six-high stacks of novica_trimdac with all 63 unit fingers,
* because their 1890 um2 of gate area is the largest load a column puts on vbp
XMDP1 dp1 vbp vdd vdd sg13_hv_pmos w=16u l=10u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ bit 5, 32 unit fingers of 0.5u/10u, 0.29 uA into fp
XMDP2 dp2 vbp dp1 vdd sg13_hv_pmos w=16u l=10u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ series stage, same fingers as the first
XMDP3 dp3 vbp dp2 vdd sg13_hv_pmos w=16u l=10u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ series stage, same fingers as the first
XMDP4 dp4 vbp dp3 vdd sg13_hv_pmos w=16u l=10u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ series stage, same fingers as the first
XMDP5 dp5 vbp dp4 vdd sg13_hv_pmos w=16u l=10u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ series stage, same fingers as the first
XMDP6 fp vbp dp5 vdd sg13_hv_pmos w=16u l=10u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ series stage, same fingers as the first
XMDN1 dn1 vbp vdd vdd sg13_hv_pmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ bits 0 to 4, 31 unit fingers of 0.5u/10u, 0.29 uA into fn
XMDN2 dn2 vbp dn1 vdd sg13_hv_pmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ series stage, same fingers as the first
XMDN3 dn3 vbp dn2 vdd sg13_hv_pmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ series stage, same fingers as the first
XMDN4 dn4 vbp dn3 vdd sg13_hv_pmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ series stage, same fingers as the first
XMDN5 dn5 vbp dn4 vdd sg13_hv_pmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ series stage, same fingers as the first
XMDN6 fn vbp dn5 vdd sg13_hv_pmos w=15.5u l=10u ng=31 as=3.02p ad=3.02p ps=28.08u pd=28.08u $ series stage, same fingers as the first

* folding sinks, the vctl fingers on vbn as during eq
XMSP fp vbn vss vss sg13_hv_nmos w=22u l=4u ng=5 as=7.48p ad=7.48p ps=47.4u pd=47.4u $ five sink fingers of one side
XMSN fn vbn vss vss sg13_hv_nmos w=22u l=4u ng=5 as=7.48p ad=7.48p ps=47.4u pd=47.4u $ five sink fingers of the other side

* cascodes and top sources
XMNCP outp vbnc fp vss sg13_hv_nmos w=19u l=2u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u $ copy of the NMOS cascode
XMNCN outn vbnc fn vss sg13_hv_nmos w=19u l=2u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u $ copy of the NMOS cascode
XMPCP outp vbpc topp vdd sg13_hv_pmos w=9.5u l=1u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ copy of the PMOS cascode
XMPCN outn vbpc topn vdd sg13_hv_pmos w=9.5u l=1u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ copy of the PMOS cascode
XMPSP topp vbp vdd vdd sg13_hv_pmos w=9.66u l=2u ng=1 as=3.284p ad=3.284p ps=20u pd=20u $ copy of a top source
XMPSN topn vbp vdd vdd sg13_hv_pmos w=9.66u l=2u ng=1 as=3.284p ad=3.284p ps=20u pd=20u $ copy of a top source

* outputs on vcm through the eq switches
XEQP outp vdd vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS passes vcm with 1.6 V of drive, carries the column's common-mode current
XEQN outn vdd vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same on outn

* CMFB sense capacitors of both sides as one, on vbn while eq holds vctl there
XCC vbn outp cap_cmim w=11.49u l=11.49u $ both Cc, 200 fF, couples the output common mode into vbn

* CMFB refresh of both sides as one capacitor
XCR vbn cr cap_cmim w=8.11u l=8.11u $ both Cr, 100 fF, top plate on vbn in both phases while vctl sits on vbn
XRV cr phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ refresh switch to vcm in phi1
XRS cr phi1 outp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ share switch to the output outside phi1

* estimated wire loads
Cw_vbp vbp vss 20f
Cw_vbpc vbpc vss 20f
Cw_vbn vbn vss 20f
Cw_vbnc vbnc vss 20f
Cw_vcm vcm vss 30f
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends novica_gateload
