* NOVICA folded-cascode OTA
.subckt novica_ota vdd vss inp inn outp outn fp fn vctl vbp vbpc vbn vbnc

* tail
XMT tail vbp vdd vdd sg13_hv_pmos w=12.06u l=2u ng=2 as=4.1p ad=4.1p ps=25.48u pd=25.48u $ 4 uA tail, width trimmed for 4.0 uA at tt, L=2u keeps the vbp line load low, two fingers amid the top sources

* input pair, common-centroid quad
XM1A fn inp tail tail sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ half of the inp device, W=32u in all for gm 30 uS at ss_hot, four 4u fingers, drains inside
XM1B fn inp tail tail sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ half of the inp device, 32 um2 a side: 0.8 mV sigma a side, 1.1 mV for the pair
XM2A fp inn tail tail sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ half of the inn device, matched to XM1A
XM2B fp inn tail tail sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ half of the inn device, matched to XM1B

* folding sinks on the outp side
XMS1P fp vbn vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ 1.1 uA finger, 10 % wider than the bias reference, L=4u for matching
XMS2P fp vbn vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ 1.1 uA finger
XMS3P fp vbn vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ 1.1 uA finger
XMS4P fp vctl vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ CMFB finger, two of five on vctl halve the common-mode error of mismatch
XMS5P fp vctl vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ CMFB finger, 1.1 uA at vctl = vbn, gm 22 uS with XMS4P

* folding sinks on the outn side
XMS1N fn vbn vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ 1.1 uA finger, 10 % wider than the bias reference, L=4u for matching
XMS2N fn vbn vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ 1.1 uA finger
XMS3N fn vbn vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ 1.1 uA finger
XMS4N fn vctl vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ CMFB finger, two of five on vctl
XMS5N fn vctl vss vss sg13_hv_nmos w=4.4u l=4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ CMFB finger, 1.1 uA at vctl = vbn, gm 22 uS with XMS4P

* NMOS cascodes
XMNCP outp vbnc fp vss sg13_hv_nmos w=19u l=2u ng=4 as=6.46p ad=3.61p ps=40.72u pd=20.52u $ 3.2 uA, weak inversion for a high folding pole, L=2u for gm/gds 190, four fingers in two cells interleaved with XMNCN
XMNCN outn vbnc fn vss sg13_hv_nmos w=19u l=2u ng=4 as=6.46p ad=3.61p ps=40.72u pd=20.52u $ 3.2 uA, matched to XMNCP

* PMOS cascodes
XMPCP outp vbpc topp vdd sg13_hv_pmos w=9.5u l=1u ng=2 as=3.23p ad=3.23p ps=20.36u pd=20.36u $ 3.2 uA, Vdsat 0.14 V for swing to vdd-0.5 V, two fingers interleaved with XMPCN
XMPCN outn vbpc topn vdd sg13_hv_pmos w=9.5u l=1u ng=2 as=3.23p ad=3.23p ps=20.36u pd=20.36u $ 3.2 uA, matched to XMPCP

* top sources
XMPSP topp vbp vdd vdd sg13_hv_pmos w=9.66u l=2u ng=2 as=3.284p ad=3.284p ps=20.68u pd=20.68u $ 3.2 uA, half tail plus half DAC plus 0.9 uA so a cascode keeps 0.3 uA through an input edge at any code, two fingers
XMPSN topn vbp vdd vdd sg13_hv_pmos w=9.66u l=2u ng=2 as=3.284p ad=3.284p ps=20.68u pd=20.68u $ 3.2 uA, matched to XMPSP

.ends novica_ota
