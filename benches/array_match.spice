* array_match: unit currents one at a time

* bias, termination and the drivers' output stage stay schematic where the array is drawn
.include $ROOT/circuit/bias_mirror.spice
.include $ROOT/circuit/termination.spice
.include $ROOT/circuit/switch_driver.spice

* supplies and reference
vdda vdda 0 {vdd}
vhigh high 0 {vddd}
iref vdda iref 100u

* start every operating point near the bias, away from the resistor model's runaway solution
.nodeset v(vbn)=0.5 v(iref)=0.5 v(vbc)=0.7

* Each gate is driven as in the switch driver, by an output inverter on vdda from a
* vddd-level input. Every unit points toward outn to start.
vin0 in0 0 {vddd}
vin1 in1 0 {vddd}
vin2 in2 0 {vddd}
vin3 in3 0 {vddd}
vin4 in4 0 {vddd}
vin5 in5 0 {vddd}
vin6 in6 0 {vddd}
vin7 in7 0 {vddd}
vin8 in8 0 {vddd}
vin9 in9 0 {vddd}
vin10 in10 0 {vddd}
vin11 in11 0 {vddd}
vin12 in12 0 {vddd}
vin13 in13 0 {vddd}
vin14 in14 0 {vddd}
vinb0 inb0 0 0
vinb1 inb1 0 0
vinb2 inb2 0 0
vinb3 inb3 0 0
vinb4 inb4 0 0
vinb5 inb5 0 0
vinb6 inb6 0 0
vinb7 inb7 0 0
vinb8 inb8 0 0
vinb9 inb9 0 0
vinb10 inb10 0 0
vinb11 inb11 0 0
vinb12 inb12 0 0
vinb13 inb13 0 0
vinb14 inb14 0 0
xgate0 sw0 in0 vdda 0 switch_driver_inv wn=2u wp=6u
xgate1 sw1 in1 vdda 0 switch_driver_inv wn=2u wp=6u
xgate2 sw2 in2 vdda 0 switch_driver_inv wn=2u wp=6u
xgate3 sw3 in3 vdda 0 switch_driver_inv wn=2u wp=6u
xgate4 sw4 in4 vdda 0 switch_driver_inv wn=2u wp=6u
xgate5 sw5 in5 vdda 0 switch_driver_inv wn=2u wp=6u
xgate6 sw6 in6 vdda 0 switch_driver_inv wn=2u wp=6u
xgate7 sw7 in7 vdda 0 switch_driver_inv wn=2u wp=6u
xgate8 sw8 in8 vdda 0 switch_driver_inv wn=2u wp=6u
xgate9 sw9 in9 vdda 0 switch_driver_inv wn=2u wp=6u
xgate10 sw10 in10 vdda 0 switch_driver_inv wn=2u wp=6u
xgate11 sw11 in11 vdda 0 switch_driver_inv wn=2u wp=6u
xgate12 sw12 in12 vdda 0 switch_driver_inv wn=2u wp=6u
xgate13 sw13 in13 vdda 0 switch_driver_inv wn=2u wp=6u
xgate14 sw14 in14 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb0 swb0 inb0 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb1 swb1 inb1 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb2 swb2 inb2 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb3 swb3 inb3 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb4 swb4 inb4 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb5 swb5 inb5 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb6 swb6 inb6 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb7 swb7 inb7 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb8 swb8 inb8 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb9 swb9 inb9 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb10 swb10 inb10 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb11 swb11 inb11 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb12 swb12 inb12 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb13 swb13 inb13 vdda 0 switch_driver_inv wn=2u wp=6u
xgateb14 swb14 inb14 vdda 0 switch_driver_inv wn=2u wp=6u

* array with ammeters at its outputs
xbias iref vbn vbc ref vdda 0 bias_mirror
xarr sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14
+ arrp arrn vbn vbc iref ref 0 unit_array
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
  alter vin$unit_index dc = 0
  alter vinb$unit_index dc = $high_volts
  op
  let unit = -i(vap)
  set currents = ( $currents $&unit )
  if v(vbn) > v(vdda)
    echo "Error: operating point left the supply range"
  end
  alter vin$unit_index dc = $high_volts
  alter vinb$unit_index dc = 0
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
