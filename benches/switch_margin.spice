* switch_margin: code 15 headroom of every source, cascode and switch

* supplies and reference, vddd at the crest of the 20 mV supply tone
vdda vdda 0 {vdd}
vddd vddd 0 {vddd + 0.02}
iref vdda iref 100u

* start near the bias, away from the resistor model's runaway solution
.nodeset v(vbn)=0.5 v(iref)=0.5 v(vbc)=0.7

* code 15 at every driver, clocked in by one edge
vclk clkin 0 pwl(0 0 0.3n 0 0.36n {vddd + 0.02})
xbclk clk clkin vddd 0 sg13g2_buf_4
vdata din 0 {vddd + 0.02}
xbdata d din vddd 0 sg13g2_buf_4
xd0 clk d sw0 swb0 vddd vdda 0 switch_driver
xd1 clk d sw1 swb1 vddd vdda 0 switch_driver
xd2 clk d sw2 swb2 vddd vdda 0 switch_driver
xd3 clk d sw3 swb3 vddd vdda 0 switch_driver
xd4 clk d sw4 swb4 vddd vdda 0 switch_driver
xd5 clk d sw5 swb5 vddd vdda 0 switch_driver
xd6 clk d sw6 swb6 vddd vdda 0 switch_driver
xd7 clk d sw7 swb7 vddd vdda 0 switch_driver
xd8 clk d sw8 swb8 vddd vdda 0 switch_driver
xd9 clk d sw9 swb9 vddd vdda 0 switch_driver
xd10 clk d sw10 swb10 vddd vdda 0 switch_driver
xd11 clk d sw11 swb11 vddd vdda 0 switch_driver
xd12 clk d sw12 swb12 vddd vdda 0 switch_driver
xd13 clk d sw13 swb13 vddd vdda 0 switch_driver
xd14 clk d sw14 swb14 vddd vdda 0 switch_driver

* start the slaves in the state that the edge gives, so the operating point is settled
.ic v(xd0.s)=0 v(xd1.s)=0 v(xd2.s)=0 v(xd3.s)=0 v(xd4.s)=0 v(xd5.s)=0 v(xd6.s)=0 v(xd7.s)=0
.ic v(xd8.s)=0 v(xd9.s)=0 v(xd10.s)=0 v(xd11.s)=0 v(xd12.s)=0 v(xd13.s)=0 v(xd14.s)=0

* bias, array and termination
xbias iref vbn vbc vdda 0 bias_mirror
xarr sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ outp outn vbn vbc 0 unit_array
xterm outp outn vdda 0 termination

* Extracted devices are renumbered, so Vdsat comes from one bench copy of a unit cell
* at the array's bias and output level, and the array gives only its labelled nets.
* The copy must keep the unit cell's sizes, and a tail that differs from the array's fails the run.
erepd repd 0 outp 0 1
erepg repg 0 sw0 0 1
xrs rsrc vbn 0 0 sg13_lv_nmos w=80u l=1.2u ng=8
xrc rtail vbc rsrc 0 sg13_lv_nmos w=100u l=0.2u ng=10
xrp repd repg rtail 0 sg13_lv_nmos w=40u l=0.13u ng=4

.control
set num_threads=1
tran 10p 1.5n
let last = length(time) - 1

* the output must have settled over the last half nanosecond
meas tran outp_early find v(outp) at=1n
if abs(v(outp)[last] - outp_early) > 0.5m
  echo "Error: outp still moves at the end of the run"
end

* every driver must hold its switch on
let gate_low_v = v(sw0)[last]
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if v(sw$unit)[last] < gate_low_v
    let gate_low_v = v(sw$unit)[last]
  end
end
if gate_low_v < 0.9 * v(vdda)[last]
  echo "Error: a switch gate is low at code 15"
end

* Vdsat of the copy
if abs(v(rtail)[last] - v(xarr.tail0)[last]) > 0.01
  echo "Error: the unit copy's tail is off the array's by more than 10 mV"
end
let source_vdsat = @n.xrs.nsg13_lv_nmos[vdss]
let cascode_vdsat = @n.xrc.nsg13_lv_nmos[vdss]
let switch_vdsat = @n.xrp.nsg13_lv_nmos[vdss]

* smallest margin of each device over the fifteen units
let source_margin = v(xarr.src0)[last] - source_vdsat
let cascode_margin = v(xarr.tail0)[last] - v(xarr.src0)[last] - cascode_vdsat
let switch_margin = v(outp)[last] - v(xarr.tail0)[last] - switch_vdsat
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let margin = v(xarr.src$unit)[last] - source_vdsat
  if margin < source_margin
    let source_margin = margin
  end
  let margin = v(xarr.tail$unit)[last] - v(xarr.src$unit)[last] - cascode_vdsat
  if margin < cascode_margin
    let cascode_margin = margin
  end
  let margin = v(outp)[last] - v(xarr.tail$unit)[last] - switch_vdsat
  if margin < switch_margin
    let switch_margin = margin
  end
end

let outp_low_v = v(outp)[last]
let tail_v = v(xarr.tail0)[last]
let vbc_v = v(vbc)[last]
let source_margin_mv = 1000 * source_margin
let cascode_margin_mv = 1000 * cascode_margin
let switch_margin_mv = 1000 * switch_margin
echo "outp_low_v = $&outp_low_v"
echo "tail_v = $&tail_v"
echo "vbc_v = $&vbc_v"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "switch_margin_mv = $&switch_margin_mv"
.endc
.end
