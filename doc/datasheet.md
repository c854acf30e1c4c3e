# probalun datasheet

probalun is a linear, DC-coupled transimpedance front end for a PAM4 optical receiver on IHP
SG13G2 at 1.2 V. You connect a photodiode between `vdd` and `in`, and the circuit gives you a
differential voltage on `outp` and `outn` of about 1.47 kOhm (63.3 dBOhm) times the photocurrent,
flat within 0.7 dB from 100 kHz to 100 MHz, with a -3 dB bandwidth above 1 GHz and under 0.4 % THD
at full swing at tt, ss_cold and ff_hot. At the five crossing corners, where the load resistors
sit at their extremes, the bandwidth falls to 762.8 MHz and THD rises to 0.87 % (section Crossing
corners). The input stage is a
noise-cancelling balun built on a regulated common gate. M1 is the common-gate device, a
common-source booster drives its gate, and the PMOS balun device MP, its gate coupled from the
input, turns the input voltage into the opposite current, which a cascode folds onto xn. So the
output is differential without a transformer, and because MP's current bends with the input
voltage as M1's does, the two curvatures cancel at MP's chosen current density. A Miller-compensated Gm-C loop senses the outputs
and pulls the DC photocurrent out of `in` through an NMOS sink, so the outputs stay balanced from
no light to 300 uA. Source followers drive the outputs. A switched-capacitor injector lets a
production tester push a known current into `in` without light.

## Ports

| port | direction | function |
|---|---|---|
| `in` | input | photodiode anode (cathode on `vdd`) |
| `outp`, `outn` | output | differential output, loaded with 100 fF on each pin |
| `iref` | input | 20 uA reference current into the pin |
| `test_en` | input | high parks the DC loop and puts the sink on a fixed mirror bias |
| `inj_en` | input | high lets `tclk` run the injector, low holds its dump switch off |
| `tclk` | input | tester clock, up to 100 MHz |
| `vref_t` | input | injector charge reference, 1.0 V |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |

## Operating conditions

Every figure below was simulated under these conditions, which the testbenches set up around the
part. Keep your application within them.

| condition | value |
|---|---|
| supply `vdd` | 1.14 to 1.26 V, 1.2 V typical |
| temperature | -20 to 85 C, 27 C typical |
| photodiode | 200 fF, cathode on `vdd` |
| DC photocurrent | 0 to 300 uA |
| signal photocurrent | 400 uA pp around 200 uA (0 to 400 uA for PAM4) |
| `iref` | 20 uA into the pin, from a source of 10 MOhm |
| load | 100 fF from each output to `vss` |
| `test_en`, `inj_en` | 0 V or `vdd`, each through 1 kOhm |
| `tclk` | 0 V to `vdd`, 100 ps edges, from 50 Ohm, at most 100 MHz |
| `vref_t` | 1.0 V from 50 Ohm |

In normal operation you hold `test_en` and `inj_en` low and leave `tclk` still. The DC loop holds
the differential output near zero at any DC photocurrent in the range, which sets the lower -3 dB
corner of the response at 23 to 27 kHz at tt, ss_cold and ff_hot, and at 14.7 to 38.4 kHz at the
crossing corners. Allow 600 us after the supply reaches its value before you
use the output. The start-up testbench ramps the supply in 10 us and finds both outputs at their
operating point at the end of its 600 us transient at every corner, at 0 and at 300 uA. After
test mode, wait 100 us before you use the output (the tester procedure, section Leaving test
mode). A dark part can fail this wait when hot, or where its load resistors lie at the high
end of their spread, whatever its transistors.

## Performance

The figures come from `signoff run signoff/probalun.toml` at commit 5fbbe60, at tt (1.2 V,
27 C), ss_cold (ss, 1.14 V, -20 C, wcs passives) and ff_hot (ff, 1.26 V, 85 C, bcs passives). In
that run every testbench simulated the drawn `rcg_core`, `out_buffer` and `dc_loop` extracted with
their wiring capacitance, and the other blocks as schematics with the estimated wire loads between
the blocks, so every row that rests on them is tagged "extracted". The worst figure over the three corners is given with the corner where it
occurred. Where a row is taken at 0 and 300 uA DC, the worst of the two is given. The offset is
untrimmed, and it and the other spreads are taken over 30 fixed-seed mismatch samples at tt. To
repeat one figure, run its testbench at one corner, for example `signoff sim
signoff/probalun.toml ac --corner ss_cold`.

