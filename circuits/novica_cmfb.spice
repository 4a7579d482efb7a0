* NOVICA switched-capacitor CMFB
.subckt novica_cmfb vdd vss outp outn vctl vcm vbn refresh share eq

* control complements
XIRP refreshb refresh vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter, drives two small PMOS gates
XIRN refreshb refresh vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XISP shareb share vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XISN shareb share vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XIEP eqb eq vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XIEN eqb eq vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* sense capacitors
XCCP vctl outp cap_cmim w=8.11u l=8.11u $ Cc 100 fF, top plate on vctl, 1/10 of the output load
XCCN vctl outn cap_cmim w=8.11u l=8.11u $ Cc 100 fF, matched to XCCP

* refresh capacitors
XCRP crtp crbp cap_cmim w=5.72u l=5.72u $ Cr 50 fF, a third of Cc+Cr moves each cycle
XCRN crtn crbn cap_cmim w=5.72u l=5.72u $ Cr 50 fF, matched to XCRP

* refresh to vcm and vbn
XRVPN crbp refresh vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ TG to vcm, minimum size for low injection
XRVPP crbp refreshb vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ TG to vcm, PMOS twice the NMOS width
XRVNN crbn refresh vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ TG to vcm, matched to XRVPN
XRVNP crbn refreshb vcm vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ TG to vcm, matched to XRVPP
XRBP crtp refresh vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NMOS alone, vbn sits below 0.9 V
XRBN crtn refresh vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NMOS alone, matched to XRBP

* share across Cc
XSOPN crbp share outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ TG to outp, passes 0.5 V to vdd-0.5 V
XSOPP crbp shareb outp vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ TG to outp, PMOS for the upper swing
XSONN crbn share outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ TG to outn, matched to XSOPN
XSONP crbn shareb outn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ TG to outn, matched to XSOPP
XSCP crtp share vctl vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NMOS alone, vctl sits near vbn
XSCN crtn share vctl vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NMOS alone, matched to XSCP

* preset of vctl
XEQN vctl eq vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ TG vctl to vbn, minimum size for low injection
XEQP vctl eqb vbn vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ TG vctl to vbn, PMOS half of the pair
.ends novica_cmfb
