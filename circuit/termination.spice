* termination
.subckt termination outp outn vdda vss
xrp vdda outp vss rsil w=4u l=27.4u
xrn vdda outn vss rsil w=4u l=27.4u
.ends
