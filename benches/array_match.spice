* array_match: unit currents one at a time, and code 15 headroom

* supplies and reference
vdda vdda 0 {vdd}
vhigh high 0 {vddd}
iref vdda iref 100u

* start every operating point near the bias, away from the resistor model's runaway solution
.nodeset v(vbn)=0.5 v(iref)=0.5 v(vbc)=0.7

* switch gates, every unit toward outn to start
vsw0 sw0 0 0
vsw1 sw1 0 0
vsw2 sw2 0 0
vsw3 sw3 0 0
vsw4 sw4 0 0
vsw5 sw5 0 0
vsw6 sw6 0 0
vsw7 sw7 0 0
vsw8 sw8 0 0
vsw9 sw9 0 0
vsw10 sw10 0 0
vsw11 sw11 0 0
vsw12 sw12 0 0
vsw13 sw13 0 0
vsw14 sw14 0 0
vswb0 swb0 0 {vddd}
vswb1 swb1 0 {vddd}
vswb2 swb2 0 {vddd}
vswb3 swb3 0 {vddd}
vswb4 swb4 0 {vddd}
vswb5 swb5 0 {vddd}
vswb6 swb6 0 {vddd}
vswb7 swb7 0 {vddd}
vswb8 swb8 0 {vddd}
vswb9 swb9 0 {vddd}
vswb10 swb10 0 {vddd}
vswb11 swb11 0 {vddd}
vswb12 swb12 0 {vddd}
vswb13 swb13 0 {vddd}
vswb14 swb14 0 {vddd}

* array with ammeters at its outputs
xbias iref vbn vbc vdda 0 bias_mirror
xarr sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ arrp arrn vbn vbc 0 unit_array
vap arrp outp 0
van arrn outn 0
xterm outp outn vdda 0 termination

.control
set num_threads=1
op
let high = v(high)
set high_volts = $&high
set currents = ( )

* steer one unit at a time to outp
foreach unit_index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vsw$unit_index dc = $high_volts
  alter vswb$unit_index dc = 0
  op
  let unit = -i(vap)
  set currents = ( $currents $&unit )
  if v(vbn) > v(vdda)
    echo "Error: operating point left the supply range"
  end
  alter vsw$unit_index dc = 0
  alter vswb$unit_index dc = $high_volts
end

* unit statistics
compose current values $currents
let mean_current = mean(current)
let deviation = current - mean_current
let sigma = sqrt(mean(deviation * deviation) * 15 / 14)
let unit_current_ua = mean_current * 1e6
let unit_sigma_pct = 100 * sigma / mean_current
echo "unit_current_ua = $&unit_current_ua"
echo "unit_sigma_pct = $&unit_sigma_pct"

* code 15 with vddd 20 mV low
let droop = high - 0.02
set droop_volts = $&droop
foreach unit_index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vsw$unit_index dc = $droop_volts
  alter vswb$unit_index dc = 0
