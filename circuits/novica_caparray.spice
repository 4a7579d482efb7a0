* NOVICA sampling and feedback capacitors
.subckt novica_caparray cinp cinn sump sumn outp outn vss

* sampling capacitors on the sump side
XCS1P sump cinp cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF, 1.5 fF/um2 plus 40 aF/um perimeter
XCS2P sump cinp cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF
XCS3P sump cinp cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF
XCS4P sump cinp cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF, four units for a gain of 4

* sampling capacitors on the sumn side
XCS1N sumn cinn cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF, matched to XCS1P
XCS2N sumn cinn cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF
XCS3N sumn cinn cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF
XCS4N sumn cinn cap_cmim w=12.855u l=12.855u $ Cs unit 0.25 pF, four units for a gain of 4

* feedback capacitors
XCFP sump outp cap_cmim w=12.855u l=12.855u $ Cf one unit 0.25 pF
XCFN sumn outn cap_cmim w=12.855u l=12.855u $ Cf one unit 0.25 pF, matched to XCFP

.ends novica_caparray
