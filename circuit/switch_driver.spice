* switch_driver
.subckt switch_driver clk d sw swb vddd vdda vss

* local clock phases
xic clkb clk vddd vss switch_driver_inv wn=0.6u wp=1.2u

* master latch, open while clk is low
xtm1 d m clkb clk vddd vss switch_driver_tg wn=0.3u wp=0.6u
xim1 mb m vddd vss switch_driver_inv wn=0.3u wp=0.6u
xim2 mf mb vddd vss switch_driver_inv wn=0.15u wp=0.3u        ; weak keeper
xtm2 mf m clk clkb vddd vss switch_driver_tg wn=0.15u wp=0.3u

* slave latch, open while clk is high
xts1 mb s clk clkb vddd vss switch_driver_tg wn=0.6u wp=1.2u
xis1 q s vddd vss switch_driver_inv wn=0.7u wp=1.1u          ; ratio equalizes up and down output delays
xis2 sf q vddd vss switch_driver_inv wn=0.15u wp=0.3u         ; weak keeper
xts2 sf s clkb clk vddd vss switch_driver_tg wn=0.15u wp=0.3u

* The output stage and the crossing pair run from vdda, so the switch gate's high
* level follows the termination supply and not vddd. The switch then stays saturated
* with the two supplies apart, and ripple on vddd no longer moves the unit tails.

* true path, two inversions
xit1 a q vddd vss switch_driver_inv wn=1u wp=2u
xit2 sw a vdda vss switch_driver_inv wn=2u wp=6u             ; strong rise, slow fall into the 60 fF switch gate

* complement path, an always-on gate in place of the first inverter
xtc q qd vddd vss vddd vss switch_driver_tg wn=0.6u wp=1.2u   ; sized to the delay of the first true inverter
xic2 swb qd vdda vss switch_driver_inv wn=2u wp=6u

* cross-coupled pair, its weak nmos lets the rising side lead so the crossing sits high
* Sizes were set with a one-unit toggle run, where the mean output moved by 0.05 mV
* per transition at tt and 0.4 mV at ss. Delay asymmetry between up and down steps
* turns the modulator's shaped noise into in-band error.
xx1 swb sw vdda vss switch_driver_inv wn=0.6u wp=1.5u
xx2 sw swb vdda vss switch_driver_inv wn=0.6u wp=1.5u

* wire loads to the switch gates
cwsw sw vss 8f
cwswb swb vss 8f
.ends switch_driver

.subckt switch_driver_inv y a vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends switch_driver_inv

* transmission gate, on while en is high
.subckt switch_driver_tg a y en enb vdd vss wn=0.3u wp=0.6u
xn a en y vss sg13_lv_nmos w={wn} l=0.13u
xp a enb y vdd sg13_lv_pmos w={wp} l=0.13u
.ends switch_driver_tg
