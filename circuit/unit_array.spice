* unit_array
.subckt unit_array sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ outp outn vbn vbc vss
xu0 sw0 swb0 outp outn vbn vbc vss unit_cell
xu1 sw1 swb1 outp outn vbn vbc vss unit_cell
xu2 sw2 swb2 outp outn vbn vbc vss unit_cell
xu3 sw3 swb3 outp outn vbn vbc vss unit_cell
xu4 sw4 swb4 outp outn vbn vbc vss unit_cell
xu5 sw5 swb5 outp outn vbn vbc vss unit_cell
xu6 sw6 swb6 outp outn vbn vbc vss unit_cell
xu7 sw7 swb7 outp outn vbn vbc vss unit_cell
xu8 sw8 swb8 outp outn vbn vbc vss unit_cell
xu9 sw9 swb9 outp outn vbn vbc vss unit_cell
xu10 sw10 swb10 outp outn vbn vbc vss unit_cell
xu11 sw11 swb11 outp outn vbn vbc vss unit_cell
xu12 sw12 swb12 outp outn vbn vbc vss unit_cell
xu13 sw13 swb13 outp outn vbn vbc vss unit_cell
xu14 sw14 swb14 outp outn vbn vbc vss unit_cell

* dummy completing the 4x4 centroid grid, gates off
xmds vss vss vss vss sg13_lv_nmos w=80u l=1.2u ng=8     ; same as a unit source, keeps its neighbours' surroundings
xmdc vss vss vss vss sg13_lv_nmos w=100u l=0.2u ng=10  ; same as a unit cascode

* wire loads, output rails across the array
cwp outp vss 40f
cwn outn vss 40f
.ends unit_array

.subckt unit_cell sw swb outp outn vbn vbc vss
xms src vbn vss vss sg13_lv_nmos w=80u l=1.2u ng=8     ; 96 um2 for 0.4% sigma, W/L 67 keeps Vdsat low for the ss_hot stack
xmc tail vbc src vss sg13_lv_nmos w=100u l=0.2u ng=10  ; low Vdsat, raises the unit output impedance
xmp outp sw tail vss sg13_lv_nmos w=32u l=0.2u ng=4    ; L from the ss cold Vt sweep, W keeps the tail at 0.44 V
xmn outn swb tail vss sg13_lv_nmos w=32u l=0.2u ng=4
cws src vss 5f      ; wire
cwt tail vss 10f    ; wire
.ends unit_cell