| row | limit | worst figure | tag | testbench | status |
|---|---|---|---|---|---|
| transimpedance, midband | >= 60 dBOhm | 62.93 dBOhm (ss_cold) | extracted | `ac` | met |
| -3 dB bandwidth | >= 600 MHz | 973 MHz (ff_hot) | extracted | `ac` | met |
| peaking | <= 1.5 dB | 0 dB (every corner) | extracted | `ac` | met |
| THD, 400 uA pp at 100 MHz on 200 uA DC | <= 2 % | 0.364 % (ss_cold) | extracted | `thd` | met |
| input noise, 0.1 to 1000 MHz, 300 uA DC | <= 1.2 uA rms | 0.523 uA rms (ff_hot) | extracted | `noise` | met |
| output offset, \|mean\| + 3 sigma, 30 seeds | -20 to 20 mV | -4.25 to 4.49 mV (tt) | extracted | `offset` | met |
| DC loop phase margin | >= 60 deg | 82.5 deg (ff_hot) | extracted | `dcloop` | met |
| RCG loop phase margin | >= 45 deg | 180 deg, no crossover (every corner) | extracted | `rcgloop` | met |
| test-mode line error | <= 2 % | 0.043 % (tt) | extracted | `testmode` | met |
| idle power | <= 6 mW | 2.99 mW (tt) | extracted | `power` | met |
| start-up, distance from the operating point | <= 20 mV | 2.8e-6 mV (ss_cold) | extracted | `startup` | met |
| PAM4 eye at 1 Gbaud, smallest of three, at tt | >= 60 mV | 189.1 mV (tt) | extracted | `pam4` | met |
| PAM4 eye at 1 Gbaud, smallest of three | >= 60 mV | 179.6 mV (ss_cold) | extracted | `pam4` | met |
| model bandwidth error against the transistors | <= 10 % | 0.56 % (ss_cold) | model against extracted | `model` | met |
| PAM4 level-mismatch ratio on the model (stretch) | >= 0.95 | 0.994 (ff_hot) | model | `model` | met |
| injector leakage at 85 C (stretch) | <= 5 nA | 1.71 nA (ff_hot) | extracted | `leak` | met |
| core area (stretch) | none | 9905 um2 | drawn layout | `signoff/rcg_core.toml` | reported |
| output followers' area | none | 665 um2 | drawn layout | `signoff/out_buffer.toml` | reported |
| DC loop's area | none | 42359 um2 | drawn layout | `signoff/dc_loop.toml` | reported |

THD is 0.35 to 0.36 % at the three corners. At the skewed sf and fs corners it read 0.35 to 0.36 %
on the schematic before the flat midband, which was not rerun there. Before the balun device was folded into a PMOS, the NMOS balun added its own
curvature to M1's and THD was 4.3 to 4.6 %. The Design notes, section "rcg_core, folded balun",
give the null of the second harmonic at five corners and THD at every corner and crossing.

The circuit also holds its own checks of the bias and the loops, from the same run.

