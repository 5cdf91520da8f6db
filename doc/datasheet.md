# Instar wake-up receiver

Instar listens for an 868 MHz on-off-keyed signal and wakes your microcontroller when it
receives a 16-bit pattern at 100 kb/s. Its analog front end draws about 5 uW from the
1.2 V supply while it listens, and it reads a -50 dBm signal from a 50 ohm source with
10 mV of ripple on the supply. It is built on IHP SG13G2 and has no trim.

The carrier reaches an envelope detector through an off-chip coil and an on-chip match
capacitor. A replica detector, which sees no carrier, is built and drawn the same way,
so ripple and temperature move both detector outputs (det and rep) alike. A
current-mirror-loaded preamplifier amplifies det - rep by about 50 and rejects what the
two share. Two coupling capacitors pass the preamplifier's output (out and mir) to a
five-transistor gainstage, and their returns follow the comparator's own decision, so the
space level holds on random data. A hysteretic comparator gives the data (dout), which a
16-bit correlator samples at 400 kHz. While no data arrives, a slow offset loop holds the
preamplifier's output at its balance point over mismatch.

## Block diagram

```
 50 ohm     off-chip coil    rfin        det +----------+ out   Cc  +-----------+   +------------+ dout    +------------+
 source ---[ 84 nH, Q 20 ]----+--[envdet]----|          |----||--+->| gainstage |-->| comparator |--+----->| correlator |--> wake
 -50 dBm                      |              | preamp   |        |  |           |   | hysteretic |  |      | 16 bit     |
                     0.24 pF ===    [envdet]-|          |----||--+->|           |   |            |  |      | 400 kHz    |
                              |  replica rep +----------+ mir   Cc  +-----------+   +------------+  |      +------------+
                             vss                          coupling returns follow dout <------------+
 offset loop on out and mir: senses out - mir while idle                                       clk, rst_n, pattern[15:0] to the correlator
 bias: beta multiplier with start-up, for every block
```

| block | function | current at tt |
|---|---|---|
| envelope detector and replica | subthreshold source followers, the gate fed through a DC block and held at its bias by pseudo-resistors | 0.4 uA each |
| preamplifier | pMOS input pair with an nMOS current-mirror load | 2.0 uA |
| coupling | 1.84 pF a side, returns to vref and vthr through pseudo-resistors that a space closes | about 0 |
| offset loop | senses out - mir while the receiver is idle and steers up to 100 nA into out or mir | 0.1 uA |
| gainstage | five-transistor stage | 0.5 uA |
| comparator | continuous-time, hysteretic, rail-to-rail output | 0.4 uA at rest |
| bias | beta multiplier with start-up, gives every bias and the threshold T | 0.45 uA |
| correlator | synchroniser, 64-sample shift register, 16-bit match and hold-off | digital |

The detectors and the preamplifier form the drawn core. The replica is the detector's
mirror image, and the preamplifier's input pair is common-centroid.

