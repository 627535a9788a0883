* kernelsteer back end
.subckt kernelsteer clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27 code28 code29 code30 code31
+ clk_word iref outp outn vdda vddd vss

* serializer and decoder
xser clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27 code28 code29 code30 code31
+ b0 b1 b2 b3 clk_word vddd vss serializer
xdec b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ vddd vss thermometer_decoder

* switch drivers, one per unit
xdrv0 clk t0 sw0 swb0 vddd vdda vss switch_driver
xdrv1 clk t1 sw1 swb1 vddd vdda vss switch_driver
xdrv2 clk t2 sw2 swb2 vddd vdda vss switch_driver
xdrv3 clk t3 sw3 swb3 vddd vdda vss switch_driver
xdrv4 clk t4 sw4 swb4 vddd vdda vss switch_driver
xdrv5 clk t5 sw5 swb5 vddd vdda vss switch_driver
xdrv6 clk t6 sw6 swb6 vddd vdda vss switch_driver
xdrv7 clk t7 sw7 swb7 vddd vdda vss switch_driver
xdrv8 clk t8 sw8 swb8 vddd vdda vss switch_driver
xdrv9 clk t9 sw9 swb9 vddd vdda vss switch_driver
xdrv10 clk t10 sw10 swb10 vddd vdda vss switch_driver
xdrv11 clk t11 sw11 swb11 vddd vdda vss switch_driver
xdrv12 clk t12 sw12 swb12 vddd vdda vss switch_driver
xdrv13 clk t13 sw13 swb13 vddd vdda vss switch_driver
xdrv14 clk t14 sw14 swb14 vddd vdda vss switch_driver

* bias, array, termination
xbias iref vbn vbc ref vdda vss bias_mirror
xarray sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ outp outn vbn vbc iref ref vss unit_array
xterm outp outn vdda vss termination

* clock spine to the fifteen drivers
cwclk clk vss 30f
.ends kernelsteer
