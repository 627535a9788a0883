* thermometer decoder

* Gate cells
* Each first-rank output drives one gate of each output half and 2 fF of wire. Each output
* gate drives a t line across the driver row (10 fF of wire and a flip-flop input). Stacked
* p devices are 2.5 to 3 times the n width because the lv pmos is weak and the t lines must
* settle within 0.8 ns of the clk edge at the slow corners.
.subckt thermometer_decoder_inv a y vddd vss wn=0.6u wp=1.0u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt thermometer_decoder_nand2 a b y vddd vss wn=1.0u wp=1.2u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpb y b vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt thermometer_decoder_nor2 a b y vddd vss wn=0.5u wp=2.4u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa mid a vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* Three-input gates, stacks of three widened by 1.5
.subckt thermometer_decoder_nand3 a b c y vddd vss wn=1.5u wp=0.9u
xna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpb y b vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpc y c vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt thermometer_decoder_nor3 a b c y vddd vss wn=0.4u wp=3.0u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa mid1 a vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpb mid2 b mid1 vddd sg13_lv_pmos w={wp} l=0.13u
xpc y c mid2 vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* y = not(a or (b and c))
.subckt thermometer_decoder_aoi21 a b c y vddd vss wn=0.5u wp=2.4u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b mid vss sg13_lv_nmos w={2*wn} l=0.13u
xnc mid c vss vss sg13_lv_nmos w={2*wn} l=0.13u
xpa pmid a vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpb y b pmid vddd sg13_lv_pmos w={wp} l=0.13u
xpc y c pmid vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* y = not(a and (b or c))
.subckt thermometer_decoder_oai21 a b c y vddd vss wn=1.0u wp=2.4u
xna y a nmid vss sg13_lv_nmos w={wn} l=0.13u
xnb nmid b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc nmid c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vddd vddd sg13_lv_pmos w={wp/2} l=0.13u
xpb y b pmid vddd sg13_lv_pmos w={wp} l=0.13u
xpc pmid c vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt thermometer_decoder b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd vss

* Lower three bits
* low_n[i] is low when b[2:0] > i.
xlow0 b2 b1 b0 low_n0 vddd vss thermometer_decoder_nor3
xlow1 b2 b1 low_n1 vddd vss thermometer_decoder_nor2 wn=0.4u wp=2.4u
xlow2 b2 b1 b0 low_n2 vddd vss thermometer_decoder_aoi21
xlow3 b2 low_n3 vddd vss thermometer_decoder_inv
xlow4 b2 b1 b0 low_n4 vddd vss thermometer_decoder_oai21
xlow5 b2 b1 low_n5 vddd vss thermometer_decoder_nand2 wn=1.0u wp=0.9u
xlow6 b2 b1 b0 low_n6 vddd vss thermometer_decoder_nand3

* Upper bit
* Drives 14 output gates.
xhigh b3 high_n vddd vss thermometer_decoder_inv wn=2.5u wp=4.0u
* wire
chigh high_n vss 5f
clow0 low_n0 vss 2f
clow1 low_n1 vss 2f
clow2 low_n2 vss 2f
clow3 low_n3 vss 2f
clow4 low_n4 vss 2f
clow5 low_n5 vss 2f
clow6 low_n6 vss 2f

* Lower half, t[i] = b3 or low[i]
xt0 high_n low_n0 t0 vddd vss thermometer_decoder_nand2
xt1 high_n low_n1 t1 vddd vss thermometer_decoder_nand2
xt2 high_n low_n2 t2 vddd vss thermometer_decoder_nand2
xt3 high_n low_n3 t3 vddd vss thermometer_decoder_nand2
xt4 high_n low_n4 t4 vddd vss thermometer_decoder_nand2
xt5 high_n low_n5 t5 vddd vss thermometer_decoder_nand2
xt6 high_n low_n6 t6 vddd vss thermometer_decoder_nand2

* Middle line, t7 = b3
xt7 high_n t7 vddd vss thermometer_decoder_inv wn=1.0u wp=1.5u

* Upper half, t[8+i] = b3 and low[i]
xt8 high_n low_n0 t8 vddd vss thermometer_decoder_nor2
xt9 high_n low_n1 t9 vddd vss thermometer_decoder_nor2
xt10 high_n low_n2 t10 vddd vss thermometer_decoder_nor2
xt11 high_n low_n3 t11 vddd vss thermometer_decoder_nor2
xt12 high_n low_n4 t12 vddd vss thermometer_decoder_nor2
xt13 high_n low_n5 t13 vddd vss thermometer_decoder_nor2
xt14 high_n low_n6 t14 vddd vss thermometer_decoder_nor2

* wire
ct0 t0 vss 10f
ct1 t1 vss 10f
ct2 t2 vss 10f
ct3 t3 vss 10f
ct4 t4 vss 10f
ct5 t5 vss 10f
ct6 t6 vss 10f
ct7 t7 vss 10f
ct8 t8 vss 10f
ct9 t9 vss 10f
ct10 t10 vss 10f
ct11 t11 vss 10f
ct12 t12 vss 10f
ct13 t13 vss 10f
ct14 t14 vss 10f
.ends