| check | limit | worst figure | tag |
|---|---|---|---|
| flatness, \|Z\| from 0.1 to 100 MHz against its 10 MHz value | within 1 dB | 0.59 dB (ss_cold) | extracted |
| droop of a 1 MHz square wave, 400 uA pp on 200 uA DC, 15 to 490 ns into each run | <= 10 % of the step | 4.59 % (ff_hot) | extracted |
| M1's standing current | 355 to 475 uA | 418.9 to 440.3 uA | extracted |
| M1's standing current over 30 seeds at tt | 355 to 475 uA | 389.8 to 463.7 uA | extracted |
| M1's current at the end of start-up | 355 to 475 uA | 418.9 to 440.3 uA | extracted |
| balun ratio \|v(xn)/v(xp)\| at 10 MHz | 0.9 to 1.1 | 0.962 to 1.040 | extracted |
| balun ratio over 30 seeds at tt | 0.9 to 1.1 | 0.915 to 1.088 | extracted |
| common-mode servo phase margin | >= 60 deg | 88.9 deg (ss_cold) | extracted |
| reference amplifier phase margin | >= 60 deg | 88.6 deg (ss_cold) | extracted |
| integrator output with the loop settled | 0.1 to 1 V | 0.35 to 0.90 V | extracted |
| largest dump of M1's current at 100 MHz in test mode | <= 200 uA | 174.7 uA (ss_cold) | extracted |
| largest fall of xn at 100 MHz in test mode | <= 200 mV | 153.1 mV (ss_cold) | extracted |

### Crossing corners

At the five crossing corners the rsil load resistors sit at their extremes against the
transistors. `make crossings` (commit 5fbbe60) runs each block's shortest testbench there,
on the drawn blocks extracted, and `signoff run signoff/crossings.toml` judges the
transimpedance, the bandwidth, the peaking, the balun ratio, the flatness, the square-wave droop
and the servo's margin. In the `make crossings` run the transimpedance is 60.56 to 65.92 dBOhm,
the bandwidth 763 to 1343 MHz, the peaking 0 dB, the balun ratio 0.971 to 1.046, the flatness
0.25 to 0.79 dB, the droop 0.75 to 4.79 %, THD 0.25 to 0.87 %, and the DC loop and servo margins at least
82.6 and 88.2 degrees. M1's current follows 1/RD and leaves its 355 to 475 uA window at four
of the five crossings (304.6 to 607.5 uA). Over the headroom sweep (schematic), M1 and the DC loop's
sink stay at least 5.9 and 6.0 mV inside saturation, while M3C falls 45.0 mV below the edge at
x_ff_wcs_hot and the outp follower's sink 7.5 mV at x_ss_wcs_hot. The page "Crossing corners" lists every figure.

### Behavioural model

`model/probalun.va` is a Verilog-A model of the whole front end for system simulation, fitted at
each corner from the whole circuit by the model bench. It carries the input's conductance and
capacitance, the core's poles and low-end shelves, the followers' pole, the DC loop, the
curvature at the input and in the core, and the input noise with the common-mode servo's plateau.
The table compares it with the transistors in the same run as the Performance table (commit
5fbbe60, model against the drawn blocks extracted). Each comparison is a row of the project's own.

| comparison | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bandwidth error | <= 2 % | 0.35 % | 0.56 % | 0.40 % |
| THD, model over transistors, 400 uA pp at 100 MHz | 0.769 to 1.3 | 0.965 | 0.975 | 0.928 |
| IM3 at 70 and 130 MHz, tones at 90 and 110 MHz, 200 uA pp each | within 3 dB | 1.03 dB | 0.99 dB | 1.74 dB |
| input noise, 0.1 to 1000 MHz | within 10 % | -0.13 % | -0.15 % | -0.08 % |
| \|Z\| from 1 kHz to 10 MHz | within 1 dB | 0.09 dB | 0.05 dB | 0.08 dB |
| square-wave droop, model less transistors | within 2 points | -1.85 | -0.11 | -1.97 |

The model droops less than the transistors on the 400 uA pp square wave, by 1.97 points at
ff_hot (2.62 against 4.59 %), because the transistors' low run drifts with the square of the
amplitude and the model is linear at the low end. Read baseline wander at full swing from the
transistors. On a whole PRBS15 period (32767 symbols, 0 to 400 uA, 1 Gbaud, `make model-prbs
CORNER=C` on the tree of commit effd021, fitted with only `rcg_core` drawn), the model's smallest eye is 183.6 mV at tt, 176.3 mV at
ss_cold and 188.7 mV at ff_hot, with RLM 0.994 to 0.995. The long pattern closes the eye by 7.7 to
8.5 mV against the model's own 300-symbol PRBS7 eye, which is the baseline wander of the long
runs in the pattern.