![The drawn core: detector and replica as mirror images beside the preamplifier](core_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| rfin | analog in | RF input from the off-chip series coil, with the match capacitor on chip |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| dout | digital out | comparator output, high during a mark, asynchronous to clk |
| clk | digital in | 400 kHz sample clock, free-running |
| rst_n | digital in | reset, active low |
| pattern[15:0] | digital in | the 16-bit wake pattern, pattern[15] sent first |
| wake | digital out | one clock cycle high when the pattern has been received |

The analog front end (rfin, vdd, vss, dout) is `ip/instar_afe.sp`, and the correlator
(clk, rst_n, din from dout, pattern[15:0], wake) is `rtl/correlator.sv`.

## Using Instar

Connect an 84 nH coil with a Q of 20 in series between your 50 ohm antenna feed and rfin.
The match capacitor (0.24 pF) sits on chip, so the match resonates at 844 to 894 MHz over
the corners with the kit's bond pad. Feed vdd from a supply that stays within 1.08 to
1.32 V. Ripple from your microcontroller's digital core is allowed up to 10 mV between
10 and 200 kHz.

Drive clk with a free-running 400 kHz clock from your microcontroller. That is four
samples per bit at 100 kb/s, and the clock needs no phase relation to the transmitter.
The correlator synchronises dout with two flip-flops, keeps the last 64 samples and takes
each bit as the majority of the three older of its four samples. Its bench covers a rate
offset of 1% each way (row wake_logic), so keep your clock within 1% of 400 kHz.

Set your 16-bit pattern on pattern[15:0]. A pattern of all zeros or all ones never wakes
the receiver. Choose a pattern with no long run of marks, because a run of marks droops
through the coupling (row burst_droop below). Runs of spaces are harmless. A pattern
holds at most fifteen spaces in a row (150 us), and the offset loop waits at least
0.24 ms after the last mark before it senses again, so it stays off through any pattern.

When the last 16 bits match your pattern, wake goes high for one clock cycle (2.5 us) on
the rising edge of the registered match, three clocks after the sample that completes the
match. A hold-off of 64 clocks (160 us) follows: a match that rises 63 or 64 clocks after
the wake gives no wake, and one that rises 65 clocks after it wakes again. Use wake as an interrupt or as a wake-up input of your
microcontroller.

Hold rst_n low to clear every register of the correlator. Releasing reset never gives a
wake, even with the pattern at zero. After power-up the bias starts within 27 us, and
power-on switches hold the detector gates at their bias until 0.8 to 3.4 ms after it has
settled, and the coupling nodes at their returns for longer. The receiver reads every mark from 0.7 to 2.6 ms after the supply ramp,
so do not rely on a wake before then.

Note that dout lags the carrier's edges, by 0.8 to 1.8 us on a rising edge and by 3.2 to
4.0 us on a falling edge, so a 10 us mark is 1.65 to 2.38 us wider at dout. The
correlator's majority of three samples covers that widening: its bench runs every case
with the model's marks widened to the figure of rx at tt as well.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| carrier | | 868 | | MHz |
| data rate, OOK | | 100 | | kb/s |
| input power from 50 ohm | -50 | | | dBm |
| supply ripple, 10 to 200 kHz | | | 10 | mV |
| sample clock | | 400 | | kHz |

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, high resistance and
capacitance) and fast (ff, 1.32 V, 70 C, low resistance and capacitance).

## Electrical characteristics

Each figure holds over the three corners, and over 20 fixed-seed mismatch samples at each
corner where the conditions say so. Min and max are the extremes of those runs. Typ is the
tt run, or the median of the 20 tt samples. The view says what was simulated: "extracted"
is the drawn core (detector, replica and preamplifier) from its extracted layout with the
other blocks as schematics, "schematic" is every block from its netlist, and "model" is
the Verilog-A model. The runs are listed under the table.

