kernelsteer serializer and thermometer decoder bench

* Supply
vsupply vddd 0 {vddd}

* Clock
* 800 MHz, 60 ps edges, clk edge n is mid-rise at 1 ns + (n-1) x 1.25 ns.
vclk clk_source 0 pulse(0 {vdd} 0.97n 60p 60p 565p 1.25n)
xclkbuf clk clk_source vddd 0 sg13g2_buf_4
* wire
cclk clk 0 10f

* Reset
* Released at 7.8 ns, between clk edges 6 and 7, so clk_word must rise on edge 7.
vrst rst_source 0 pwl(0 0 7.77n 0 7.83n {vdd})
xrstbuf rst_n rst_source vddd 0 sg13g2_buf_1

* Code words
* Word w follows its E0, clk edge 7 + 8w, which raises clk_word. Word 2 changes 0.17 ns
* before its E0 and word 4 changes samples 0-3 at E0 + 7.51 ns and samples 4-7 at
* E0 + 8.76 ns, the earliest and latest times that flow/orfs/constraint.sdc allows
* (doc/modulator.md). The other words change at E0 + 2.5 ns. At tt the code buffers
* delay a change as much as the clock buffer delays E0, so the code pins cross within
* 5 ps of these times, beyond each limit, and the deck prints where they cross.
* word 0: 0 15 1 14 2 13 3 12
* word 1: 4 11 5 10 6 9 7 8
* word 2: 15 0 15 0 8 7 8 7
* word 3: 5 10 9 6 3 12 11 4
* word 4: 1 2 4 8 15 14 12 0
* word 5: 13 3 7 9 0 0 15 15
* word 6: 2 12 8 6 15 15 0 0
vcode0 code_source0 0 pwl(0 0 28.33n 0 28.39n {vdd} 71.00n {vdd} 71.06n 0)
vcode1 code_source1 0 pwl(0 0 28.33n 0 28.39n {vdd} 41.00n {vdd} 41.06n 0 71.00n 0 71.06n {vdd})
vcode2 code_source2 0 pwl(0 0 21.00n 0 21.06n {vdd} 56.01n {vdd} 56.07n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode3 code_source3 0 pwl(0 0 28.33n 0 28.39n {vdd} 41.00n {vdd} 41.06n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode4 code_source4 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode5 code_source5 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 41.00n 0 41.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode6 code_source6 0 pwl(0 0 11.00n 0 11.06n {vdd} 21.00n {vdd} 21.06n 0 71.00n 0 71.06n {vdd})
vcode7 code_source7 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 41.00n 0 41.06n {vdd} 56.01n {vdd} 56.07n 0 71.00n 0 71.06n {vdd})
vcode8 code_source8 0 pwl(0 0 11.00n 0 11.06n {vdd} 56.01n {vdd} 56.07n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode9 code_source9 0 pwl(0 0 28.33n 0 28.39n {vdd} 41.00n {vdd} 41.06n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode10 code_source10 0 pwl(0 0 21.00n 0 21.06n {vdd} 41.00n {vdd} 41.06n 0 56.01n 0 56.07n {vdd} 71.00n {vdd} 71.06n 0)
vcode11 code_source11 0 pwl(0 0 28.33n 0 28.39n {vdd} 56.01n {vdd} 56.07n 0 71.00n 0 71.06n {vdd})
vcode12 code_source12 0 pwl(0 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode13 code_source13 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 41.00n 0 41.06n {vdd} 56.01n {vdd} 56.07n 0 71.00n 0 71.06n {vdd})
vcode14 code_source14 0 pwl(0 0 11.00n 0 11.06n {vdd} 21.00n {vdd} 21.06n 0 41.00n 0 41.06n {vdd} 56.01n {vdd} 56.07n 0 71.00n 0 71.06n {vdd})
vcode15 code_source15 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 56.01n 0 56.07n {vdd} 71.00n {vdd} 71.06n 0)
vcode16 code_source16 0 pwl(0 0 41.00n 0 41.06n {vdd} 61.00n {vdd} 61.06n 0 71.00n 0 71.06n {vdd})
vcode17 code_source17 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 41.00n 0 41.06n {vdd} 61.00n {vdd} 61.06n 0 71.00n 0 71.06n {vdd})
vcode18 code_source18 0 pwl(0 0 21.00n 0 21.06n {vdd} 28.33n {vdd} 28.39n 0 57.26n 0 57.32n {vdd} 61.00n {vdd} 61.06n 0 71.00n 0 71.06n {vdd})
vcode19 code_source19 0 pwl(0 0 28.33n 0 28.39n {vdd} 41.00n {vdd} 41.06n 0 57.26n 0 57.32n {vdd} 61.00n {vdd} 61.06n 0 71.00n 0 71.06n {vdd})
vcode20 code_source20 0 pwl(0 0 11.00n 0 11.06n {vdd} 41.00n {vdd} 41.06n 0 71.00n 0 71.06n {vdd})
vcode21 code_source21 0 pwl(0 0 28.33n 0 28.39n {vdd} 41.00n {vdd} 41.06n 0 57.26n 0 57.32n {vdd} 61.00n {vdd} 61.06n 0 71.00n 0 71.06n {vdd})
vcode22 code_source22 0 pwl(0 0 11.00n 0 11.06n {vdd} 21.00n {vdd} 21.06n 0 28.33n 0 28.39n {vdd} 61.00n {vdd} 61.06n 0 71.00n 0 71.06n {vdd})
vcode23 code_source23 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 41.00n 0 41.06n {vdd} 61.00n {vdd} 61.06n 0 71.00n 0 71.06n {vdd})
vcode24 code_source24 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 41.00n 0 41.06n {vdd} 57.26n {vdd} 57.32n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode25 code_source25 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 41.00n 0 41.06n {vdd} 57.26n {vdd} 57.32n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode26 code_source26 0 pwl(0 0 21.00n 0 21.06n {vdd} 28.33n {vdd} 28.39n 0 57.26n 0 57.32n {vdd} 71.00n {vdd} 71.06n 0)
vcode27 code_source27 0 pwl(0 0 28.33n 0 28.39n {vdd} 71.00n {vdd} 71.06n 0)
vcode28 code_source28 0 pwl(0 0 28.33n 0 28.39n {vdd} 41.00n {vdd} 41.06n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode29 code_source29 0 pwl(0 0 28.33n 0 28.39n {vdd} 41.00n {vdd} 41.06n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode30 code_source30 0 pwl(0 0 11.00n 0 11.06n {vdd} 21.00n {vdd} 21.06n 0 28.33n 0 28.39n {vdd} 57.26n {vdd} 57.32n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
vcode31 code_source31 0 pwl(0 0 11.00n 0 11.06n {vdd} 28.33n {vdd} 28.39n 0 61.00n 0 61.06n {vdd} 71.00n {vdd} 71.06n 0)
xcodebuf0 code0 code_source0 vddd 0 sg13g2_buf_1
xcodebuf1 code1 code_source1 vddd 0 sg13g2_buf_1
xcodebuf2 code2 code_source2 vddd 0 sg13g2_buf_1
xcodebuf3 code3 code_source3 vddd 0 sg13g2_buf_1
xcodebuf4 code4 code_source4 vddd 0 sg13g2_buf_1
xcodebuf5 code5 code_source5 vddd 0 sg13g2_buf_1
xcodebuf6 code6 code_source6 vddd 0 sg13g2_buf_1
xcodebuf7 code7 code_source7 vddd 0 sg13g2_buf_1
xcodebuf8 code8 code_source8 vddd 0 sg13g2_buf_1
xcodebuf9 code9 code_source9 vddd 0 sg13g2_buf_1
xcodebuf10 code10 code_source10 vddd 0 sg13g2_buf_1
xcodebuf11 code11 code_source11 vddd 0 sg13g2_buf_1
xcodebuf12 code12 code_source12 vddd 0 sg13g2_buf_1
xcodebuf13 code13 code_source13 vddd 0 sg13g2_buf_1
xcodebuf14 code14 code_source14 vddd 0 sg13g2_buf_1
xcodebuf15 code15 code_source15 vddd 0 sg13g2_buf_1
xcodebuf16 code16 code_source16 vddd 0 sg13g2_buf_1
xcodebuf17 code17 code_source17 vddd 0 sg13g2_buf_1
xcodebuf18 code18 code_source18 vddd 0 sg13g2_buf_1
xcodebuf19 code19 code_source19 vddd 0 sg13g2_buf_1
xcodebuf20 code20 code_source20 vddd 0 sg13g2_buf_1
xcodebuf21 code21 code_source21 vddd 0 sg13g2_buf_1
xcodebuf22 code22 code_source22 vddd 0 sg13g2_buf_1
xcodebuf23 code23 code_source23 vddd 0 sg13g2_buf_1
xcodebuf24 code24 code_source24 vddd 0 sg13g2_buf_1
xcodebuf25 code25 code_source25 vddd 0 sg13g2_buf_1
xcodebuf26 code26 code_source26 vddd 0 sg13g2_buf_1
xcodebuf27 code27 code_source27 vddd 0 sg13g2_buf_1
xcodebuf28 code28 code_source28 vddd 0 sg13g2_buf_1
xcodebuf29 code29 code_source29 vddd 0 sg13g2_buf_1
xcodebuf30 code30 code_source30 vddd 0 sg13g2_buf_1
xcodebuf31 code31 code_source31 vddd 0 sg13g2_buf_1
* wire
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f
ccode7 code7 0 5f
ccode8 code8 0 5f
ccode9 code9 0 5f
ccode10 code10 0 5f
ccode11 code11 0 5f
ccode12 code12 0 5f
ccode13 code13 0 5f
ccode14 code14 0 5f
ccode15 code15 0 5f
ccode16 code16 0 5f
ccode17 code17 0 5f
ccode18 code18 0 5f
ccode19 code19 0 5f
ccode20 code20 0 5f
ccode21 code21 0 5f
ccode22 code22 0 5f
ccode23 code23 0 5f
ccode24 code24 0 5f
ccode25 code25 0 5f
ccode26 code26 0 5f
ccode27 code27 0 5f
ccode28 code28 0 5f
ccode29 code29 0 5f
ccode30 code30 0 5f
ccode31 code31 0 5f

* Blocks under test
xserializer clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27 code28 code29 code30 code31 b0 b1 b2 b3 clk_word vddd 0 serializer
xdecoder b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd 0 thermometer_decoder

* Loads
* Each t line ends on a driver flip-flop input, about 5 fF of gate.
cword clk_word 0 5f
cload0 t0 0 5f
cload1 t1 0 5f
cload2 t2 0 5f
cload3 t3 0 5f
cload4 t4 0 5f
cload5 t5 0 5f
cload6 t6 0 5f
cload7 t7 0 5f
cload8 t8 0 5f
cload9 t9 0 5f
cload10 t10 0 5f
cload11 t11 0 5f
cload12 t12 0 5f
cload13 t13 0 5f
cload14 t14 0 5f

.control
set num_threads=1
echo "running transient"
tran 5p 78n

* Resample on the 5 ps grid
linearize v(vddd) v(clk) v(clk_word) v(code0) v(code2) v(code18) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
let half = v(vddd)[0]/2
let high = 0.9*v(vddd)[0]
let low = 0.1*v(vddd)[0]

* Check the word clock
meas tran clk_pin when v(clk)=$&half rise=1
meas tran clk_release when v(clk)=$&half rise=1 td=7.8n
meas tran word_first when v(clk_word)=$&half rise=1 td=7.8n
meas tran word_second when v(clk_word)=$&half rise=2 td=7.8n
let clk_delay = clk_pin - 1n
let clk_word_edge = floor((word_first - clk_release)/1.25n) + 1
let clk_word_period_ns = (word_second - word_first)*1e9
echo "clk_word_edge = $&clk_word_edge"
echo "clk_word_period_ns = $&clk_word_period_ns"

* Check where the early and late code changes land
meas tran word2_e0 when v(clk)=$&half rise=23
meas tran word4_e0 when v(clk)=$&half rise=39
meas tran early_at when v(code0)=$&half cross=1 td=27n
meas tran late_low_at when v(code2)=$&half cross=1 td=50n
meas tran late_high_at when v(code18)=$&half cross=1 td=50n
let early_change_ns = (early_at - word2_e0)*1e9
let late_low_change_ns = (late_low_at - word4_e0)*1e9
let late_high_change_ns = (late_high_at - word4_e0)*1e9
echo "early_change_ns = $&early_change_ns"
echo "late_low_change_ns = $&late_low_change_ns"
echo "late_high_change_ns = $&late_high_change_ns"

* Check every t line in every slot
* Sample k of word w is on b after clk edge 14 + 8w + k, and t is sampled 50 ps before the next edge.
* A line has settled once it stays beyond 10 % or 90 % of the supply on the sampled side.
compose codes values 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 15 0 15 0 8 7 8 7 5 10 9 6 3 12 11 4 1 2 4 8 15 14 12 0 13 3 7 9 0 0 15 15
let step = 5p
let errors = 0
let checked = 0
let worst = 0
let slot = 0
while slot lt length(codes)
  let edge = 1n + (13 + slot)*1.25n + clk_delay
  let first = floor(edge/step)
  let last = floor((1n + (14 + slot)*1.25n - 50p)/step)
  let code = codes[slot]
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let wave = v(t$line)[$&first,$&last]
    let level = wave[length(wave) - 1] gt half
    let want = code gt $line
    if level ne want
      let errors = errors + 1
      echo "miss: slot $&slot code $&code t$line"
    end
    let bad = level*(wave lt high) + (1 - level)*(wave gt low)
    let index = vector(length(wave))
    let settle = (first + vecmax(bad*(index + 1)))*step - edge
    if settle gt worst
      let worst = settle
    end
    let checked = checked + 1
  end
  let slot = slot + 1
end
let decode_ns = worst*1e9
echo "pattern_checked = $&checked"
echo "pattern_errors = $&errors"
echo "decode_ns = $&decode_ns"
.endc
.end
