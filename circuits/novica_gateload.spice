* NOVICA column load on the shared lines
.subckt novica_gateload vdd vss vbp vbpc vbn vbnc vcm phi1 columns=1

* columns stands for that many identical columns on one rail tap: every MOS keeps its fingers and repeats
* them, each capacitor grows its area, and the wire loads add up

* OTA tail and pair, the pair on vcm as in the trim
XMT tail vbp vdd vdd sg13_hv_pmos w={columns*12.06u} l=2u ng={columns*1} as={columns*4.1p} ad={columns*4.1p} ps={columns*24.8u} pd={columns*24.8u} $ copy of the OTA tail, 4 uA
XM1 fn vcm tail tail sg13_hv_pmos w={columns*32u} l=1u ng={columns*2} as={columns*5.44p} ad={columns*5.44p} ps={columns*33.36u} pd={columns*33.36u} $ both halves of one pair device
XM2 fp vcm tail tail sg13_hv_pmos w={columns*32u} l=1u ng={columns*2} as={columns*5.44p} ad={columns*5.44p} ps={columns*33.36u} pd={columns*33.36u} $ both halves of the other pair device

* trim DAC at its reset code 100000: the six-high stacks of novica_trimdac with all 63 unit fingers,
* because their 3024 um2 of gate area is the largest load a column puts on vbp
XMDP1 dp1 vbp vdd vdd sg13_hv_pmos w={columns*25.6u} l=10u ng={columns*32} as={columns*5.104p} ad={columns*4.864p} ps={columns*39.96u} pd={columns*37.76u} $ bit 5, 32 unit fingers of 0.8u/10u, 0.31 uA into fp
XMDP2 dp2 vbp dp1 vdd sg13_hv_pmos w={columns*25.6u} l=10u ng={columns*32} as={columns*5.104p} ad={columns*4.864p} ps={columns*39.96u} pd={columns*37.76u} $ series stage, same fingers as the first
XMDP3 dp3 vbp dp2 vdd sg13_hv_pmos w={columns*25.6u} l=10u ng={columns*32} as={columns*5.104p} ad={columns*4.864p} ps={columns*39.96u} pd={columns*37.76u} $ series stage, same fingers as the first
XMDP4 dp4 vbp dp3 vdd sg13_hv_pmos w={columns*25.6u} l=10u ng={columns*32} as={columns*5.104p} ad={columns*4.864p} ps={columns*39.96u} pd={columns*37.76u} $ series stage, same fingers as the first
XMDP5 dp5 vbp dp4 vdd sg13_hv_pmos w={columns*25.6u} l=10u ng={columns*32} as={columns*5.104p} ad={columns*4.864p} ps={columns*39.96u} pd={columns*37.76u} $ series stage, same fingers as the first
XMDP6 fp vbp dp5 vdd sg13_hv_pmos w={columns*25.6u} l=10u ng={columns*32} as={columns*5.104p} ad={columns*4.864p} ps={columns*39.96u} pd={columns*37.76u} $ series stage, same fingers as the first
XMDN1 dn1 vbp vdd vdd sg13_hv_pmos w={columns*24.8u} l=10u ng={columns*31} as={columns*4.832p} ad={columns*4.832p} ps={columns*37.68u} pd={columns*37.68u} $ bits 0 to 4, 31 unit fingers of 0.8u/10u, 0.30 uA into fn
XMDN2 dn2 vbp dn1 vdd sg13_hv_pmos w={columns*24.8u} l=10u ng={columns*31} as={columns*4.832p} ad={columns*4.832p} ps={columns*37.68u} pd={columns*37.68u} $ series stage, same fingers as the first
XMDN3 dn3 vbp dn2 vdd sg13_hv_pmos w={columns*24.8u} l=10u ng={columns*31} as={columns*4.832p} ad={columns*4.832p} ps={columns*37.68u} pd={columns*37.68u} $ series stage, same fingers as the first
XMDN4 dn4 vbp dn3 vdd sg13_hv_pmos w={columns*24.8u} l=10u ng={columns*31} as={columns*4.832p} ad={columns*4.832p} ps={columns*37.68u} pd={columns*37.68u} $ series stage, same fingers as the first
XMDN5 dn5 vbp dn4 vdd sg13_hv_pmos w={columns*24.8u} l=10u ng={columns*31} as={columns*4.832p} ad={columns*4.832p} ps={columns*37.68u} pd={columns*37.68u} $ series stage, same fingers as the first
XMDN6 fn vbp dn5 vdd sg13_hv_pmos w={columns*24.8u} l=10u ng={columns*31} as={columns*4.832p} ad={columns*4.832p} ps={columns*37.68u} pd={columns*37.68u} $ series stage, same fingers as the first

