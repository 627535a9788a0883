* termination
.subckt termination outp outn vdda vss
xrp vdda outp vss rppd w=12u l=2.04u    ; 50 ohm at tt, rppd keeps the hot wcs value near 55 ohm
xrn vdda outn vss rppd w=12u l=2.04u
.ends
