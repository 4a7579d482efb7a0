* NOVICA column load on the shared lines
.subckt novica_gateload vdd vss vbp vbpc vbn vbnc vcm phi1

* OTA tail and input pair, pair on vcm as in the trim
XMT tail vbp vdd vdd sg13_hv_pmos w=12.06u l=2u ng=1 as=4.1p ad=4.1p ps=24.8u pd=24.8u $ copy of the OTA tail, 4 uA
XM1A fn vcm tail tail sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of the OTA pair, quarter of the quad
XM1B fn vcm tail tail sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of the OTA pair
XM2A fp vcm tail tail sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of the OTA pair
XM2B fp vcm tail tail sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of the OTA pair

* trim DAC sources
XMDP fp vbp vdd vdd sg13_hv_pmos w=0.805u l=2u ng=1 as=0.274p ad=0.274p ps=2.29u pd=2.29u $ 0.3 uA, half of the 0.6 uA DAC current into fp
XMDN fn vbp vdd vdd sg13_hv_pmos w=0.805u l=2u ng=1 as=0.274p ad=0.274p ps=2.29u pd=2.29u $ 0.3 uA, half of the DAC current into fn

* OTA folding sinks
XMS1P fp vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS2P fp vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS3P fp vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS4P fp vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS5P fp vctl vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of the CMFB finger, gate on vbn through the eq TG
XMS1N fn vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS2N fn vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS3N fn vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS4N fn vbn vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of a 1.02 uA sink finger
XMS5N fn vctl vss vss sg13_hv_nmos w=4.08u l=4u ng=1 as=1.387p ad=1.387p ps=8.84u pd=8.84u $ copy of the CMFB finger

* OTA cascodes and top sources
XMNCP outp vbnc fp vss sg13_hv_nmos w=16.6u l=2u ng=1 as=5.644p ad=5.644p ps=33.88u pd=33.88u $ copy of the NMOS cascode, 2.8 uA
XMNCN outn vbnc fn vss sg13_hv_nmos w=16.6u l=2u ng=1 as=5.644p ad=5.644p ps=33.88u pd=33.88u $ copy of the NMOS cascode, 2.8 uA
XMPCP outp vbpc topp vdd sg13_hv_pmos w=8.3u l=1u ng=1 as=2.822p ad=2.822p ps=17.28u pd=17.28u $ copy of the PMOS cascode, 2.8 uA
XMPCN outn vbpc topn vdd sg13_hv_pmos w=8.3u l=1u ng=1 as=2.822p ad=2.822p ps=17.28u pd=17.28u $ copy of the PMOS cascode, 2.8 uA
XMPSP topp vbp vdd vdd sg13_hv_pmos w=8.46u l=2u ng=1 as=2.876p ad=2.876p ps=17.6u pd=17.6u $ copy of a top source, 2.8 uA
XMPSN topn vbp vdd vdd sg13_hv_pmos w=8.46u l=2u ng=1 as=2.876p ad=2.876p ps=17.6u pd=17.6u $ copy of a top source, 2.8 uA

* eq path, held on
XEOPN outp vdd vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output eq TG, carries the column's common-mode current into vcm
XEOPP outp vss vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output eq TG, PMOS half
XEONN outn vdd vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output eq TG on outn
XEONP outn vss vcm vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output eq TG on outn, PMOS half
XEQN vctl vdd vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ CMFB eq TG, holds vctl on vbn
XEQP vctl vss vbn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMFB eq TG, PMOS half

* CMFB sense capacitors, on vbn through the eq TG
XCCP vctl outp cap_cmim w=8.11u l=8.11u $ copy of Cc, 100 fF, couples the output common mode into vbn while eq is high
XCCN vctl outn cap_cmim w=8.11u l=8.11u $ copy of Cc, 100 fF

* CMFB refresh clocked by phi1
XIP phi1b phi1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter for the TG complement
XIN phi1b phi1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XCRP crtp crbp cap_cmim w=5.72u l=5.72u $ copy of Cr, 50 fF
XCRN crtn crbn cap_cmim w=5.72u l=5.72u $ copy of Cr, 50 fF
XRVPN crbp phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the refresh TG to vcm
XRVPP crbp phi1b vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the refresh TG to vcm
XRVNN crbn phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the refresh TG to vcm
XRVNP crbn phi1b vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the refresh TG to vcm
XRBP crtp phi1 vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the refresh switch to vbn
XRBN crtn phi1 vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the refresh switch to vbn
XSOPN crbp phi1b outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the share TG to outp
XSOPP crbp phi1 outp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the share TG to outp
XSONN crbn phi1b outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the share TG to outn
XSONP crbn phi1 outn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the share TG to outn
XSCP crtp phi1b vctl vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the share switch to vctl
XSCN crtn phi1b vctl vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the share switch to vctl

* estimated wire loads
Cw_vbp vbp vss 20f
Cw_vbpc vbpc vss 20f
Cw_vbn vbn vss 20f
Cw_vbnc vbnc vss 20f
Cw_vcm vcm vss 30f
Cw_outp outp vss 15f
Cw_outn outn vss 15f
Cw_fp fp vss 10f
Cw_fn fn vss 10f
Cw_tail tail vss 8f
.ends novica_gateload