| parameter | conditions | min | typ | max | unit | row | view | run |
|---|---|---|---|---|---|---|---|---|
| bit errors, space, mark, space | -50 dBm, 10 mV ripple at 100 kHz, every corner and slow at 70 C | 0 | 0 | 0 | bits | wake_tt, mark_space, mark_space_slow_hot | extracted | S |
| bit error rate | -50 dBm, 10 mV ripple at 10 to 200 kHz, every corner, worst clock phase | | 0 | 0 | | ber | model | C |
| bits counted for the bit error rate | as above | 20000 | | | bits | ber_bits | model | C |
| bit error rate, stretch | -52 dBm, no ripple, tt | | 1e-4 | | | ber_52dbm | model | C |
| false wakes, stretch | 10 ms of ripple and noise, no signal, every corner | | 0 | 0 | | false_wake | model and logic | C |
| data eye | PRBS-9 at -50 dBm, 10 mV ripple, worst clock phase, every corner | 6.42 | 8.51 | 8.51 | sigma | eye | extracted | R |
| data eye, slow at 70 C | as above | 5.86 | | | sigma | eye_slow_hot | extracted | R |
| detector step | -50 dBm, mark minus space of det - rep | 0.727 | 0.911 | 0.911 | mV | envdet_step | extracted | S |
| carrier at the detector gate | -50 dBm | 11.0 | 11.9 | 11.9 | mV | envdet_gate | extracted | S |
| match resonance | at the detector gate | 844 | 868 | 894 | MHz | match_resonance | extracted | S |
| delay from the RF edge to dout | rising, -50 dBm, every corner and slow at 70 C | 0.81 | 1.23 | 1.81 | us | | extracted | S (rx t_rise) |
| mark widening at dout | 10 us mark at -50 dBm, as above | 1.65 | 2.16 | 2.38 | us | | extracted | S (rx t_rise, t_fall) |
| input-referred noise | 1 to 100 kHz at det - rep | 33.0 | 33.0 | 34.1 | uV rms | noise | extracted | S |
| noise at the slicer | 100 Hz to 10 MHz at outp - outn | 2.08 | 2.16 | 2.16 | mV rms | slicer_noise | extracted | S |
| supply rejection | 10 to 200 kHz, referred to det, least over the band, 20 samples | 50.7 | 54.7 | 55.9 | dB | psrr | extracted | S |
| preamplifier gain | det - rep to out at 1 kHz | 32.9 | 34.4 | 34.9 | dB | preamp_gain | extracted | S |
| preamplifier gain, slow at 70 C | as above | 34.4 | | | dB | preamp_gain_slow_hot | extracted | S |
| chain gain | det - rep to outp - outn at 10 kHz, 20 samples | 33.2 | 34.1 | 34.8 | dB | sample_gain | extracted | S |
| offset, untrimmed | at det, detectors and preamplifier, magnitude, 20 samples | 0.017 | 0.91 | 2.00 | mV | offset | extracted | S |
| threshold T | vthr - vref, 20 samples | 9.43 | 10.6 | 12.1 | mV | threshold_t | schematic | S |
| threshold error | trip centre from its place, magnitude, 20 samples | 0.043 | 0.71 | 1.86 | mV | threshold_error | schematic | S |
| coupling corner | space path closed | 88 | 88 | 158 | Hz | coupling_corner | extracted | S |
| droop over 16 marks | share of the mark step | 0.62 | 1.63 | 4.64 | % | burst_droop | extracted | S |
| analog power | 1.2 V, tt, no signal | | 5.07 | | uW | power | extracted | S |
| analog supply current | as above | | 4.22 | | uA | | extracted | S (power i_ua) |
| bias start-up | bias current within 5% after a 1 us or 1 ms supply ramp | 16.1 | 21.2 | 26.7 | us | startup | schematic | S |
| first mark read after power-up | 20 us supply ramp, dout held high | 0.7 | | 2.6 | ms | powerup_first_mark | extracted | P |
| idle time before the offset loop senses | after the last mark | 0.244 | 0.536 | 1.17 | ms | loop_idle_delay | extracted | S |
| model against transistors | largest difference in gain from det - rep to the comparator inputs at 1, 10 and 50 kHz, at the gainstage trip | 0.07 | 0.07 | 0.24 | dB | model_gain | model against extracted | S |
| model threshold at the slicer | T less the gainstage's and comparator's own trip offset | 9.96 | 10.58 | 10.72 | mV | model_threshold | model | S |
| correlator bench | failed checks of 64, in 20 cases | | 0 | 0 | | wake_logic | model and logic | S |
| correlator after reset | unknown outputs in Icarus | | 0 | 0 | | reset_x | logic | S |
| correlator routing | violations after detailed routing | | 0 | 0 | | flow_route | logic | S |
| correlator timing derate | one path timed with and without it | 5.00 | | | % | flow_derate | logic | S |
| correlator setup slack, slow | 5% derate | 1998.4 | | | ns | flow_setup_slow | logic | S |
| correlator hold slack, slow | 5% derate | 0.218 | | | ns | flow_hold_slow | logic | S |
| correlator setup slack, fast | 5% derate | 1999.2 | | | ns | flow_setup_fast | logic | S |
| correlator hold slack, fast | 5% derate | 0.062 | | | ns | flow_hold_fast | logic | S |

