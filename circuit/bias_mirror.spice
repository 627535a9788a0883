* bias_mirror
.subckt bias_mirror iref vbn vbc ref vdda vss

* reference leg, a quarter of a unit cell, its source segment drawn in the array (ref)
xmrc iref vbc ref vss sg13_lv_nmos w=25u l=0.2u ng=2     ; quarter of the unit cascode
xrn iref vbn vss rppd w=0.5u l=10u                         ; about 5 kohm, with the cap filters vbn
xdn vbn vss cap_cmim w=26u l=26u                          ; 1 pF holds vbn against switch kickback

* cascode bias leg, 400 uA
xmcp p1 iref vss vss sg13_lv_nmos w=80u l=1.2u ng=8       ; a unit source, so the leg carries one unit
xmp1 p1 p1 vdda vdda sg13_lv_pmos w=64u l=1u ng=8         ; long L for a quiet mirror, 64 um2 for matching
xmp2 vbc p1 vdda vdda sg13_lv_pmos w=64u l=1u ng=8        ; 1:1 copy of the unit current
xmbc vbc vbc vss vss sg13_lv_nmos w=7.2u l=0.2u ng=18     ; narrow fingers at the cascode length track the unit Vdsat, 1.44 um2 for 3.3 mV of sigma
xdc vbc vss cap_cmim w=64u l=64u                          ; 6 pF, four times the cascode gates, holds the kick of an 8-unit step to 7.6 to 14.8 mV (step, extracted array, 984b66e)

.ends bias_mirror
