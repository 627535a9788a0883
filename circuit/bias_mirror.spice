* bias_mirror
.subckt bias_mirror iref vbn vbc vdda vss

* reference leg, a quarter of a unit cell
xmrc iref vbc xref vss sg13_lv_nmos w=25u l=0.2u ng=2    ; quarter of the unit cascode
xmrs xref iref vss vss sg13_lv_nmos w=20u l=1.2u ng=2    ; quarter of the unit source, sets vbn
xrn iref vbn vss rppd w=0.5u l=10u                         ; about 5 kohm, with the cap filters vbn
xdn vbn vss cap_cmim w=26u l=26u                          ; 1 pF holds vbn against switch kickback

* cascode bias leg, 25 uA
xmcp p1 iref vss vss sg13_lv_nmos w=5u l=1.2u ng=1       ; sixteenth of the unit source
xmp1 p1 p1 vdda vdda sg13_lv_pmos w=4u l=1u ng=1         ; long L for a quiet mirror
xmp2 vbc p1 vdda vdda sg13_lv_pmos w=4u l=1u ng=1         ; 1:1 copy of the 25 uA
xmbc vbc vbc vss vss sg13_lv_nmos w=0.4u l=0.2u ng=1       ; narrow diode at the cascode length, tracks the unit Vdsat over corners
xdc vbc vss cap_cmim w=26u l=26u                          ; 1 pF holds vbc against tail kickback

.ends bias_mirror
