* unit_toggle: output offset per switching event of one unit

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpark park 0 {vdd}
iref vdda iref 100u

* clock, and data that holds low, toggles on 15 clocks, then holds high
vclk clkin 0 pulse(0 {vddd} 1n 60p 60p 565p 1.25n)
xbclk clk clkin vddd 0 sg13g2_buf_4
vdata din 0 pwl(0 0 10.40n 0 10.46n {vddd} 11.65n {vddd} 11.71n 0 12.90n 0 12.96n {vddd} 14.15n {vddd} 14.21n 0 15.40n 0 15.46n {vddd} 16.65n {vddd} 16.71n 0 17.90n 0 17.96n {vddd} 19.15n {vddd} 19.21n 0 20.40n 0 20.46n {vddd} 21.65n {vddd} 21.71n 0 22.90n 0 22.96n {vddd} 24.15n {vddd} 24.21n 0 25.40n 0 25.46n {vddd} 26.65n {vddd} 26.71n 0 27.90n 0 27.96n {vddd})
xbdata d din vddd 0 sg13g2_buf_1

* unit 0 driven, the other fourteen parked on outn
xdrv clk d sw swb vddd vdda 0 switch_driver
xbias iref vbn vbc ref vdda 0 bias_mirror
xarr sw 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ swb park park park park park park park park park park park park park park
+ outp outn vbn vbc iref ref 0 unit_array
xterm outp outn vdda 0 termination
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(sw) v(swb) v(vddd)
tran 2p 40n 0 5p
let diff = v(outn) - v(outp)
let half = v(vddd)[0] / 2

* driver delay, clock edge to the crossing of sw and swb, turning on at 11 ns and off at 12.25 ns
let crossing = v(sw) - v(swb)
meas tran on_delay trig v(clk) val=half rise=9 targ crossing val=0 rise=1 td=10.9n
meas tran off_delay trig v(clk) val=half rise=10 targ crossing val=0 fall=1 td=12.1n
let driver_on_ps = 1e12 * on_delay
let driver_off_ps = 1e12 * off_delay

* a toggling unit should average halfway between its two static levels
meas tran low avg diff from=6.25n to=8.75n
meas tran toggling avg diff from=12.5n to=27.5n
meas tran high avg diff from=31n to=39n
let unit_step_mv = 1000 * (high - low)
let toggle_error_mv = 1000 * abs(toggling - (low + high) / 2)
echo "unit_step_mv = $&unit_step_mv"
echo "driver_on_ps = $&driver_on_ps"
echo "driver_off_ps = $&driver_off_ps"
echo "toggle_error_mv = $&toggle_error_mv"
.endc
.end
