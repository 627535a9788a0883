* step: code 0 to 8 and back through decoder, drivers and array
.param tclk=1.25n tedge=60p tstep=10n tback=16.25n

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 100u

* clock and code, bench sources through kit buffers
vclk clkin 0 pulse(0 {vddd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
xbclk clk clkin vddd 0 sg13g2_buf_8
* clock spine to the fifteen drivers, as in the top level
cspine clk 0 30f
vb3 b3in 0 pwl(0 0 {tstep-0.3n} 0 {tstep-0.3n+tedge} {vddd} {tback-0.3n} {vddd} {tback-0.3n+tedge} 0)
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
xbias iref vbn vbc ref vdda 0 bias_mirror
xarr sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ outp outn vbn vbc iref ref 0 unit_array
xterm outp outn vdda 0 termination

* next stage, 1 pF a side
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(b3) v(vddd) v(vbc)
save v(xarr.tail0) v(xarr.tail1) v(xarr.tail2) v(xarr.tail3) v(xarr.tail4) v(xarr.tail5) v(xarr.tail6) v(xarr.tail7)
save v(xarr.tail8) v(xarr.tail9) v(xarr.tail10) v(xarr.tail11) v(xarr.tail12) v(xarr.tail13) v(xarr.tail14)
save v(xarr.src0) v(xarr.src1) v(xarr.src2) v(xarr.src3) v(xarr.src4) v(xarr.src5) v(xarr.src6) v(xarr.src7)
save v(xarr.src8) v(xarr.src9) v(xarr.src10) v(xarr.src11) v(xarr.src12) v(xarr.src13) v(xarr.src14)
tran 2p 21.3n 0 5p
let diff = v(outn) - v(outp)
let half = v(vddd)[0] / 2

* find the retiming edges of the step up and of the step back
meas tran tb3 when v(b3)=half rise=1
meas tran tclkedge when v(clk)=half rise=1 td=tb3
meas tran tb3back when v(b3)=half fall=1
meas tran tbackedge when v(clk)=half rise=1 td=tb3back
meas tran before avg diff from=7.5n to=8.5n
meas tran after avg diff from=13.2n to=14.8n
let lsb = (after - before) / 8
let step_mv = (after - before) * 1000

* last time the output leaves half an LSB of its final value
let error = abs(diff - after)
let half_lsb = lsb / 2
meas tran tsettle when error=half_lsb cross=last from=8.5n to=15n
meas tran residue max error from=14n to=14.8n
let settle_ns = (tsettle - tclkedge) * 1e9

* Over one period after an edge each tail and each cascode Vds is compared with the
* lower of its settled levels before and after the edge, so a level that moves with the
* code is not counted as a dip. vbc is followed for 4.2 ns. The step up and the step
* back run through different halves of every driver, so both edges are measured.
let tail_dip = 0
let cascode_dip = 0
let vbc_kick = 0
let vbc_settle = 0
foreach edge $&tclkedge $&tbackedge
  let quiet_start = $edge - 0.89e-9
  let quiet_end = $edge - 0.29e-9
  let period_end = $edge + 1.25e-9
  let final_start = $edge + 3.2e-9
  let record_end = $edge + 4.2e-9

  * find the deepest tail and cascode dips
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let cascode_vds = v(xarr.tail$unit) - v(xarr.src$unit)
    meas tran tail_before avg v(xarr.tail$unit) from=$&quiet_start to=$&quiet_end
    meas tran tail_after avg v(xarr.tail$unit) from=$&final_start to=$&record_end
    meas tran tail_low min v(xarr.tail$unit) from=$edge to=$&period_end
    meas tran vds_before avg cascode_vds from=$&quiet_start to=$&quiet_end
    meas tran vds_after avg cascode_vds from=$&final_start to=$&record_end
    meas tran vds_low min cascode_vds from=$edge to=$&period_end
    let tail_level = tail_before
    if tail_after < tail_level
      let tail_level = tail_after
    end
    let vds_level = vds_before
    if vds_after < vds_level
      let vds_level = vds_after
    end
    if tail_level - tail_low > tail_dip
      let tail_dip = tail_level - tail_low
    end
    if vds_level - vds_low > cascode_dip
      let cascode_dip = vds_level - vds_low
    end
  end

  * measure the kick on vbc either way
  meas tran vbc_level avg v(vbc) from=$&quiet_start to=$&quiet_end
  meas tran vbc_high max v(vbc) from=$edge to=$&record_end
  meas tran vbc_low min v(vbc) from=$edge to=$&record_end
  meas tran vbc_final avg v(vbc) from=$&final_start to=$&record_end
  if vbc_high - vbc_level > vbc_kick
    let vbc_kick = vbc_high - vbc_level
  end
  if vbc_level - vbc_low > vbc_kick
    let vbc_kick = vbc_level - vbc_low
  end

  * time vbc back within 1 mV of its final level
  let vbc_error = abs(v(vbc) - vbc_final)
  meas tran vbc_error_max max vbc_error from=$edge to=$&record_end
  if vbc_error_max > 1m
    meas tran tvbc when vbc_error=1m cross=last from=$edge to=$&record_end
    if tvbc - $edge > vbc_settle
      let vbc_settle = tvbc - $edge
    end
  end
end
let tail_dip_mv = 1000 * tail_dip
let cascode_dip_mv = 1000 * cascode_dip
let vbc_kick_mv = 1000 * vbc_kick
let vbc_settle_ns = 1e9 * vbc_settle

* keep the step for the datasheet plot
wrdata step.txt diff v(clk)

echo "step_mv = $&step_mv"
echo "settle_ns = $&settle_ns"
echo "residue_v = $&residue"
echo "tail_dip_mv = $&tail_dip_mv"
echo "cascode_dip_mv = $&cascode_dip_mv"
echo "vbc_kick_mv = $&vbc_kick_mv"
echo "vbc_settle_ns = $&vbc_settle_ns"
.endc
.end
