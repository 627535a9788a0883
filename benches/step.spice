* step: code 0 to 8 through decoder, drivers and array
.param tclk=1.25n tedge=60p tstep=10n

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 100u

* clock and code, bench sources through kit buffers
vclk clkin 0 pulse(0 {vddd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
xbclk clk clkin vddd 0 sg13g2_buf_8
* clock spine to the fifteen drivers, as in the top level
cspine clk 0 30f
vb3 b3in 0 pwl(0 0 {tstep-0.3n} 0 {tstep-0.3n+tedge} {vddd})
vb0 b0in 0 0
xbb0 b0 b0in vddd 0 sg13g2_buf_1
xbb1 b1 b0in vddd 0 sg13g2_buf_1
xbb2 b2 b0in vddd 0 sg13g2_buf_1
xbb3 b3 b3in vddd 0 sg13g2_buf_1

* back end
xdec b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd 0 thermometer_decoder
xd0 clk t0 sw0 swb0 vddd vdda 0 switch_driver
xd1 clk t1 sw1 swb1 vddd vdda 0 switch_driver
xd2 clk t2 sw2 swb2 vddd vdda 0 switch_driver
xd3 clk t3 sw3 swb3 vddd vdda 0 switch_driver
xd4 clk t4 sw4 swb4 vddd vdda 0 switch_driver
xd5 clk t5 sw5 swb5 vddd vdda 0 switch_driver
xd6 clk t6 sw6 swb6 vddd vdda 0 switch_driver
xd7 clk t7 sw7 swb7 vddd vdda 0 switch_driver
xd8 clk t8 sw8 swb8 vddd vdda 0 switch_driver
xd9 clk t9 sw9 swb9 vddd vdda 0 switch_driver
xd10 clk t10 sw10 swb10 vddd vdda 0 switch_driver
xd11 clk t11 sw11 swb11 vddd vdda 0 switch_driver
xd12 clk t12 sw12 swb12 vddd vdda 0 switch_driver
xd13 clk t13 sw13 swb13 vddd vdda 0 switch_driver
xd14 clk t14 sw14 swb14 vddd vdda 0 switch_driver
xbias iref vbn vbc vdda 0 bias_mirror
xarr sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ outp outn vbn vbc 0 unit_array
xterm outp outn vdda 0 termination

* next stage, 1 pF a side
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(b3) v(vddd) v(xarr.tail0)
tran 2p 15n 0 5p
let diff = v(outn) - v(outp)
let half = v(vddd)[0] / 2

* retiming edge that launches the step, the first clk rise after b3 moves
meas tran tb3 when v(b3)=half rise=1
meas tran tclkedge when v(clk)=half rise=1 td=tb3
meas tran before avg diff from=7.5n to=8.5n
meas tran after avg diff from=13.2n to=14.8n
let lsb = (after - before) / 8
let step_mv = (after - before) * 1000

* last time the output leaves half an LSB of its final value
let error = abs(diff - after)
let half_lsb = lsb / 2
meas tran tsettle when error=half_lsb cross=last
meas tran residue max error from=14n to=14.8n
let settle_ns = (tsettle - tclkedge) * 1e9
meas tran tail_dip min v(xarr.tail0) from=10n to=12.5n

* keep the step for the datasheet plot
wrdata step.txt diff v(clk)

echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"
echo "residue_v = $&residue"
echo "tail_dip_v = $&tail_dip"
.endc
.end