end
op
let outp_low_v = v(outp)
let source_margin = vector(15)
let cascode_margin = vector(15)
let source_margin[0] = v(xarr.xu0.src) - @n.xarr.xu0.xms.nsg13_lv_nmos[vdss]
let cascode_margin[0] = v(xarr.xu0.tail) - v(xarr.xu0.src) - @n.xarr.xu0.xmc.nsg13_lv_nmos[vdss]
let source_margin[1] = v(xarr.xu1.src) - @n.xarr.xu1.xms.nsg13_lv_nmos[vdss]
let cascode_margin[1] = v(xarr.xu1.tail) - v(xarr.xu1.src) - @n.xarr.xu1.xmc.nsg13_lv_nmos[vdss]
let source_margin[2] = v(xarr.xu2.src) - @n.xarr.xu2.xms.nsg13_lv_nmos[vdss]
let cascode_margin[2] = v(xarr.xu2.tail) - v(xarr.xu2.src) - @n.xarr.xu2.xmc.nsg13_lv_nmos[vdss]
let source_margin[3] = v(xarr.xu3.src) - @n.xarr.xu3.xms.nsg13_lv_nmos[vdss]
let cascode_margin[3] = v(xarr.xu3.tail) - v(xarr.xu3.src) - @n.xarr.xu3.xmc.nsg13_lv_nmos[vdss]
let source_margin[4] = v(xarr.xu4.src) - @n.xarr.xu4.xms.nsg13_lv_nmos[vdss]
let cascode_margin[4] = v(xarr.xu4.tail) - v(xarr.xu4.src) - @n.xarr.xu4.xmc.nsg13_lv_nmos[vdss]
let source_margin[5] = v(xarr.xu5.src) - @n.xarr.xu5.xms.nsg13_lv_nmos[vdss]
let cascode_margin[5] = v(xarr.xu5.tail) - v(xarr.xu5.src) - @n.xarr.xu5.xmc.nsg13_lv_nmos[vdss]
let source_margin[6] = v(xarr.xu6.src) - @n.xarr.xu6.xms.nsg13_lv_nmos[vdss]
let cascode_margin[6] = v(xarr.xu6.tail) - v(xarr.xu6.src) - @n.xarr.xu6.xmc.nsg13_lv_nmos[vdss]
let source_margin[7] = v(xarr.xu7.src) - @n.xarr.xu7.xms.nsg13_lv_nmos[vdss]
let cascode_margin[7] = v(xarr.xu7.tail) - v(xarr.xu7.src) - @n.xarr.xu7.xmc.nsg13_lv_nmos[vdss]
let source_margin[8] = v(xarr.xu8.src) - @n.xarr.xu8.xms.nsg13_lv_nmos[vdss]
let cascode_margin[8] = v(xarr.xu8.tail) - v(xarr.xu8.src) - @n.xarr.xu8.xmc.nsg13_lv_nmos[vdss]
let source_margin[9] = v(xarr.xu9.src) - @n.xarr.xu9.xms.nsg13_lv_nmos[vdss]
let cascode_margin[9] = v(xarr.xu9.tail) - v(xarr.xu9.src) - @n.xarr.xu9.xmc.nsg13_lv_nmos[vdss]
let source_margin[10] = v(xarr.xu10.src) - @n.xarr.xu10.xms.nsg13_lv_nmos[vdss]
let cascode_margin[10] = v(xarr.xu10.tail) - v(xarr.xu10.src) - @n.xarr.xu10.xmc.nsg13_lv_nmos[vdss]
let source_margin[11] = v(xarr.xu11.src) - @n.xarr.xu11.xms.nsg13_lv_nmos[vdss]
let cascode_margin[11] = v(xarr.xu11.tail) - v(xarr.xu11.src) - @n.xarr.xu11.xmc.nsg13_lv_nmos[vdss]
let source_margin[12] = v(xarr.xu12.src) - @n.xarr.xu12.xms.nsg13_lv_nmos[vdss]
let cascode_margin[12] = v(xarr.xu12.tail) - v(xarr.xu12.src) - @n.xarr.xu12.xmc.nsg13_lv_nmos[vdss]
let source_margin[13] = v(xarr.xu13.src) - @n.xarr.xu13.xms.nsg13_lv_nmos[vdss]
let cascode_margin[13] = v(xarr.xu13.tail) - v(xarr.xu13.src) - @n.xarr.xu13.xmc.nsg13_lv_nmos[vdss]
let source_margin[14] = v(xarr.xu14.src) - @n.xarr.xu14.xms.nsg13_lv_nmos[vdss]
let cascode_margin[14] = v(xarr.xu14.tail) - v(xarr.xu14.src) - @n.xarr.xu14.xmc.nsg13_lv_nmos[vdss]
let source_margin_mv = 1000 * vecmin(source_margin)
let cascode_margin_mv = 1000 * vecmin(cascode_margin)
let tail_v = v(xarr.xu0.tail)

echo "outp_low_v = $&outp_low_v"
echo "tail_v = $&tail_v"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
