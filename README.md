# Visnel

Visnel is a duty-cycled photodiode transimpedance front end on SKY130 for a wearable pulse-oximetry and heart-rate chip. It converts the current of a 10 pF photodiode into a voltage on a 2 pF ADC sampling capacitor with 100 kOhm of transimpedance and 160 pA rms of input noise from 100 Hz to 100 kHz (noise bench at tt, schematic). It powers down between LED pulses and is woken by its own sequencer, next to a noisy digital supply.

```
                         Rf 100k || Cf 5.9p
                   +------/\/\/---||------+
                   |  reset: NMOS + 50k   |
  photodiode  iin  |   +---o/ o-/\/\-+    |  tia_out      +-------------+   out
  10p || 1G  ------+---+-------------+-(-)|---------+---->| folded PMOS |------> ADC 2 pF
                                     OTA  |               |     FVF     |
                  vcm_hold ---------(+)   |               +-------------+
                      |  hold switch + boost                    ^ held lines
  +-------------------+---------------------+     +--------------------------+
  | beta multiplier, start-up, vcm = PTAT   |<----| sequencer (vddd, clk)    |<-- en, rst_n
  | I R, bias currents to OTA and FVF       |     | en_bias en_amp fb_short  |--> ready
  +-----------------------------------------+     | vcm_track                |
                                                  +--------------------------+
```

The four analog blocks are hand-written SPICE subcircuits, one a file in spice/, with the reason for each device's size beside it. The sequencer is synthesisable SystemVerilog (rtl/visnel_seq.sv), which make synthesises with Yosys to sky130_fd_sc_hd cells. Every whole-circuit bench simulates that gate netlist at transistor level with the kit's cell netlists.

| block | file | what it holds |
|---|---|---|
| bias | spice/visnel_bias.spice | weak-inversion beta multiplier with res_high_po, self-disabling start-up, vcm = 2 I0 R2 sampled on 11 pF with a 10x boost branch, three 2.5 uA outputs |
| OTA | spice/visnel_ota.spice | two-stage Miller, pfet_01v8 pair of 320 um^2 a side, nfet_01v8 mirror of W/L = 12/12, 6.4 pF Cc with 6.2 kOhm nulling resistor |
| feedback | spice/visnel_feedback.spice | Rf of four 25 kOhm res_high_po segments, Cf of 5.9 pF on cap_mim_m3_1, reset path of an nfet_01v8 switch and 50 kOhm |
| FVF | spice/visnel_fvf.spice | pfet_01v8_lvt M1 of 1000 um^2 in its own well, NMOS common-gate fold with a PMOS current-source load driving M2, held sink, load and cascode lines clamped off in sleep |
| sequencer | rtl/visnel_seq.sv | two-flop synchroniser, 5-bit counter, phase register whose bits are the outputs, clock gate, en as asynchronous clear |
| top | spice/visnel.spice | visnel_core (the four blocks and the estimated wire loads) and visnel (core and sequencer) |

The whole macro draws 104 uA from vdda at tt once settled (current bench, schematic), against the plan's 110 uA.

## Results

All figures come from the schematic, as printed by `signoff run signoff/visnel.toml`, at the corners of the specification: tt (tt, 1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, high R and C) and fast_hot (ff, 1.95 V, 85 C, low R and C). Nothing is drawn or extracted yet, so no figure is from an extracted layout. The limit column is the specification's.

