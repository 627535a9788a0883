* serializer

* Gate cells
* Storage and pass devices are kept near minimum width because every device costs
* simulation time. Drivers of long select and clock lines are widened instead.
.subckt serializer_inv a y vddd vss wn=0.3u wp=0.45u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* Two-input NAND, sized to drive a select inverter
.subckt serializer_nand2 a b y vddd vss wn=0.8u wp=0.7u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpb y b vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* Two-input NOR, p stack three times wider to match the pull-down
.subckt serializer_nor2 a b y vddd vss wn=0.3u wp=0.9u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa mid a vddd vddd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* Transmission gate, conducts while en is high
* Minimum class by default, for latch inputs and the mux.
.subckt serializer_pass a y en enb vddd vss wn=0.3u wp=0.3u
xn a en y vss sg13_lv_nmos w={wn} l=0.13u
xp a enb y vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* Clocked inverter, drives y while en is high
* Minimum width by default, as a keeper it only holds a storage node against leakage.
.subckt serializer_clocked_inv a y en enb vddd vss wn=0.15u wp=0.15u
xn1 y en nmid vss sg13_lv_nmos w={wn} l=0.13u
xn2 nmid a vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y enb pmid vddd sg13_lv_pmos w={wp} l=0.13u
xp2 pmid a vddd vddd sg13_lv_pmos w={wp} l=0.13u
.ends

* Static latch, transparent while en is high, y is the inverted input
.subckt serializer_latch d y en enb vddd vss
xin d store en enb vddd vss serializer_pass
xout store y vddd vss serializer_inv wn=0.6u wp=1.0u
xhold y store enb en vddd vss serializer_clocked_inv
.ends

* Counter flip-flop on the rising edge of clkp
* qb has its own inverter, because the slave storage node behind a pass gate rose too
* slowly under the select and word clock loads at ss_cold.
.subckt serializer_flop d q qb clkp clkn vddd vss
xmaster d master clkn clkp vddd vss serializer_pass
xmasterinv master masterb vddd vss serializer_inv wn=0.6u wp=0.9u
xmasterhold masterb master clkp clkn vddd vss serializer_clocked_inv
xslave masterb slave clkp clkn vddd vss serializer_pass wn=0.6u wp=0.6u
xslaveinv slave q vddd vss serializer_inv wn=0.8u wp=1.2u
xslavehold q slave clkn clkp vddd vss serializer_clocked_inv
xqb q qb vddd vss serializer_inv wn=0.8u wp=1.2u
.ends

* Output flip-flop, q is the inverted d
* The clocked input inverter isolates the mux node and saves an inverter after the slave,
* so b is driven by the slave inverter one gate after the clk edge.
.subckt serializer_out_flop d q clkp clkn vddd vss
xmaster d master clkn clkp vddd vss serializer_clocked_inv wn=0.4u wp=0.6u
xmasterinv master masterb vddd vss serializer_inv wn=0.8u wp=1.2u
xmasterhold masterb master clkp clkn vddd vss serializer_clocked_inv
xslave masterb slave clkp clkn vddd vss serializer_pass wn=0.8u wp=0.8u
* Drives b, up to 7 decoder gates and 10 fF of wire
xslaveinv slave q vddd vss serializer_inv wn=2.0u wp=3.0u
xslavehold q slave clkn clkp vddd vss serializer_clocked_inv
.ends

.subckt serializer clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27 code28 code29 code30 code31 b0 b1 b2 b3 clk_word vddd vss

* Timing
* clk_word rises on clk edge E0, the edge on which the Johnson counter leaves 0000.
* Samples 0-3 are loaded when their latches close on E6 and samples 4-7 on E7, 7.5 ns and
* 8.75 ns after E0, so the modulator may change code until about 7 ns after E0 and again
* from E8 on. Sample 0 is on b after E7 and on t within the same period, and the drivers
* retime it on E8. rst_n is sampled by clk and must be held low for at least 4 clk cycles.

* Clock phases
* The flops take clk itself as the true phase, which saves an inverter delay before b.
* The inverter is sized for the 8 flops, 4 gate loads per flop.
xclkn clk clkn vddd vss serializer_inv wn=1.5u wp=2.2u
* wire
cclk clk vss 10f
cclkn clkn vss 10f

* Johnson counter
* Reset forces a 0 into the first stage only, the zeros then shift through the other three.
xrst rst_n rst vddd vss serializer_inv
xfeed q3 rst next0 vddd vss serializer_nor2
xcount0 next0 q0 qb0 clk clkn vddd vss serializer_flop
xcount1 q0 q1 qb1 clk clkn vddd vss serializer_flop
xcount2 q1 q2 qb2 clk clkn vddd vss serializer_flop
xcount3 q2 q3 qb3 clk clkn vddd vss serializer_flop
* wire
cnext0 next0 vss 2f
cq0 q0 vss 2f
cq1 q1 vss 2f
cq2 q2 vss 2f
cq3 q3 vss 2f
cqb0 qb0 vss 2f
cqb1 qb1 vss 2f
cqb2 qb2 vss 2f
cqb3 qb3 vss 2f

