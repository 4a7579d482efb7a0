* NOVICA local bias cell
.subckt novica_bias iref vdd vss vbp vbpc vbn vbnc vcm

* NMOS reference, iref sets ngate through its own cascode and a follower
XN1C iref cascn sinkref vss sg13_hv_nmos w=5.93u l=2u ng=1 as=2.016p ad=2.016p ps=12.54u pd=12.54u $ 1 uA, density of the OTA cascode so the sink Vds matches
XN1 sinkref ngate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA, same finger as the OTA sinks
XNF vdd iref ngate vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, drops the vbn source resistance to a few hundred ohms
XNI1 ngate ngate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA follower load, absorbs what Cc and Cr couple into vbn while eq is high
XNI2 ngate ngate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second 1 uA follower load finger
XCA vss iref vss vss sg13_hv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 40 fF, dominant pole of the follower loop, larger makes vbn inductive

* PMOS reference, 1 uA mirrored from iref, pgate held by a follower
XN2 sinkp ngate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA finger
XN2C prefp cascn sinkp vss sg13_hv_nmos w=5.93u l=2u ng=1 as=2.016p ad=2.016p ps=12.54u pd=12.54u $ cascode, copy of XN1C
XP2C prefp cascp srcp vdd sg13_hv_pmos w=2.963u l=1u ng=1 as=1.007p ad=1.007p ps=6.61u pd=6.61u $ 1 uA, density of the OTA PMOS cascode
XP2 srcp pgate vdd vdd sg13_hv_pmos w=2.963u l=2u ng=1 as=1.007p ad=1.007p ps=6.61u pd=6.61u $ 1 uA, density of the OTA top sources
XPF vss prefp pgate pgate sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, keeps vbp stiff against the DAC and tail gate load
XPI pgate pgate vdd vdd sg13_hv_pmos w=2.963u l=2u ng=1 as=1.007p ad=1.007p ps=6.61u pd=6.61u $ 1 uA follower load, copy of XP2
XCB vss prefp vss vss sg13_hv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 40 fF, dominant pole of the follower loop

* NMOS cascode gate
XP3 srcn pgate vdd vdd sg13_hv_pmos w=1.48u l=2u ng=1 as=0.503p ad=0.503p ps=3.64u pd=3.64u $ 0.5 uA, half of XP2
XP3C cascn cascp srcn vdd sg13_hv_pmos w=1.48u l=1u ng=1 as=0.503p ad=0.503p ps=3.64u pd=3.64u $ cascode, half of XP2C
XN3 cascn cascn vss vss sg13_hv_nmos w=0.5u l=9u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong-inversion diode, sets the sink Vds near 0.33 V

* PMOS cascode gate
XN4 sinkc ngate vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 uA, half finger
XN4C cascp cascn sinkc vss sg13_hv_nmos w=2.965u l=2u ng=1 as=1.008p ad=1.008p ps=6.61u pd=6.61u $ cascode, half of XN1C
XP4 cascp cascp vdd vdd sg13_hv_pmos w=0.6u l=6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong-inversion diode, sets the top source Vsd near 0.3 V

* start-up
XSL1 kick tap pullup vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up on the divider tap, 0.07 to 0.2 uA
XSL2 pullup tap vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second half of the pull-up stack
XSD kick cascn vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ detector, trips near 0.8 V, below cascn at every corner
XSI vdd kick cascn vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts cascn while the cell is dead, off in operation

* gate line filters
XRN ngate vbn vss rhigh w=0.5u l=2.5u b=0 $ 11 kOhm at ss_cold, low because Cc and Cr of 16 outputs load vbn while eq is high, high enough to damp the follower
XCN vss vbn vss vss sg13_hv_nmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 1.5 pF to vss, with the column gates near 0.3 us at ss_cold
XRNC cascn vbnc vss rhigh w=0.5u l=25.5u b=0 $ 110 kOhm at ss_cold, the XN3 diode adds 400 kOhm
XCNC vss vbnc vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 0.6 pF to vss
XRP pgate vbp vss rhigh w=0.5u l=3.5u b=0 $ 15 kOhm at ss_cold, 0.9 us with the trim DACs of eight columns on the line
XCP vdd vbp vdd vdd sg13_hv_pmos w=36u l=36u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ 6 pF to vdd, damps the follower when the line is light
XRPC cascp vbpc vss rhigh w=0.5u l=25.5u b=0 $ 110 kOhm at ss_cold, the XP4 diode adds 550 kOhm
XCPC vdd vbpc vdd vdd sg13_hv_pmos w=13.5u l=13.5u ng=1 as=4.59p ad=4.59p ps=27.68u pd=27.68u $ 0.8 pF to vdd

* vcm divider
XRD1 vdd tap vss rhigh w=0.5u l=55.2u b=9 $ 1.8 MOhm at tt, 0.9 uA divider
XRD2 tap vss vss rhigh w=0.5u l=55.2u b=9 $ 1.8 MOhm at tt, matched to XRD1
XCD1 vdd tap vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 0.5 pF to vdd, with XCD2 keeps tap near vdd/2 through supply steps
XCD2 vss tap vss vss sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 0.5 pF to vss, divider noise filter near 1 us at ss_cold

* vcm buffer, single stage so the line capacitance is its dominant pole
XBT buftail vbn vss vss sg13_hv_nmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 8 uA tail, absorbs 2.4 uA at about 30 mV error
XB1 bufmirror tap buftail vss sg13_hv_nmos w=100u l=1.5u ng=1 as=34p ad=34p ps=200.68u pd=200.68u $ weak inversion for gm 100 uS, L=1.5u limits the Vds offset
XB2 vcm vcm buftail vss sg13_hv_nmos w=100u l=1.5u ng=1 as=34p ad=34p ps=200.68u pd=200.68u $ feedback device, matched to XB1
XB3 bufmirror bufmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4 uA mirror, short for a high mirror pole
XB4 vcm bufmirror vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ output, matched to XB3
XCLU vdd tap vcm vss sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ clamp, sources tens of uA only when vcm falls 0.7 V below tap at power-up
XCLD vss tap vcm vdd sg13_hv_pmos w=20u l=0.4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ clamp, sinks only when vcm rises 0.8 V above tap
XCV vss vcm vss vss sg13_hv_nmos w=30u l=30u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 4 pF to vss, sets the buffer bandwidth

* estimated wire loads
Cw_iref iref vss 10f
Cw_ngate ngate vss 10f
Cw_cascn cascn vss 5f
Cw_kick kick vss 2f
Cw_pgate pgate vss 5f
Cw_prefp prefp vss 5f
Cw_cascp cascp vss 5f
Cw_tap tap vss 5f
Cw_vcm vcm vss 10f
.ends novica_bias
