* Six-bit trim current DAC
* Written by circuits/make_trimdac.py, so edit the script and run it again.
.subckt novica_trimdac vdd vss vbp vbpc fp fn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b

* vbpc is left unconnected, because the 60u stacks alone hold the bit currents to 0.001 % with fp and fn anywhere from 0.5 V to 1.0 V.

* bit 0, 1 unit
XMS0_1 s0_1 vbp vdd vdd sg13_hv_pmos w=0.8u l=10u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ one finger of 0.8u/10u, six in series give 9.8 nA a unit at tt, 0.5 mV a code at the OTA input
XMS0_2 s0_2 vbp s0_1 vdd sg13_hv_pmos w=0.8u l=10u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ series stage, same fingers as the first
XMS0_3 s0_3 vbp s0_2 vdd sg13_hv_pmos w=0.8u l=10u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ series stage, same fingers as the first
XMS0_4 s0_4 vbp s0_3 vdd sg13_hv_pmos w=0.8u l=10u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ series stage, same fingers as the first
XMS0_5 s0_5 vbp s0_4 vdd sg13_hv_pmos w=0.8u l=10u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ series stage, same fingers as the first
XMS0_6 c0 vbp s0_5 vdd sg13_hv_pmos w=0.8u l=10u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ series stage, same fingers as the first
XMFP0 fp d0b c0 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in triode at 0.3 uA, minimum size for low glitch charge
XMFN0 fn d0 c0 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMFP0

* bit 1, 2 units
XMS1_1 s1_1 vbp vdd vdd sg13_hv_pmos w=1.6u l=10u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ 2 fingers of 0.8u/10u, six in series give 9.8 nA a unit at tt, 0.5 mV a code at the OTA input
XMS1_2 s1_2 vbp s1_1 vdd sg13_hv_pmos w=1.6u l=10u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ series stage, same fingers as the first
XMS1_3 s1_3 vbp s1_2 vdd sg13_hv_pmos w=1.6u l=10u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ series stage, same fingers as the first
XMS1_4 s1_4 vbp s1_3 vdd sg13_hv_pmos w=1.6u l=10u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ series stage, same fingers as the first
XMS1_5 s1_5 vbp s1_4 vdd sg13_hv_pmos w=1.6u l=10u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ series stage, same fingers as the first
XMS1_6 c1 vbp s1_5 vdd sg13_hv_pmos w=1.6u l=10u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u $ series stage, same fingers as the first
XMFP1 fp d1b c1 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in triode at 0.3 uA, minimum size for low glitch charge
XMFN1 fn d1 c1 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMFP1

* bit 2, 4 units
XMS2_1 s2_1 vbp vdd vdd sg13_hv_pmos w=3.2u l=10u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ 4 fingers of 0.8u/10u, six in series give 9.8 nA a unit at tt, 0.5 mV a code at the OTA input
XMS2_2 s2_2 vbp s2_1 vdd sg13_hv_pmos w=3.2u l=10u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ series stage, same fingers as the first
XMS2_3 s2_3 vbp s2_2 vdd sg13_hv_pmos w=3.2u l=10u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ series stage, same fingers as the first
XMS2_4 s2_4 vbp s2_3 vdd sg13_hv_pmos w=3.2u l=10u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ series stage, same fingers as the first
XMS2_5 s2_5 vbp s2_4 vdd sg13_hv_pmos w=3.2u l=10u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ series stage, same fingers as the first
XMS2_6 c2 vbp s2_5 vdd sg13_hv_pmos w=3.2u l=10u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u $ series stage, same fingers as the first
XMFP2 fp d2b c2 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in triode at 0.3 uA, minimum size for low glitch charge
XMFN2 fn d2 c2 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMFP2

* bit 3, 8 units
XMS3_1 s3_1 vbp vdd vdd sg13_hv_pmos w=6.4u l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ 8 fingers of 0.8u/10u, six in series give 9.8 nA a unit at tt, 0.5 mV a code at the OTA input
XMS3_2 s3_2 vbp s3_1 vdd sg13_hv_pmos w=6.4u l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ series stage, same fingers as the first
XMS3_3 s3_3 vbp s3_2 vdd sg13_hv_pmos w=6.4u l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ series stage, same fingers as the first
XMS3_4 s3_4 vbp s3_3 vdd sg13_hv_pmos w=6.4u l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ series stage, same fingers as the first
XMS3_5 s3_5 vbp s3_4 vdd sg13_hv_pmos w=6.4u l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ series stage, same fingers as the first
XMS3_6 c3 vbp s3_5 vdd sg13_hv_pmos w=6.4u l=10u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u $ series stage, same fingers as the first
XMFP3 fp d3b c3 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in triode at 0.3 uA, minimum size for low glitch charge
XMFN3 fn d3 c3 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMFP3

* bit 4, 16 units
XMS4_1 s4_1 vbp vdd vdd sg13_hv_pmos w=12.8u l=10u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u $ 16 fingers of 0.8u/10u, six in series give 9.8 nA a unit at tt, 0.5 mV a code at the OTA input
XMS4_2 s4_2 vbp s4_1 vdd sg13_hv_pmos w=12.8u l=10u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u $ series stage, same fingers as the first
XMS4_3 s4_3 vbp s4_2 vdd sg13_hv_pmos w=12.8u l=10u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u $ series stage, same fingers as the first
XMS4_4 s4_4 vbp s4_3 vdd sg13_hv_pmos w=12.8u l=10u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u $ series stage, same fingers as the first
XMS4_5 s4_5 vbp s4_4 vdd sg13_hv_pmos w=12.8u l=10u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u $ series stage, same fingers as the first
XMS4_6 c4 vbp s4_5 vdd sg13_hv_pmos w=12.8u l=10u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u $ series stage, same fingers as the first
XMFP4 fp d4b c4 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in triode at 0.3 uA, minimum size for low glitch charge
XMFN4 fn d4 c4 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMFP4

* bit 5, 32 units
XMS5_1 s5_1 vbp vdd vdd sg13_hv_pmos w=25.6u l=10u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u $ 32 fingers of 0.8u/10u, six in series give 9.8 nA a unit at tt, 0.5 mV a code at the OTA input
XMS5_2 s5_2 vbp s5_1 vdd sg13_hv_pmos w=25.6u l=10u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u $ series stage, same fingers as the first
XMS5_3 s5_3 vbp s5_2 vdd sg13_hv_pmos w=25.6u l=10u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u $ series stage, same fingers as the first
XMS5_4 s5_4 vbp s5_3 vdd sg13_hv_pmos w=25.6u l=10u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u $ series stage, same fingers as the first
XMS5_5 s5_5 vbp s5_4 vdd sg13_hv_pmos w=25.6u l=10u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u $ series stage, same fingers as the first
XMS5_6 c5 vbp s5_5 vdd sg13_hv_pmos w=25.6u l=10u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u $ series stage, same fingers as the first
XMFP5 fp d5b c5 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in triode at 0.3 uA, minimum size for low glitch charge
XMFN5 fn d5 c5 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as XMFP5

* wire loads
Cw_vbp vbp vss 20f
Cw_fp fp vss 15f
Cw_fn fn vss 15f
.ends