* folding sinks, the vctl fingers on vbn as during eq
XMSP fp vbn vss vss sg13_hv_nmos w={columns*22u} l=4u ng={columns*5} as={columns*7.48p} ad={columns*7.48p} ps={columns*47.4u} pd={columns*47.4u} $ five sink fingers of one side
XMSN fn vbn vss vss sg13_hv_nmos w={columns*22u} l=4u ng={columns*5} as={columns*7.48p} ad={columns*7.48p} ps={columns*47.4u} pd={columns*47.4u} $ five sink fingers of the other side

* cascodes and top sources
XMNCP outp vbnc fp vss sg13_hv_nmos w={columns*19u} l=2u ng={columns*1} as={columns*6.46p} ad={columns*6.46p} ps={columns*38.68u} pd={columns*38.68u} $ copy of the NMOS cascode
XMNCN outn vbnc fn vss sg13_hv_nmos w={columns*19u} l=2u ng={columns*1} as={columns*6.46p} ad={columns*6.46p} ps={columns*38.68u} pd={columns*38.68u} $ copy of the NMOS cascode
XMPCP outp vbpc topp vdd sg13_hv_pmos w={columns*9.5u} l=1u ng={columns*1} as={columns*3.23p} ad={columns*3.23p} ps={columns*19.68u} pd={columns*19.68u} $ copy of the PMOS cascode
XMPCN outn vbpc topn vdd sg13_hv_pmos w={columns*9.5u} l=1u ng={columns*1} as={columns*3.23p} ad={columns*3.23p} ps={columns*19.68u} pd={columns*19.68u} $ copy of the PMOS cascode
XMPSP topp vbp vdd vdd sg13_hv_pmos w={columns*9.66u} l=2u ng={columns*1} as={columns*3.284p} ad={columns*3.284p} ps={columns*20u} pd={columns*20u} $ copy of a top source
XMPSN topn vbp vdd vdd sg13_hv_pmos w={columns*9.66u} l=2u ng={columns*1} as={columns*3.284p} ad={columns*3.284p} ps={columns*20u} pd={columns*20u} $ copy of a top source

* outputs on vcm through the eq switches
XEQP outp vdd vcm vss sg13_hv_nmos w={columns*1u} l=0.45u ng={columns*1} as={columns*0.34p} ad={columns*0.34p} ps={columns*2.68u} pd={columns*2.68u} $ NMOS passes vcm with 1.6 V of drive, carries the column's common-mode current
XEQN outn vdd vcm vss sg13_hv_nmos w={columns*1u} l=0.45u ng={columns*1} as={columns*0.34p} ad={columns*0.34p} ps={columns*2.68u} pd={columns*2.68u} $ the same on outn

* CMFB sense capacitors of both sides as one, on vbn while eq holds vctl there
XCC vbn outp cap_cmim w={sqrt(columns)*11.49u} l={sqrt(columns)*11.49u} $ both Cc, 200 fF, couples the output common mode into vbn

* CMFB refresh of both sides as one capacitor
XCR vbn cr cap_cmim w={sqrt(columns)*8.11u} l={sqrt(columns)*8.11u} $ both Cr, 100 fF, top plate on vbn in both phases while vctl sits on vbn
XRV cr phi1 vcm vss sg13_hv_nmos w={columns*0.5u} l=0.45u ng={columns*1} as={columns*0.17p} ad={columns*0.17p} ps={columns*1.68u} pd={columns*1.68u} $ refresh switch to vcm in phi1
XRS cr phi1 outp vdd sg13_hv_pmos w={columns*1u} l=0.45u ng={columns*1} as={columns*0.34p} ad={columns*0.34p} ps={columns*2.68u} pd={columns*2.68u} $ share switch to the output outside phi1

* estimated wire loads
Cw_vbp vbp vss {columns*20f}
Cw_vbpc vbpc vss {columns*20f}
Cw_vbn vbn vss {columns*20f}
Cw_vbnc vbnc vss {columns*20f}
Cw_vcm vcm vss {columns*30f}
Cw_outp outp vss {columns*15f}
Cw_outn outn vss {columns*15f}
.ends novica_gateload
