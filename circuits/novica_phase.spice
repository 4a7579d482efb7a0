* Column phase logic
.subckt novica_phase vdd vss phi1 phi2 trim_en eq rst sample hold eqo refresh share

* input inverters
XMN_p1 phi1b phi1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L, drives four latch TG gates
XMP_p1 phi1b phi1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for a mid-rail threshold
XMN_p2 phi2b phi2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L
XMP_p2 phi2b phi2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMN_te trim_enb trim_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L
XMP_te trim_enb trim_en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

* run latch, master transparent while phi1 is low
XMN_mi ma phi1b trim_enb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ D input TG, minimum size
XMP_mi ma phi1 trim_enb vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ D input TG, minimum size
XMN_ma1 mb ma mn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND with trim_enb, double width for the series pair
XMN_ma2 mn trim_enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trim_en high forces mb high, the cleared state
XMP_ma1 mb ma vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMP_ma2 mb trim_enb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMN_mf mc mb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper inverter
XMP_mf mc mb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper inverter
XMN_mk ma phi1 mc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback TG, minimum size
XMP_mk ma phi1b mc vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback TG, minimum size

* run latch, slave transparent while phi1 is high
XMN_si sa phi1 mb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave input TG, minimum size
XMP_si sa phi1b mb vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave input TG, minimum size
XMN_sa1 run sa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR with trim_en
XMN_sa2 run trim_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ trim_en high clears run at any time
XMP_sa1 run sa sn vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NOR pull-up, four times for the series pair
XMP_sa2 sn trim_en vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NOR pull-up
XMN_sf sc run vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper inverter
XMP_sf sc run vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper inverter
XMN_sk sa phi1b sc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback TG, minimum size
XMP_sk sa phi1 sc vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ feedback TG, minimum size

* run and its complement
XMN_rn runn run vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L
XMP_rn runn run vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMN_sp sample runn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives two TG control inputs and the wire
XMP_sp sample runn vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XMN_hd hold sample vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives four TG control inputs
XMP_hd hold sample vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS

* run and phi1 for reset and refresh
XMN_r1 rp run rq vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND, double width for the series pair
XMN_r2 rq phi1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND series device
XMP_r1 rp run vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMP_r2 rp phi1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMN_rs rst rp vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives two reset TGs
XMP_rs rst rp vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XMN_rf refresh rp vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the CMFB refresh switches
XMP_rf refresh rp vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS

* eq outside run
XMN_e1 ep eq eq2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND, double width for the series pair
XMN_e2 eq2 runn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND series device
XMP_e1 ep eq vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMP_e2 ep runn vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMN_eo eqo ep vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives output TGs and the CMFB eq TG
XMP_eo eqo ep vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS

* share outside run or in phi2
XMN_h1 hp run hq vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND, double width for the series pair
XMN_h2 hq phi2b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND series device
XMP_h1 hp run vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMP_h2 hp phi2b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND pull-up
XMN_h3 hn hp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ buffer first stage
XMP_h3 hn hp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMN_ho share hn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the CMFB share switches
XMP_ho share hn vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS

* wire loads
Cw_run run vss 3f
Cw_rst rst vss 20f
Cw_sample sample vss 20f
Cw_hold hold vss 20f
Cw_eqo eqo vss 20f
Cw_refresh refresh vss 20f
Cw_share share vss 20f
.ends