* Word clock
* Drives the modulator clock tree.
xword qb0 clk_word vddd vss serializer_inv wn=0.8u wp=1.2u
* wire
cclk_word clk_word vss 10f

* Slot selects
* One select is high in each clk period, slot j starts on clk edge Ej.
* Each decodes two adjacent counter stages, so only one input changes per edge and the selects do not glitch.
xslotb0 q0 qb1 slotb0 vddd vss serializer_nand2
xslot0 slotb0 slot0 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot0 slot0 vss 10f
cslotb0 slotb0 vss 10f
xslotb1 q1 qb2 slotb1 vddd vss serializer_nand2
xslot1 slotb1 slot1 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot1 slot1 vss 10f
cslotb1 slotb1 vss 10f
xslotb2 q2 qb3 slotb2 vddd vss serializer_nand2
xslot2 slotb2 slot2 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot2 slot2 vss 10f
cslotb2 slotb2 vss 10f
xslotb3 q3 q0 slotb3 vddd vss serializer_nand2
xslot3 slotb3 slot3 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot3 slot3 vss 10f
cslotb3 slotb3 vss 10f
xslotb4 qb0 q1 slotb4 vddd vss serializer_nand2
xslot4 slotb4 slot4 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot4 slot4 vss 10f
cslotb4 slotb4 vss 10f
xslotb5 qb1 q2 slotb5 vddd vss serializer_nand2
xslot5 slotb5 slot5 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot5 slot5 vss 10f
cslotb5 slotb5 vss 10f
xslotb6 qb2 q3 slotb6 vddd vss serializer_nand2
xslot6 slotb6 slot6 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot6 slot6 vss 10f
cslotb6 slotb6 vss 10f
xslotb7 qb3 qb0 slotb7 vddd vss serializer_nand2
xslot7 slotb7 slot7 vddd vss serializer_inv wn=1.0u wp=1.6u
* wire
cslot7 slot7 vss 10f
cslotb7 slotb7 vss 10f

* Bank enables
* Buffered apart from the mux selects, so the 16 latch loads do not slow the selects.
* The two extra inverter delays are harmless because a bank is not read next to its open slot.
xloadb0 slot5 loadb0 vddd vss serializer_inv wn=0.8u wp=1.2u
xload0 loadb0 load0 vddd vss serializer_inv wn=0.8u wp=1.2u
xloadb1 slot6 loadb1 vddd vss serializer_inv wn=0.8u wp=1.2u
xload1 loadb1 load1 vddd vss serializer_inv wn=0.8u wp=1.2u
* wire
cload0 load0 vss 10f
cloadb0 loadb0 vss 10f
cload1 load1 vss 10f
cloadb1 loadb1 vss 10f