| row | bench | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| transimpedance at 1 kHz (kOhm) | ac | 75 to 125 | 99.1 | 108.8 | 88.5 |
| -3 dB bandwidth (kHz) | ac | at least 100 | 289 | 233 | 369 |
| peaking (dB) | ac | at most 1 | 0.0 | 0.0 | 0.0 |
| input noise, 100 Hz to 100 kHz (pA rms) | noise | at most 250 (stretch 170) | 160.4 | 142.2 | 181.1 |
| vdda to output at 1 kHz (dB) | psrr | at most -40 | -54.9 | -53.8 | -63.6 |
| vdda to output at 1 kHz, worst of 10 mismatch samples (dB) | psrr | at most -40 | -54.5 | | |
| vdda to output at 1 MHz (dB) | psrr | at most -20 | -45.3 | -40.8 | -51.3 |
| wake to within 3 mV, worst of three wakes (us) | wake | at most 20 (stretch 10) | 9.50 | 9.98 | 9.08 |
| active current (uA) | current | at most 150 at tt | 104.0 | | |
| power-down current, vdda and vddd (nA) | current | at most 200 | 28.1 | 25.3 | 40.8 |
| LED pulse gain through the whole macro (kOhm) | pulse | 75 to 125 | 99.2 | 108.8 | 88.7 |
| saturation margin at full scale, worst of 10 mismatch samples (mV) | headroom | at least 0 at slow_cold | | 106.6 | |
| transimpedance loop phase margin, worst of zero, full scale and reset (deg) | loop | at least 45 | 83.6 | 86.9 | 79.3 |
| follower loop phase margin (deg) | loop | at least 45 | 57.3 | 60.0 | 53.1 |
| reference start-up from the enable edge (us) | startup | at most 10 | 0.91 | 1.31 | 2.64 |
| model against transistors, noise (dB) | model | at most 1.5 | not built | | |
| sequencer bench, reset test, flow and slack | | | not built | | |

The reference start-up from a slow supply ramp (0 to vdd in 100 us) prints 0 us at every corner, because the reference is within 5% before the ramp ends. The stretch noise row is missed at fast_hot and the stretch wake row is met at every corner.

Rows that are not met, and every part of the specification not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Ports

| port | direction | function |
|---|---|---|
| vdda, vssa | supply | analog supply 1.7 to 1.95 V and ground |
| vddd | supply | sequencer supply |
| iin | analog in | photodiode cathode, anode on the substrate |
| out | analog out | follower output to the ADC's sampling switch and 2 pF |
| en | digital in | wake request, asynchronous to clk |
| clk, rst_n | digital in | 4 MHz bench clock and reset |
| ready | digital out | high once the output has settled |

## Wake-up

| phase | clocks at 4 MHz | outputs |
|---|---|---|
| synchronise en | 2 to 3 | all low, fb_short high |
| bias | 12 | en_bias and vcm_track: the reference starts, the boost charges the vcm hold capacitor, the follower tracks its lines |
| reset | 16 | en_amp added: the OTA drives iin to vcm through the 50 kOhm reset path |
| settle | 18 | vcm_track and fb_short low: references held, the output moves to vcm + Iamb Rf |
| ready | | ready high, the sequencer's clock stops |

When en falls every enable falls at once, fb_short closes and every flip-flop is cleared, so the next wake starts from the beginning even if the clock was stopped through the sleep.

## Tools

The project needs ngspice, Yosys with read_slang, the SKY130 PDK under $PDK_ROOT, Python 3 with numpy, matplotlib and pytest, and the sign-off command `signoff`. signoff runs the benches at every corner and mismatch sample and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The gm/ID tables that the first-cut sizes come from are built by `make gmid` into build/gmid. `make noise-terms` splits the noise by block, `make fvf-noise` gives the follower's own noise by device, and `make block BENCH=ota_loop CORNER=tt` runs one block characterisation deck.

Set up and run the main job, one LED pulse through the whole macro at tt (the plot lands in build/pulse_tt.png):

    make setup pulse

Set up and run the tests, pytest and then the whole sign-off:

    make setup check

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks and the top level |
| rtl/ | the sequencer |
| benches/ | one ngspice deck for each bench of the sign-off; benches/blocks/ holds block characterisation decks with ideal bias |
| scripts/ | gm/ID sweeps, sequencer synthesis and netlisting, noise post-processing, plotting |
| visnel/ | the noise integrator used by the noise bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases for the project's own measurement code |
| doc/ | noise budget, design review, design failures, plots |

![pulse bench at tt](doc/pulse_tt.png)

The plot is the pulse bench at tt from the schematic: en rises at 5 us, ready at 17.3 us, the ambient level is sampled from 30 to 34 us and the LED pulse from 52 to 56 us.