| run | command | date | what it ran |
|---|---|---|---|
| S | `signoff run -j 8 signoff/instar.toml` | 2026-12-26 | every bench at tt, slow and fast, with 20 samples where a row asks for them, in 74 minutes on eight processes. The eye runs reached their 40-minute time-out and gave no figure (their figures are run R's), and every unmet row stands in `signoff/pending`. |
| C | `bash .ci/run` on a clean clone of commit 223e25e | 2026-12-26 | the whole CI: every configuration in signoff/, 65 min, signoff/instar.toml SIGNOFF OPEN with 44 of 49 spec items met, every other on the pending list, and its three planted faults caught |
| R | `signoff run -j 5 signoff/instar.toml` | 2026-12-26 | the same configuration on the same design, as recorded in the README |
| D | `make -o nodesets datasheet`, with the guesses of `make nodesets` of the same day | 2026-12-26 | `signoff sim signoff/instar.toml noise psrr preamp offset --corner tt,slow,fast -j 2 --out build/datasheet` and the plots |
| P | `make powerup` | 2026-12-26 | power-up, brown-out and dropout with dout held high (`signoff/long/powerup.toml`), as recorded in the README |

The drawn core is also judged on its own by `signoff run -j 8 signoff/core.toml` of
2026-12-25 (SIGNOFF PASS): DRC clean in the kit's deck, LVS matched, and a gain of 34.1 to
35.3 dB on the extracted netlist.

## Curves

The curves come from run D, which runs the noise, psrr, preamp and offset benches on the
extracted core into `build/datasheet` and draws them with `scripts/plot_datasheet.py`.
Its figures equal those of run S in every row, corner and sample that both ran. Curves of the schematic
core are not shown.
Every receiver bench includes the operating-point guesses of `benches/nodesets.sp`, which
name the extracted core's inner nets, so ngspice stops on them when `signoff sim
--schematic` puts the schematic core in its place.

![Preamplifier and chain gain against frequency at tt, slow and fast](gain.png)

The preamplifier's gain from det - rep to out is flat at 33 to 35 dB from about 1 kHz to
its pole near 100 kHz. Below 1 kHz the offset loop, which .ac sees closed, lowers the gain
most at fast, where its pseudo-resistors conduct most. In data the loop is open. The gain
to the gainstage inputs (outp - outn) falls off below a few hundred hertz through the
coupling, whose corner is 88 to 158 Hz with the space path closed.

![Input-referred noise density at det - rep and noise density at the slicer](noise.png)

The input-referred density at det - rep falls from 260 to 380 nV/sqrt(Hz) at 1 kHz to
about 94 nV/sqrt(Hz) at 100 kHz, and it is nearly flat above 20 kHz. Integrated from 1 to
100 kHz it gives the noise row. The density at the slicer is the one that the data eye
sees, and it is integrated from 100 Hz to 10 MHz for the slicer_noise row.

![Supply rejection referred to det against frequency, 20 mismatch samples a corner](psrr.png)

The supply rejection is least at 200 kHz, where the mirror passes the most common-mode
current to out, and lowest at fast.

![Offset at the detector node over 20 mismatch samples at each corner](offset_spread.png)

Every sample of the offset bench stays under 2.0 mV against the 5 mV limit.

The receiver's waveforms at tt through a space, a mark and a space at -50 dBm come from
the rx bench on the extracted core, in the CI run of the offset loop's commit (7e93979)
recorded in the README.

![det - rep, out - mir, outp - outn, the comparator inputs and dout at tt](rx_tt.png)

The bit error rate against input power comes from the model (`make ber-sweep` of
2026-12-26, `doc/ber_sweep.csv`), 20,000 bits a point with 10 mV of ripple stepped over 10
to 200 kHz. A point with no error is drawn at 1/20,000. The receiver has a sharp floor,
because its threshold is fixed: at -54 dBm the marks no longer reach the trip at tt and slow
(about one bit in two is wrong), and at -52 dBm the slow corner reads 16 errors (8e-4). At
-58 dBm at tt and slow dout never rose, so the bench could not place its decisions and the
file lists those runs as failed. These power points ran before the model's injected noise
was sized from the chain's own gain (about 4% more noise at tt), and the two points at
-50 dBm with the threshold moved by 1.86 mV each way ran after it; none of them read an
error.

![Bit error rate against input power on the model at tt, slow and fast](ber.png)

## Rows not met

These rows stand in `signoff/pending` with the best figures that the present design
reaches.

| row | limit | figure | what it means for you |
|---|---|---|---|
| slicer_noise | at most 1.4 mV rms | 2.16 mV rms at tt and fast, 2.08 mV rms at slow | The noise at the slicer is about 1.5 times the budget. The input pair gives 39% of the noise power, the detectors 26% and the mirror 19% at tt, and 1.4 mV would need more current than the 6 uW power row leaves, or a band narrower than the data eye needs. The data eye at -50 dBm still stands 5.86 to 8.51 noise sigma from the trips. |
| burst_droop | at most 2% | 4.64% at fast, 1.63% at tt, 0.62% at slow | A run of 16 marks droops by up to 4.6% of the mark step at fast. The always-on return of each coupling node must carry the gainstage's gate leakage while dout is high, so it cannot be made weaker, and a coupling capacitor large enough to fix it (about 4 pF) would double its area. Avoid long runs of marks in your pattern. |
| clamp_space | at most 1 mV | 11.2 mV at slow, 10.2 mV at tt, 0.09 mV at fast | On data of 50% density with half the -50 dBm step (about 3 dB weaker), the spaces settle 10 to 11 mV below their return at tt and slow. |
| clamp_errors | at most 0 bits | 8 bits at tt and at slow, 0 at fast | With that weaker signal the marks then fall under the trip and bits are lost. The receiver therefore has little margin below -50 dBm at tt and slow. |
| ro_ratio | 0.8 to 1.25 | 5.80 at tt | The preamplifier's pMOS and nMOS output resistances are not equal, as the specification's sizing technique asks. Every sizing that met the ratio lost the offset row or the preamplifier's output window. The gain and offset figures above hold as they are. |
| det_rest at the crossings | 0.15 to 0.25 V | 0.1444 V at ss, 1.08 V, 0 C with bcs passives and 0.2704 V at ff, 1.32 V, 70 C with wcs passives | At the crossings of the transistor and passive corners, which the three corners above do not combine, det rests outside its band because it follows the ratio of two resistor types. The other rows of those runs hold (`make crossings` of 2026-12-26). |
| rf_halving and rf_spread | | rx's detector step moves by up to 13% when its time step is halved | The rx bench counts bit errors and keeps its own time step to fit the CI time. The detector step and eye figures come from benches that hold it within 0.61% (`make halving` of 2026-12-26). |

## Known limits

**Blocking after a strong carrier.** A 20 us carrier at -20 dBm leaves the slicer near
-0.52 V for tens of microseconds, and a -50 dBm mark 20 us later is not read. The
pseudo-resistors of the detector gates and of the coupling conduct exponentially one way
and saturate the other, so they rectify a strong carrier. The first unit pumps the
detector gate down by about 0.29 V, which returns at about 7 pA over about 60 ms. How
long after a strong carrier a -50 dBm pattern is read again was not measured, so expect
missed wakes near a strong transmitter. No row of the specification asks for recovery,
and the fix that is planned is a gate network of balanced anti-parallel units.

**Long carriers.** While a carrier lasts the offset loop does not sense, and leakage
walks its held difference. Over the offsetloop bench's 0.5 ms of data it moves by under
2 uV (row loop_held_drift, run S). A carrier of 200 ms was not run on the receiver.

**Brown-out.** A dip to 0.5 V and a dropout to 0 V for 200 us were run (`make powerup`
of 2026-12-26), and the receiver reads every mark 0.2 to 1.8 ms after the supply returns.
A brown-out that outlasts the bias (1 ms or more at 0.4 to 0.6 V) was not run.

**Noise figures are estimates from .noise.** ngspice has no periodic noise analysis, and
.noise sees the offset loop closed, while in data it is open. Part of the lower slicer
noise at fast may therefore not hold in data.

**No trim.** Every offset and threshold error is untrimmed. The offset loop holds out - mir
within -24 to +27 mV over the mismatch samples.
