# kernelsteer datasheet

kernelsteer is a 4-bit noise-shaped current-steering transmit DAC for the baseband of a wideband OFDM radio on IHP SG13G2. You feed it eight 12-bit samples on every edge of a 100 MHz word clock, and it drives a differential current of up to 6 mA into its own 50 ohm terminations at 800 MS/s. A third-order error-feedback modulator shapes the quantization noise of the 4-bit output out of the 50 MHz band, so that a -6 dBFS tone keeps more than 60 dB of in-band SNDR. The modulator is synthesisable logic that runs on your digital supply. The back end is full custom on sg13_lv devices at 1.2 V.

## Block diagram

```
 host words            +---------------+  code[31:0]  +------------+  b[3:0]  +-------------+  t[14:0]
 x[95:0] @ 100 MHz --> | efb_modulator | -----------> | serializer | -------> | thermometer | ------+
                       |  (RTL)        |              |  8:1, /8   |          |   decoder   |       |
                       +-------^-------+              +--^------+--+          +-------------+       v
                               |  clk_word (100 MHz)     |      |                         +---------------+
                               +-------------------------+      | clk (800 MHz)           | switch_driver |
                                                                +------------------------>|  x15, retime  |
                                                                                          +-------+-------+
 iref (100 uA) --> bias_mirror --vbn, vbc--> unit_array (15 cells + switch pairs + dummies) <-----+ sw, swb
                                                   |                  |
                                                 outp               outn --> termination 50 ohm to vdda
```

The serializer divides clk by 8 and returns clk_word, which clocks the modulator. Each code turns on that many of the 15 unit currents toward outp and the rest toward outn, and every unit is retimed by its own switch driver on the clk edge.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| x[95:0] | input | host, clk_word | Sample k in x[12k+11:12k], two's complement, k = 0 first in time |
| clk | input | vddd | 800 MHz conversion clock |
| clk_word | output | vddd | 100 MHz word clock, clk divided by 8, to the modulator and your host |
| rst_n | input | vddd and host | Active-low reset of the divider and the modulator, released from a register on clk |
| iref | input | vdda | 100 uA reference current into the bias mirror |
| outp, outn | output | vdda | Differential current output, terminated on chip by 50 ohm to vdda per side |
| vdda | supply | | Termination, bias and the switch drivers' output stages, 1.2 V |
| vddd | supply | | Serializer, decoder and the drivers' flip-flops, 1.2 V |
| vss | ground | | Common ground |

Between the modulator and the back end, code[31:0] carries code k in code[4k+3:4k]. The modulator itself runs on the host's digital supply.

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.08 | 1.2 | 1.32 | V |
| vdda and vddd apart | | | 0.24 | V |
| Junction temperature | -40 | 27 | 85 | C |
| clk frequency | | 800 | | MHz |
| iref | | 100 | | uA |
| Load on outp and outn, each | | 1 | | pF |
| rst_n low | 4 | | | clk periods |

## Using it

Hold rst_n low for at least four clk periods with clk running, and release it from a register clocked by clk. clk_word rises on the first clk edge after rst_n is released. The modulator ignores x on the first two rising edges of clk_word and takes a word on every rising edge from the third on. Host sample n, counted from that first word, appears as output sample n + 48, counted in clk periods from the release of rst_n. An output sample is the mean of v(outn) - v(outp) over one clk period from the retiming edge, and each unit adds 40 mV to it.

The input is clamped to [-1184, 1183] codes. Full scale (0 dBFS) is a sine of 2048 codes, 8 units or 320 mV peak differential, so the clamp sits at -4.8 dBFS and a -6 dBFS tone passes unclamped. doc/modulator.md describes the loop, its rounding rule and the timing between the modulator and the serializer.

## Characteristics

Minimum and maximum are taken over the four corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs), ss_hot (1.08 V, 85 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). Typical is tt. Unless a row says otherwise, a figure is from the nominal die. The source column says whether a figure comes from the model, from transistors with the extracted unit array and the schematics of the other blocks, or from the routed modulator. The runs are listed below the table. Spurs and SFDR are referred to the measured tone and its -6 dBFS input level, and a 128-sample record is 128 low-pass filtered samples computed from 160 converter samples.

