* NOVICA column
.subckt novica_column vdd vddd vss vinp vinn outp outn phi1 phi2 trim_en eq strobe
+ c0 c1 c2 c3 c4 c5 comp vbp vbpc vbn vbnc vcm

* level shifters from the trim logic
Xls_trim vdd vddd vss trim_en trim_h trim_hb novica_lsup
Xls_eq vdd vddd vss eq eq_h eq_hb novica_lsup
Xls_strobe vdd vddd vss strobe strobe_h strobe_hb novica_lsup
Xls_c0 vdd vddd vss c0 d0 d0b novica_lsup
Xls_c1 vdd vddd vss c1 d1 d1b novica_lsup
Xls_c2 vdd vddd vss c2 d2 d2b novica_lsup
Xls_c3 vdd vddd vss c3 d3 d3b novica_lsup
Xls_c4 vdd vddd vss c4 d4 d4b novica_lsup
Xls_c5 vdd vddd vss c5 d5 d5b novica_lsup

* switch controls
Xphase vdd vss phi1 phi2 trim_h eq_h rst sample hold eqo refresh share novica_phase

* input sampling
Xtg_inp vinp cinp sample vdd vss novica_tgate
Xtg_inn vinn cinn sample vdd vss novica_tgate

* plates and summing nodes on vcm while trimming
Xtg_platep cinp vcm hold vdd vss novica_tgate
Xtg_platen cinn vcm hold vdd vss novica_tgate
Xtg_sump sump vcm hold vdd vss novica_tgate
Xtg_sumn sumn vcm hold vdd vss novica_tgate

* reset across each Cf
Xtg_rstp sump outp rst vdd vss novica_tgate
Xtg_rstn sumn outn rst vdd vss novica_tgate

* outputs on vcm while eq is asserted
Xtg_eqp outp vcm eqo vdd vss novica_tgate
Xtg_eqn outn vcm eqo vdd vss novica_tgate

* amplifier core
Xcaps cinp cinn sump sumn outp outn vss novica_caparray
Xota vdd vss sumn sump outp outn fp fn vctl vbp vbpc vbn vbnc novica_ota
Xcmfb vdd vss outp outn vctl vcm vbn refresh share eqo novica_cmfb
Xdac vdd vss vbp vbpc fp fn d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b novica_trimdac
Xcomp vdd vddd vss outp outn strobe_h comp novica_comparator

* estimated wire loads of the column routing
Cw_cinp cinp vss 15f
Cw_cinn cinn vss 15f
Cw_sump sump vss 10f
Cw_sumn sumn vss 10f
Cw_outp outp vss 25f
Cw_outn outn vss 25f
Cw_vctl vctl vss 5f
.ends novica_column
