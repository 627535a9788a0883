* switch_margin: headroom of every source, cascode and switch at codes 15 and 0

* drops from the pins to the farthest devices, computed by the layout script, since the extraction has no resistance
.include $ROOT/build/layout/unit_array_drops.spice
.csparam drop_out_p = {drop_outp}
.csparam drop_out_n = {drop_outn}
.csparam drop_ground = {drop_vss}
.csparam drop_source = {drop_source_link}
.csparam drop_tail = {drop_tail_link}

* supplies and reference, vddd at the crest of the 20 mV supply tone
vdda vdda 0 {vdd}
vddd vddd 0 {vddd + 0.02}
iref vdda iref 100u

* start near the bias, away from the resistor model's runaway solution
.nodeset v(vbn)=0.5 v(iref)=0.5 v(vbc)=0.7

* code 15 clocked in by one edge, then code 0 in a second run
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

* start the slaves at code 15, so that run starts settled
.ic v(xd0.s)=0 v(xd1.s)=0 v(xd2.s)=0 v(xd3.s)=0 v(xd4.s)=0 v(xd5.s)=0 v(xd6.s)=0 v(xd7.s)=0
.ic v(xd8.s)=0 v(xd9.s)=0 v(xd10.s)=0 v(xd11.s)=0 v(xd12.s)=0 v(xd13.s)=0 v(xd14.s)=0

* bias, array and termination
xbias iref vbn vbc ref vdda 0 bias_mirror
xarr sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ outp outn vbn vbc iref ref 0 unit_array
xterm outp outn vdda 0 termination

* Extracted devices are renumbered, so Vdsat comes from bench copies of a unit cell
* at the array's bias and output level, one for each output, and the array gives only
* its labelled nets. The copies must keep the unit cell's sizes, and a tail that
* differs from the array's fails the run.
erepdp repdp 0 outp 0 1
erepgp repgp 0 sw0 0 1
xrsp rsrcp vbn 0 0 sg13_lv_nmos w=80u l=1.2u ng=8
xrcp rtailp vbc rsrcp 0 sg13_lv_nmos w=100u l=0.2u ng=10
xrpp repdp repgp rtailp 0 sg13_lv_nmos w=40u l=0.13u ng=4
erepdn repdn 0 outn 0 1
erepgn repgn 0 swb0 0 1
xrsn rsrcn vbn 0 0 sg13_lv_nmos w=80u l=1.2u ng=8
xrcn rtailn vbc rsrcn 0 sg13_lv_nmos w=100u l=0.2u ng=10
xrpn repdn repgn rtailn 0 sg13_lv_nmos w=40u l=0.13u ng=4

.control
set num_threads=1
* running minima are variables, because each run starts a new plot
set switch_margin = 1
set source_margin = 1
set cascode_margin = 1
foreach code 15 0
  if $code = 15
    tran 10p 1.5n
    let early = 1n
  else
    alter vdata dc = 0
    tran 10p 2.5n
    let early = 2n
  end
  let last = length(time) - 1

  * the output must have settled over the last half nanosecond
  meas tran outp_early find v(outp) at=$&early
  if abs(v(outp)[last] - outp_early) > 0.5m
    echo "Error: outp still moves at the end of the code $code run"
  end

  * Vdsat of the copy whose switch is on, and its drain at the farthest switch of the array
  if $code = 15
    let copy_tail = v(rtailp)[last]
    let source_vdsat = @n.xrsp.nsg13_lv_nmos[vdss]
    let cascode_vdsat = @n.xrcp.nsg13_lv_nmos[vdss]
    let switch_vdsat = @n.xrpp.nsg13_lv_nmos[vdss]
    let drain_far = v(outp)[last] - drop_out_p
    let outp_low_v = v(outp)[last]
    echo "outp_low_v = $&outp_low_v"
  else
    let copy_tail = v(rtailn)[last]
    let source_vdsat = @n.xrsn.nsg13_lv_nmos[vdss]
    let cascode_vdsat = @n.xrcn.nsg13_lv_nmos[vdss]
    let switch_vdsat = @n.xrpn.nsg13_lv_nmos[vdss]
    let drain_far = v(outn)[last] - drop_out_n
    let outn_low_v = v(outn)[last]
    echo "outn_low_v = $&outn_low_v"
  end
  if abs(copy_tail - v(xarr.tail0)[last]) > 0.01
    echo "Error: the unit copy's tail is off the array's by more than 10 mV at code $code"
  end

  * smallest margin of each device over the fifteen units, the sources on the drawn ground
  let code_margin = 1
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $code = 15
      let gate = v(sw$unit)[last]
    else
      let gate = v(swb$unit)[last]
    end
    if gate < 0.9 * v(vdda)[last]
      echo "Error: the switch gate of unit $unit is low at code $code"
    end
    let source = v(xarr.src$unit)[last]
    let tail = v(xarr.tail$unit)[last]
    let margin = source - drop_source - drop_ground - source_vdsat
    if margin < $source_margin
      set source_margin = "$&margin"
    end
    let margin = tail - source - cascode_vdsat
    if margin < $cascode_margin
      set cascode_margin = "$&margin"
    end
    let margin = drain_far - tail - drop_tail - switch_vdsat
    if margin < code_margin
      let code_margin = margin
    end
  end
  let code_margin_mv = 1000 * code_margin
  if $code = 15
    let tail_v = v(xarr.tail0)[last]
    let vbc_v = v(vbc)[last]
    echo "tail_v = $&tail_v"
    echo "vbc_v = $&vbc_v"
    echo "switch_margin_outp_mv = $&code_margin_mv"
  else
    echo "switch_margin_outn_mv = $&code_margin_mv"
  end
  if code_margin < $switch_margin
    set switch_margin = "$&code_margin"
  end
end

let source_margin_mv = 1000 * $source_margin
let cascode_margin_mv = 1000 * $cascode_margin
let switch_margin_mv = 1000 * $switch_margin
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "switch_margin_mv = $&switch_margin_mv"
.endc
.end
