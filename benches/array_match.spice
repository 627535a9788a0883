* array_match: unit currents one at a time

* bias and termination stay schematic where the array is drawn
.include $ROOT/circuit/bias_mirror.spice
.include $ROOT/circuit/termination.spice

* supplies and reference
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
iref vdda iref 100u

* start every operating point near the bias, away from the resistor model's runaway solution
.nodeset v(vbn)=0.5 v(iref)=0.5 v(vbc)=0.7

* switch gates at the drivers' vdda rail, every unit toward outn to start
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
vswb0 swb0 0 {vdd}
vswb1 swb1 0 {vdd}
vswb2 swb2 0 {vdd}
vswb3 swb3 0 {vdd}
vswb4 swb4 0 {vdd}
vswb5 swb5 0 {vdd}
vswb6 swb6 0 {vdd}
vswb7 swb7 0 {vdd}
vswb8 swb8 0 {vdd}
vswb9 swb9 0 {vdd}
vswb10 swb10 0 {vdd}
vswb11 swb11 0 {vdd}
vswb12 swb12 0 {vdd}
vswb13 swb13 0 {vdd}
vswb14 swb14 0 {vdd}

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
.endc
.end
