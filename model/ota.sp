NOVICA model: OTA, trim DAC and capacitor array in the amplify phase, outputs and summing nodes held
.include @HEADER@
.include @NETLIST@

.param iref_value=1u vrst=1.75

* supply and global bias current
Vsup vdd 0 {vdd}
Iref vdd iref {iref_value}
Rref vdd iref 20meg
Cref vdd iref 0.5p
Xbias iref vdd 0 vbp vbpc vbn vbnc vcm novica_bias

* gate lines through sources that shift them one at a time
Vline_vbp vbp vbp_o dc 0
Vline_vbpc vbpc vbpc_o dc 0
Vline_vbn vbn vbn_o dc 0
Vline_vbnc vbnc vbnc_o dc 0
Vline_vcm vcm vcm_o dc 0

* switch controls of the amplify phase
Vsample sample 0 {vdd}
Vhold hold 0 0
Vrst rst 0 0
Veqo eqo 0 0

* trim code, 100000 to start with
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}
Vd0b d0b 0 {vdd}
Vd1b d1b 0 {vdd}
Vd2b d2b 0 {vdd}
Vd3b d3b 0 {vdd}
Vd4b d4b 0 {vdd}
Vd5b d5b 0 0

* input lines through their source impedance
Vinp vinp_s 0 {vrst} ac 0
Vinn vinn_s 0 {vrst}
Rinp vinp_s vinp 10k
Rinn vinn_s vinn 10k
Cinp vinp 0 1p
Cinn vinn 0 1p

* summing nodes and outputs held at vcm, each through a source that shifts or drives it
Esump sump_e 0 vcm_o 0 1
Esumn sumn_e 0 vcm_o 0 1
Eoutp outp_e 0 vcm_o 0 1
Eoutn outn_e 0 vcm_o 0 1
Vsump sump sump_e dc 0 ac 0
Vsumn sumn sumn_e dc 0 ac 0
Voutp outp outp_e dc 0 ac 0
Voutn outn outn_e dc 0 ac 0

* vctl where the CMFB holds it with the output common mode on vcm
Evctl vctl 0 vbn_o 0 1

* column core in the amplify phase, as wired in novica_column
Xtg_inp vinp cinp sample vdd 0 novica_tgate
Xtg_inn vinn cinn sample vdd 0 novica_tgate
Xtg_platep cinp vcm_o hold vdd 0 novica_tgate
Xtg_platen cinn vcm_o hold vdd 0 novica_tgate
Xtg_sump sump vcm_o hold vdd 0 novica_tgate
Xtg_sumn sumn vcm_o hold vdd 0 novica_tgate
Xtg_rstp sump outp rst vdd 0 novica_tgate
Xtg_rstn sumn outn rst vdd 0 novica_tgate
Xtg_eqp outp vcm_o eqo vdd 0 novica_tgate
Xtg_eqn outn vcm_o eqo vdd 0 novica_tgate
Xcaps cinp cinn sump sumn outp outn 0 novica_caparray
Xota vdd 0 sumn sump outp outn fp fn vctl vbp_o vbpc_o vbn_o vbnc_o novica_ota
Xdac vdd 0 vbp_o vbpc_o fp fn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b novica_trimdac

* injection across each device and into each folding node, one at a time
@INJECTORS@

.control
* ngspice's default pivot tolerance, since the 1e-20 of the channel transients can settle on a wrong operating point
option pivtol=1e-13
@RUNS@
quit
.endc
.end
