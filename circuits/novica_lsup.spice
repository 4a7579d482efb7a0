* Level shifter from 1.2 V to 3.3 V
.subckt novica_lsup vdd vddd vss in out outb

* complement drive on vddd
XMIN inb in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u $ kit inverter size, loads the kit buffer lightly
XMIP inb in vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u $ kit inverter size

* pull-downs
XMN1 outb in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ overpowers XMP1 with its gate at 1.08 V, still flips at 0.85 V at ss_cold
XMN2 out inb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as XMN1

* cross-coupled pull-ups
XMP1 outb out vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak so XMN1 wins, rises 50 fF in under 10 ns
XMP2 out outb vdd vdd sg13_hv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as XMP1

* wire loads
Cw_inb inb vss 2f
Cw_out out vss 10f
Cw_outb outb vss 10f
.ends