* Word latches
* Samples 0-3 are open in slot 5 and read in slots 6, 7, 0, 1.
* Samples 4-7 are open in slot 6 and read in slots 2 to 5.
xword0 code0 held0 load0 loadb0 vddd vss serializer_latch
xword1 code1 held1 load0 loadb0 vddd vss serializer_latch
xword2 code2 held2 load0 loadb0 vddd vss serializer_latch
xword3 code3 held3 load0 loadb0 vddd vss serializer_latch
xword4 code4 held4 load0 loadb0 vddd vss serializer_latch
xword5 code5 held5 load0 loadb0 vddd vss serializer_latch
xword6 code6 held6 load0 loadb0 vddd vss serializer_latch
xword7 code7 held7 load0 loadb0 vddd vss serializer_latch
xword8 code8 held8 load0 loadb0 vddd vss serializer_latch
xword9 code9 held9 load0 loadb0 vddd vss serializer_latch
xword10 code10 held10 load0 loadb0 vddd vss serializer_latch
xword11 code11 held11 load0 loadb0 vddd vss serializer_latch
xword12 code12 held12 load0 loadb0 vddd vss serializer_latch
xword13 code13 held13 load0 loadb0 vddd vss serializer_latch
xword14 code14 held14 load0 loadb0 vddd vss serializer_latch
xword15 code15 held15 load0 loadb0 vddd vss serializer_latch
xword16 code16 held16 load1 loadb1 vddd vss serializer_latch
xword17 code17 held17 load1 loadb1 vddd vss serializer_latch
xword18 code18 held18 load1 loadb1 vddd vss serializer_latch
xword19 code19 held19 load1 loadb1 vddd vss serializer_latch
xword20 code20 held20 load1 loadb1 vddd vss serializer_latch
xword21 code21 held21 load1 loadb1 vddd vss serializer_latch
xword22 code22 held22 load1 loadb1 vddd vss serializer_latch
xword23 code23 held23 load1 loadb1 vddd vss serializer_latch
xword24 code24 held24 load1 loadb1 vddd vss serializer_latch
xword25 code25 held25 load1 loadb1 vddd vss serializer_latch
xword26 code26 held26 load1 loadb1 vddd vss serializer_latch
xword27 code27 held27 load1 loadb1 vddd vss serializer_latch
xword28 code28 held28 load1 loadb1 vddd vss serializer_latch
xword29 code29 held29 load1 loadb1 vddd vss serializer_latch
xword30 code30 held30 load1 loadb1 vddd vss serializer_latch
xword31 code31 held31 load1 loadb1 vddd vss serializer_latch
* wire
cheld0 held0 vss 2f
cheld1 held1 vss 2f
cheld2 held2 vss 2f
cheld3 held3 vss 2f
cheld4 held4 vss 2f
cheld5 held5 vss 2f
cheld6 held6 vss 2f
cheld7 held7 vss 2f
cheld8 held8 vss 2f
cheld9 held9 vss 2f
cheld10 held10 vss 2f
cheld11 held11 vss 2f
cheld12 held12 vss 2f
cheld13 held13 vss 2f
cheld14 held14 vss 2f
cheld15 held15 vss 2f
cheld16 held16 vss 2f
cheld17 held17 vss 2f
cheld18 held18 vss 2f
cheld19 held19 vss 2f
cheld20 held20 vss 2f
cheld21 held21 vss 2f
cheld22 held22 vss 2f
cheld23 held23 vss 2f
cheld24 held24 vss 2f
cheld25 held25 vss 2f
cheld26 held26 vss 2f
cheld27 held27 vss 2f
cheld28 held28 vss 2f
cheld29 held29 vss 2f
cheld30 held30 vss 2f
cheld31 held31 vss 2f

* Sample mux
* The pass gates and the latch outputs behind them are wider than the rest of the
* block, because the mux node must settle within one period at ss_cold with vddd
* 40 mV low, where minimum gates left b flops near metastable.
* Sample k is read in slot k+6 (mod 8) and launched on b by the next clk edge.
xmux0_0 held0 mux0 slot6 slotb6 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux0_1 held4 mux0 slot7 slotb7 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux0_2 held8 mux0 slot0 slotb0 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux0_3 held12 mux0 slot1 slotb1 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux0_4 held16 mux0 slot2 slotb2 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux0_5 held20 mux0 slot3 slotb3 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux0_6 held24 mux0 slot4 slotb4 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux0_7 held28 mux0 slot5 slotb5 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_0 held1 mux1 slot6 slotb6 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_1 held5 mux1 slot7 slotb7 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_2 held9 mux1 slot0 slotb0 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_3 held13 mux1 slot1 slotb1 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_4 held17 mux1 slot2 slotb2 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_5 held21 mux1 slot3 slotb3 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_6 held25 mux1 slot4 slotb4 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux1_7 held29 mux1 slot5 slotb5 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_0 held2 mux2 slot6 slotb6 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_1 held6 mux2 slot7 slotb7 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_2 held10 mux2 slot0 slotb0 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_3 held14 mux2 slot1 slotb1 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_4 held18 mux2 slot2 slotb2 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_5 held22 mux2 slot3 slotb3 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_6 held26 mux2 slot4 slotb4 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux2_7 held30 mux2 slot5 slotb5 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_0 held3 mux3 slot6 slotb6 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_1 held7 mux3 slot7 slotb7 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_2 held11 mux3 slot0 slotb0 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_3 held15 mux3 slot1 slotb1 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_4 held19 mux3 slot2 slotb2 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_5 held23 mux3 slot3 slotb3 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_6 held27 mux3 slot4 slotb4 vddd vss serializer_pass wn=0.5u wp=0.9u
xmux3_7 held31 mux3 slot5 slotb5 vddd vss serializer_pass wn=0.5u wp=0.9u
* wire
cmux0 mux0 vss 5f
cmux1 mux1 vss 5f
cmux2 mux2 vss 5f
cmux3 mux3 vss 5f

* Output flops
* The held and mux nodes carry the inverted code, the output flops restore it.
xout0 mux0 b0 clk clkn vddd vss serializer_out_flop
xout1 mux1 b1 clk clkn vddd vss serializer_out_flop
xout2 mux2 b2 clk clkn vddd vss serializer_out_flop
xout3 mux3 b3 clk clkn vddd vss serializer_out_flop
* wire
cb0 b0 vss 10f
cb1 b1 vss 10f
cb2 b2 vss 10f
cb3 b3 vss 10f
.ends
