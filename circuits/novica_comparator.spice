* Clocked comparator with hold latch
.subckt novica_comparator vdd vddd vss inp inn clk comp

* clock complement
XMN_ck clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum L
XMP_ck clkb clk vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

* integrating preamplifier
XMT1 tail clkb vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets 4 to 10 uA across corners
XM1 dip inp tail tail sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 24 um2 for 1.3 mV sigma, wide for high gm/Id
XM2 din inn tail tail sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ same as XM1
XMR1 dip clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, so dip capacitance stays low
XMR2 din clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMR1

* regenerative latch, entered as dip and din pass the NMOS threshold
XMN5 xp dip vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 um2, its offset is divided by the preamp gain
XMN6 xn din vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as XMN5
XMN3 op on xp vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled, cascoded by XMN5 until regeneration
XMN4 on op xn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMN3
XMP3 op on vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross-coupled pull-up
XMP4 on op vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMP3
XMP5 op clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge while clk is low, minimum size
XMP6 on clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMP5

* latch output buffers, equal loads on op and on in every state
XMN_bp opb op vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum size
XMP_bp opb op vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMN_bn onb on vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMN_bp
XMP_bn onb on vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMP_bp

* hold latch, q high when inp was above inn
XMN_s1 qb onb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR, minimum size
XMN_s2 qb q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR, minimum size
XMP_s1 qb onb sp1 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR series pull-up
XMP_s2 sp1 q vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR series pull-up
XMN_r1 q opb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR, minimum size
XMN_r2 q qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR, minimum size
XMP_r1 q opb rp1 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR series pull-up
XMP_r2 rp1 qb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR series pull-up

* output stage on vddd
XMN_o1 qx q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full vdd gate drive, minimum size
XMP_o1 qx q vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ only vddd of gate drive, so wider
XMN_o2 comp qx vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the logic input and wire
XMP_o2 comp qx vddd vddd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three times the NMOS at 1.08 V supply

* wire loads
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_op op vss 2f
Cw_on on vss 2f
Cw_comp comp vss 10f
.ends