## Curves

Each curve below was drawn by `make plots PLOTS_ARGS=--reuse` (`measure/plots.py`) from the
run folders of the Performance run (commit 5fbbe60), copied into `build/plots`. Those folders are
what `signoff sim signoff/probalun.toml BENCH --corner C --samples 0` writes, and `make plots`
without `--reuse` simulates them afresh. The drawn `rcg_core`, `out_buffer` and `dc_loop` are
extracted and the other blocks are schematics, and every picture's caption names its command. The
figures printed on the curves match the table above at the same corner.

### Transimpedance

![Differential transimpedance at tt, ss_cold and ff_hot](transimpedance.png)

The response stays within 0.59 dB of its 10 MHz value from 100 kHz to 100 MHz at all three
corners and falls 3 dB at 973 to 1116 MHz. The DC loop sets the lower corner at 23.0 to 26.9 kHz.
The balun has two paths to xn, the PMOS balun device through its coupling capacitor above 65 to
190 kHz and the common-mode servo below 1.1 to 1.6 MHz, and the two overlap, so the midband has
no dip. The largest deviation is a rise of at most 0.59 dB near 200 kHz, the DC loop's own
closed-loop response above its crossover. Over the 30 mismatch samples at tt the flatness reads
up to 0.82 dB. The curves at 0 and 300 uA DC lie on top of each other. Data: `ac` at tt, ss_cold
and ff_hot.

### Baseline wander

![1 MHz square wave at tt, ss_cold and ff_hot](lf_droop.png)

A 1 MHz square wave of 400 uA pp on 200 uA DC holds each 500 ns run within 4.6 % of its step from
15 to 490 ns after the edge at all three corners (a positive figure is a sag toward the other
level). A first-order high-pass at the DC loop's 25 kHz corner would by itself droop by about
3.7 % over that span (half the span over the time constant, computed from the corner rather
than simulated apart), so the handover between the balun's two paths adds or takes away about a
point either way. Data: `lf_droop` at tt, ss_cold and ff_hot, 8 us records, the last
low and high runs.

### Distortion

![Harmonic levels of xp, xn and the differential output at tt](thd_spectrum.png)

The second and third harmonics lie 46 to 57 dB below the fundamental on xp, xn and the
differential output, and xp and xn each carry more than their difference. THD is 0.35 % at tt. Data: `thd` at tt, the last 10 periods of a 100 MHz, 400 uA pp sine on 200 uA DC.

### Noise

![Input-referred noise density at tt with the largest device groups](noise_density.png)

The curve is the output noise density divided by the midband transimpedance, so the area under its
square from 0.1 to 1000 MHz is the row's 0.491 uA rms at tt. Above 30 MHz the density eases from
17 to 10 pA/rtHz. Below 10 MHz it rises, from the common-mode servo's noise up to its crossover
and from the flicker noise of the DC loop, the booster group and the bias, and the band below
10 MHz holds 35 % of the noise power.
Data: `noise` at tt, 300 uA DC.

### PAM4 eye

![PAM4 eye at tt](pam4_eye.png)

