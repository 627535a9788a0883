* model toggle: one unit, then three together, through their switch drivers

.include %HEADER%
.include %NETLIST%
.include %STDCELLS%

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 100u

* clock and data through kit buffers, data moving 0.65 ns after each edge as the decoder's does
vclk clkin 0 pulse(0 {vddd} %FIRST_EDGE% 60p 60p 565p %PERIOD%)
xbclk clk clkin vddd 0 sg13g2_buf_4
vdata din 0 pwl(%DATA%)
xbdata d din vddd 0 sg13g2_buf_1
vgroup gin 0 pwl(%GROUP_DATA%)
xbgroup dgroup gin vddd 0 sg13g2_buf_1

* Units 13 and 14 follow unit 0 in the runs of three together and rest on outn otherwise.
* The other units hold a low and then a high background code: units 1 and 2 stay on
* outp, and units 3 to 12 move from outn to outp halfway through the run.
vparkon parkon 0 {vdd}
vparkmid parkmid 0 pwl(%BACKGROUND%)
vparkmidb parkmidb 0 pwl(%BACKGROUND_COMPLEMENT%)

* units 0, 13 and 14 driven, the others parked
xdrv0 clk d sw0 swb0 vddd vdda 0 switch_driver
xdrv13 clk dgroup sw13 swb13 vddd vdda 0 switch_driver
xdrv14 clk dgroup sw14 swb14 vddd vdda 0 switch_driver
xbias iref vbn vbc ref vdda 0 bias_mirror
xarr sw0 parkon parkon parkmid parkmid parkmid parkmid parkmid parkmid parkmid parkmid parkmid parkmid sw13 sw14
+ swb0 0 0 parkmidb parkmidb parkmidb parkmidb parkmidb parkmidb parkmidb parkmidb parkmidb parkmidb swb13 swb14
+ outp outn vbn vbc iref ref 0 unit_array
xterm outp outn vdda 0 termination
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save v(outp) v(outn) v(clk)
tran 2p %STOP% 0 5p
wrdata toggle.txt v(outp) v(outn) v(clk)
.endc
.end
