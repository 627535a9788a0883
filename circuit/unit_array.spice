* unit_array
.subckt unit_array sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ outp outn vbn vbc iref ref vss

* units, src and tail labelled in the drawn top cell for the benches
xu0 sw0 swb0 outp outn vbn vbc src0 tail0 vss unit_cell
xu1 sw1 swb1 outp outn vbn vbc src1 tail1 vss unit_cell
xu2 sw2 swb2 outp outn vbn vbc src2 tail2 vss unit_cell
xu3 sw3 swb3 outp outn vbn vbc src3 tail3 vss unit_cell
xu4 sw4 swb4 outp outn vbn vbc src4 tail4 vss unit_cell
xu5 sw5 swb5 outp outn vbn vbc src5 tail5 vss unit_cell
xu6 sw6 swb6 outp outn vbn vbc src6 tail6 vss unit_cell
xu7 sw7 swb7 outp outn vbn vbc src7 tail7 vss unit_cell
xu8 sw8 swb8 outp outn vbn vbc src8 tail8 vss unit_cell
xu9 sw9 swb9 outp outn vbn vbc src9 tail9 vss unit_cell
xu10 sw10 swb10 outp outn vbn vbc src10 tail10 vss unit_cell
xu11 sw11 swb11 outp outn vbn vbc src11 tail11 vss unit_cell
xu12 sw12 swb12 outp outn vbn vbc src12 tail12 vss unit_cell
xu13 sw13 swb13 outp outn vbn vbc src13 tail13 vss unit_cell
xu14 sw14 swb14 outp outn vbn vbc src14 tail14 vss unit_cell

* mirror reference, one source segment in the matrix on the units' own ground
xmr ref iref vss vss sg13_lv_nmos w=20u l=1.2u ng=2    ; one segment, a quarter of the unit source it mirrors

* dummy source segments, three spare cells of the 8x8 matrix and a ring of 36 around it
xds0 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds1 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds2 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds3 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds4 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds5 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds6 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds7 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds8 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds9 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds10 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds11 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds12 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds13 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds14 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds15 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds16 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds17 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds18 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds19 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds20 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds21 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds22 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds23 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds24 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds25 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds26 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds27 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds28 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds29 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds30 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds31 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds32 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds33 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds34 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds35 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds36 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds37 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xds38 vss vss vss vss sg13_lv_nmos w=20u l=1.2u ng=2

* dummy cascodes at the ends of the cascode row
xdc0 vss vss vss vss sg13_lv_nmos w=100u l=0.2u ng=10
xdc1 vss vss vss vss sg13_lv_nmos w=100u l=0.2u ng=10

* dummy switch pairs at the ends of the switch row, one drain on each output
xdsp0 outp vss vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xdsn0 outn vss vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xdsp1 outp vss vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xdsn1 outn vss vss vss sg13_lv_nmos w=40u l=0.13u ng=4
.ends unit_array

.subckt unit_cell sw swb outp outn vbn vbc src tail vss
* source in four common-centroid segments, 96 um2 in all for 0.4% sigma, W/L 67 keeps Vdsat low
xmsa src vbn vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xmsb src vbn vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xmsc src vbn vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xmsd src vbn vss vss sg13_lv_nmos w=20u l=1.2u ng=2
xmc tail vbc src vss sg13_lv_nmos w=100u l=0.2u ng=10  ; low Vdsat, raises the unit output impedance
xmp outp sw tail vss sg13_lv_nmos w=40u l=0.13u ng=4    ; minimum L for the highest Vt, which keeps the switch saturated at ff_hot
xmn outn swb tail vss sg13_lv_nmos w=40u l=0.13u ng=4
.ends unit_cell