A 300-symbol PRBS7 at 1 Gbaud, 0 to 400 uA with 100 ps edges, is folded about the sampling instant
that the eye row picks, over the 296 symbols whose samples lie in the record. The smallest of the
three openings is 189.1 mV at tt. The same run prints a level-mismatch ratio of 0.994 on the
transistors, which no row judges (the stretch row judges the model's). Data: `pam4` at tt.

### Test mode

![Test-mode mean output against the tester clock](testmode_line.png)

With `test_en` and `inj_en` high, the injector dumps a packet of charge into `in` on every
tester-clock cycle, so the mean input current and the mean output rise in proportion to the clock
rate. The DC loop is parked and the sink takes a fixed 400 uA reference, so the mean output with
the clock off is not zero (47.3 mV at tt, 34.6 mV at ff_hot and 60.9 mV at ss_cold). The means at
0, 25, 50 and 100 MHz lie within 0.043 % of the 0-to-100 MHz step from their least-squares line at
every corner, and the step is 33.6 to 45.6 mV. A dump pulls M1's current down by at most 174.7 uA
and xn by at most 153.1 mV (ss_cold), inside the range of a 400 uA pp signal. Data: `testmode` at
tt, ss_cold and ff_hot, each record 700 ns long and averaged over whole clock periods after its
first 300 ns. These window means are not settled, and a tester waits 30 us after each change of
clock. The settled steps that the tester procedure expects (`make tester-figures` at commit
00c9e83, with only `rcg_core` drawn,
the test-mode figures page, section "Settled readings") are 1.1 to 1.4 % below the window steps,
because the coupled gates overshoot in the window and recover within about 12 us.

## What the balun cancels for a photodiode

The noise-cancelling balun was devised for a matched resistive source. There, M1's channel noise
current leaves through the source resistance, moves xp and xn in phase by equal amounts, and drops
out of the differential output when the balun condition gm_p RD3 = (1 + A) gm1 RD1 holds (gm_p
is MP's transconductance). A photodiode is a current source with 200 fF across it, and it offers
M1's noise current no resistive way out. The noise current then circulates within M1 and its booster loop. M1's drain
current hardly moves, so xp hardly moves, while the input node moves by i_n / ((1 + A) gm1) and MP
copies that onto xn with the full balun gain. For a source admittance Y at the input, the part of
M1's noise current i_n that reaches the differential output, referred to the input, is

    i_n |(1 + A) gm1 - Y| / (2 (1 + A) gm1)

It vanishes for a matched resistor (Y = (1 + A) gm1) and is at least i_n / 2 for any capacitance.
Only the part that the photodiode capacitance carries out of the input node, which grows with
frequency, reaches xp and cancels against its counterpart on xn. The noise of the booster and of
the triode devices that bias M1's gate acts on M1's gate and takes the same path.

So the balun does not cancel M1's noise for a photodiode. What it does is halve M1's noise
referred to the input, compared with an output taken from xn alone, because the signal appears on
both outputs and M1's noise mostly on xn. The noise testbench prints each device group's share
(`signoff run signoff/probalun.toml` at commit f577cb6, extracted core, 300 uA DC, 0.1 to
1000 MHz, referred to the input through the midband transimpedance):

| group | devices | share (uA rms) | share of the noise power |
|---|---|---|---|
| servo | the common-mode servo in `core_bias`, its pairs, degeneration and mirrors | 0.250 | 26 % |
| sink | the DC loop's sink on `in` | 0.218 | 19 % |
| booster | M2, its cascode, RL and the triode devices that bias g1 and g2 | 0.209 | 18 % |
| pmos | the PMOS balun device MP and the triode pair that biases its gate | 0.172 | 12 % |
| loop | the DC loop's integrator and control path | 0.134 | 7 % |
| fold_sink | M3, the fold's DC sink | 0.123 | 6 % |
| rd | RD1 and RD3 | 0.100 | 4 % |
| m1 | the common-gate device | 0.092 | 3 % |
| bias | the bias tree and the rest of the core's bias, with the replicas' series resistors and the rsil-referred reference | 0.081 | 3 % |
| buffer | the output followers | 0.056 | 1 % |
| cascode | M3C | 0.018 | 0.1 % |
| injector and the rest | | 0.001 | 0 % |
| total | | 0.495 | 100 % |

If the balun cancelled M1's noise, the m1 share would fall toward zero. It stays near half of
M1's channel noise current instead, and M1 still comes to only 3 % of the noise power, because
its noise is halved and most other groups are larger. Most of the noise comes from sources that no
balun cancels. The sink and the DC loop put their noise into `in`, where it is indistinguishable
from photocurrent, the bias tree and the booster group act on the gates, and MP, the fold sink
and the common-mode servo drive xn alone. The servo's share lies below its 1.1 to 1.6 MHz
crossover, where it carries the balun. The fold sink is long (L = 1 um) to keep its share down.
The row holds with 0.495 uA rms at tt and 0.527 uA at ff_hot against 1.2 uA, so it does not rely
on cancellation.

## Components of rcg_core

Each device of the drawn core, from `cells/rcg_core.sp`, with the reason for its size.

| device | size | reason |
|---|---|---|
| XM1 | NMOS 18 um (6 x 3 um) / 0.13 um | common-gate input, about 24 uA/um and gm/Id 9 at I1 = 415 uA |
| XM2, XM2C | NMOS 6 um (2 x 3 um) / 0.13 um each | booster and its cascode, I2 about 60 uA from a 3:2 mirror, A = gm2 RL about 0.5 |
| XRL | rsil 1 x 130 um | booster load |
| XMP | PMOS 60 um (20 x 3 um) / 0.13 um | balun device, gm_p = (A + 1) gm1 at about 11 uA/um, the centre of the five corners' nulls |
| XM3 | NMOS 80 um (16 x 5 um) / 1 um | fold sink of about 1.06 mA, long for low channel noise |
| XM3C | NMOS 48 um (16 x 3 um) / 0.13 um | cascode from the fold to xn |
| XRD1A to D, XRD3A to D | rsil 1 x 31 um each, four in series a side | RD1 = RD3, 226 Ohm a unit at tt |
| XCC1 | cap_cmim 31 x 31 um | booster output onto M1's gate |
| XCC2 | cap_cmim 26 x 26 um | input onto M2's gate, lower plate on the gate |
| XCCP | cap_cmim 48 x 48 um | input onto MP's gate, lower plate on the gate, passes 0.95 to 0.97 of v_in |
| XCG3 | cap_cmim 30 x 30 um | on the fold sink's gate, part of the common-mode servo's integrating capacitance with XCS1 (5.4 pF) in `core_bias` |
| XRB1 | PMOS 0.5 / 4 um, gate on vss | M1's gate DC, 0.11 to 0.16 MOhm, in series with XRS1 (1.5 to 2.1 MOhm) in `core_bias`, corner 65 to 75 kHz |
| XRB2 | NMOS 0.5 / 16 um, gate on vdd | M2's gate DC, in series with XRS2 (0.7 to 1.6 MOhm), corner 70 to 190 kHz |
| XRBPN, XRBPP | NMOS 0.5 / 2 um and PMOS 0.5 / 1 um | MP's gate DC from its replica, in series with XRSPN and XRSPP (0.45 to 0.57 MOhm), corner 65 to 100 kHz |

## Layout

The core, the output followers and the DC loop are drawn from the kit's PCells. Each passes DRC
with no error and LVS in its own configuration (`signoff run signoff/BLOCK.toml`, commit 5fbbe60),
and the pictures were drawn by `make layout-plot`. `core_bias`, `bias_tree` and the injector are
schematics, and the top level is not drawn yet.

| block | size | area | extracted wiring capacitance |
|---|---|---|---|
| `rcg_core` | 154.8 x 64.0 um | 9905 um2 | 270.7 fF |
| `out_buffer` | 42.6 x 15.6 um | 665 um2 | 104.2 fF |
| `dc_loop` | 195.1 x 217.2 um | 42359 um2 | 960.0 fF |

![rcg_core layout](rcg_core_layout.png)

The core (M1, the booster, MP, the fold sink M3, the cascodes, the coupling capacitors and RD1
and RD3) has M1's six fingers in the middle of one row with one M2 finger on each side, MP's
twenty fingers in a row and an n-well of their own, and RD1 and RD3 as eight strips of one rsil
unit in the order B A A B B A A B, so both share one centroid.

![out_buffer layout](out_buffer_layout.png)

The two followers and their two sinks share one row, each device in two halves mirrored about the
sinks' reference diode, so a linear gradient moves both sides alike. xp and xn leave at the edge
that faces the core, outp and outn at the opposite edge.

![dc_loop layout](dc_loop_layout.png)

The integrator's input pair and its mirror are each drawn A B B A with dummies. The Miller, input
and sink-gate capacitors are arrays of equal MIM units, the rsil resistors that must track the
core's are chains of equal strips in one bank, and the nulling and gate-filter resistors are single
rppd strips. The 100 um input sink sits with `in` on the edge that meets
the core.