| Parameter | Conditions | Minimum | Typical | Maximum | Unit | Source, run |
|---|---|---|---|---|---|---|
| Resolution | thermometer units | | 15 | | units | design |
| Conversion rate | | | 800 | | MS/s | design |
| Signal band | | | 50 | | MHz | design |
| Unit current | | 398.8 | 402.0 | 406.3 | uA | transistors, array_match (1) |
| Unit current sigma | mean of 20 mismatch samples | 0.323 | 0.379 | 0.445 | % | transistors, array_match (1) |
| Termination, each side | | 45.7 | 50.0 | 54.6 | ohm | transistors, model block run (2) |
| Full-scale output | sine of 8 units at 50 ohm | | 320 | | mV peak differential | design |
| outp at code 15 | | 0.752 | 0.899 | 1.042 | V | transistors, switch_margin (1) |
| Settling to 1/2 LSB | step 0 to 8, 1 pF a side | 0.375 | 0.478 | 0.662 | ns | transistors, step (1) |
| In-band SFDR | -6 dBFS, 1 to 50 MHz, nominal die | 76.3 | 76.6 | 78.1 | dB | model (2) |
| In-band SFDR | -6 dBFS, 1 to 50 MHz, worst of 10 mismatch samples | 61.1 | 61.4 | | dB | model (1) |
| Multitone power ratio | 127 tones, -18 dBFS total, 25 MHz slot empty, nominal die | 48.2 | 48.8 | 52.9 | dB | model (2) |
| Multitone power ratio | the same, worst of 10 mismatch samples | 44.5 | 45.2 | | dB | model (1) |
| In-band SNDR | 18.75 MHz, -6 dBFS, 128-sample record | 59.3 | 60.8 | 65.3 | dB | transistors, tone (1) |
| In-band SNDR of the model | the same record | 60.4 | 61.0 | 65.0 | dB | model, tone (1) |
| Largest other in-band spur | the same record | -76.3 | -71.0 | -69.4 | dBFS | transistors, tone (1) |
| 25 MHz spur | 20 mV peak at 25 MHz on vddd | -73.5 | -72.9 | -72.4 | dBFS | transistors, supply_tone (1) |
| Largest other in-band spur | 20 mV peak at 25 MHz on vddd | -69.3 | -69.3 | -65.2 | dBFS | transistors, supply_tone (1) |
| Supply power | modulator excluded | | 8.95 | | mW | transistors, tone (1) |
| Clock edge to thermometer lines settled | | 0.353 | 0.485 | 0.766 | ns | transistors, digital (1) |
| Modulator cells | placed and routed | | 13,245 | | cells | routed modulator, flow (3) |
| Modulator core area | | | 0.269 | | mm2 | routed modulator, flow (3) |

1. Whole sign-off run (`.ci/run`) of README.md, extracted unit array.
2. `signoff sim signoff/kernelsteer.toml model --corner CORNER --samples 0`, one run a corner, extracted unit array in the block runs, made before the array was redrawn and not repeated since.
3. `signoff sim signoff/kernelsteer.toml flow`, stock OpenROAD flow on ihp-sg13g2 at 100 MHz (doc/runs.md, run 3), whose routed GDS `python3 doc/plot_layout.py` draws below. The whole sign-off run (1) gave the same figures.

In (1) the mismatch rows of the model ran 10 samples at each corner, and typical is the worst sample at tt.

## Curves

SFDR of a -6 dBFS tone against its frequency, at each corner on the nominal die (model, run 2):

![SFDR against input frequency](sfdr_model.png)

Spectrum of the 18.75 MHz tone through the transistor back end at tt, with the ideal codes behind it (extracted unit array, `make tone`):

![Tone spectrum at tt](tone_spectrum_tt.png)

The multitone spectrum about its empty slot at 25 MHz, at tt (model, run 2):

![Multitone spectrum](multitone_model.png)

The output step from code 0 to 8 at each corner, each in units of its own final step over eight (extracted unit array, `signoff sim signoff/kernelsteer.toml step --corner CORNER`):

![Step response](step_response.png)

The drawn unit array and the routed modulator:

![Unit array layout](unit_array_layout.png)

![Routed modulator](modulator_layout.png)

## Limitations

The following are not met, and signoff/pending lists them:

- The modulator loop does not close at 100 MHz at the slow Liberty corner (slow_1p08V_125C with a 5% derate). The routed block misses setup by 2.81 ns. It meets setup at the fast corner and hold at both, and the typical Liberty corner was not timed.
- With vdda at 1.08 V and vddd at 1.32 V, fast devices at 85 C leave the far switch 22 mV above saturation at code 15 in the worst of 20 mismatch samples, with 17 under 30 mV. With the supplies together at 1.08 V the same case keeps 38.3 mV. With fast devices and slow passives at 85 C, outside the corners of the specification, the margin falls to -12.1 mV at 1.08 V (`make crossings`, doc/runs.md).
- The switch gates cross low enough that the tail of a switching unit falls by 166 to 228 mV in the clock period after a transition, and vbc is kicked by up to 14.8 mV (rows tail_dip and vbc_kick, doc/failures/switch-crossing-tail-dip.md).

The model takes its transition errors from the drivers of units 0, 13 and 14 and applies them to every unit, so it does not model the spread of driver mismatch between units. Its rule for steps of more than three units was chosen by comparing with the transistor SNDR at tt and ss_cold (doc/runs.md).
