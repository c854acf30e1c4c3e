# Test-mode tester procedure

In test mode probalun checks its own signal path without light. When test_en is asserted, the
DC loop's integrator is parked and the input sink runs from a fixed 400 uA mirror bias, so M1
carries the sink current less whatever current enters `in`. When inj_en is asserted as well,
each tester-clock cycle charges the injector's capacitor C_inj (a 17 x 17 um cap_cmim of about
0.44 pF) to vref_t and then dumps it into `in` through a current-limited switch. The injector's
mean current is C_inj (vref_t - v_in) f, about 28 uA at 100 MHz at tt. The mean differential
output therefore rises by the test-mode transimpedance times that current, and it lies on a
straight line against the clock rate. Once settled, the step is 38.70 mV for 27.74 uA at tt,
about 1.4 kOhm (section "Expected readings" of the test-mode figures page, extracted).

You check four things: that the mean output at clock off, 25, 50 and 100 MHz lies on a line
within the specification's 2 % of the 0-to-100 MHz step, that each step from clock off lies in
its window, that the clock-off output and the single-ended levels lie in theirs, and that the
vref_t and supply currents are those of a working part.

Every figure below names the run that made it and the netlist it ran on. Apart from those under
Leaving test mode, the figures come from the test-mode figures page (`doc/tester_figures.md`),
which `make tester-figures` writes, and each names its section there. The extracted runs
simulate the drawn rcg_core with its wiring capacitance and every other block as its schematic
("extracted" below). The mismatch samples and the failing parts ran on the schematic, beside a
healthy schematic run (`schematic_tt`). The recovery from test mode ran on the extracted core.
All runs and their commands are listed under Runs at the end.

The test-mode figures ran at commit 00c9e83 and the recovery from test mode at commit d5ace11,
with only `rcg_core` drawn and the followers and the DC loop as schematics. They were not rerun
with those two blocks drawn as well: the 12 us records then ran past 30 minutes each and were
stopped. With all three drawn (the Performance run of the datasheet, commit 5fbbe60) the
testbench's window means at clock off read 47.29, 60.86 and 34.61 mV at tt, ss_cold and ff_hot,
against 48.38, 61.88 and 35.75 mV below, and its 0-to-100 MHz window steps 39.15, 45.62 and
33.59 mV, against 39.16 mV at tt in the figures below. The testmode testbench reads the
0-to-100 MHz step in its own window, 300 to 700 ns after the clock starts, as 39.16 mV at tt
(`testmode_tt`, extracted, section "Testbench means"). That is a little more than the settled
step that you read (see Timing).

## Pin states

The testmode testbench and its shared fixture drive the pins as follows, and your tester should
match them.

| pin | state | source impedance |
|---|---|---|
| `vdd`, `vss` | 1.2 V (the part is specified from 1.14 to 1.26 V), 0 V | supply |
| temperature | 27 C: the windows under Expected readings hold for a typical part read at 1.2 V and 27 C | |
| `iref` | 20 uA into the pin, from a source referred to vdd | 10 MOhm across the source |
| `test_en` | vdd (asserted) | 1 kOhm |
| `inj_en` | vdd (asserted) | 1 kOhm |
| `vref_t` | 1.0 V | 50 Ohm |
| `tclk` | 0 V to vdd, 50 % duty, 100 ps rise and fall times; held at 0 V for "clock off" | 50 Ohm |
| `in` | the photodiode (200 fF to vdd in the testbench), dark | |
| `outp`, `outn` | 100 fF load each; read them with a high-impedance differential voltmeter | |

Hold tclk low, not high, for the clock-off state. A low clock leaves C_inj charged to vref_t
with the dump switch open, which is the state that the testbench's clock-off record and every
figure below use.

## Sequence

1. With tclk held at 0 V, apply iref, vref_t, test_en and inj_en as listed, then ramp the
   supply. Wait at least 200 us. If the part is already powered in normal mode (for other
   tests), assert test_en instead and wait at least 30 us.
2. Read the clock-off values: the differential output, outp and outn, the vref_t pin current and
   the supply current.
3. Read the step at 25 MHz as 16 cycles of the following: clock off, wait 30 us, average the
   differential output for 30 us; clock at 25 MHz, wait 30 us, average for 30 us. The step is
   the mean of the 16 differences (on less off). Read the vref_t pin current with the clock on.
4. Repeat step 3 at 50 and at 100 MHz.
5. Hold tclk low and release test_en and inj_en. Wait at least 100 us before any normal-mode
   test. A dark part can fail this wait when hot, or where its load resistors lie at the high end
   of their spread, whatever its transistors (section Leaving test mode).

The clock-off mean V0 is the mean of every clock-off average, and the mean at rate f is
V0 plus the step at f. The whole sequence takes about 6 ms after the supply has settled.

## Timing

The mean output does not settle in one time constant, so each wait was taken from a settling run
at every corner (the `settle_C` jobs, which run `tester_step`, `tester_power` and
`tester_enable`, extracted, section "Settling"), as the time after which the differential output
stays within 0.04 mV of the last value of its record. That band is 0.12 % of the smallest
settled step (33.21 mV at ff_hot, section "Expected readings", extracted), about a seventeenth
of the 2 % criterion. The records are 150 us long for the supply ramp, 100 us for the entry into
test mode and 70 us for the DC step, well past every settling time.

| event | tt | ss_cold | ff_hot | wait used |
|---|---|---|---|---|
| supply ramp (10 us) with the test pins asserted | 21.39 us | 26.89 us | 22.34 us | 200 us |
| test_en asserted from normal mode | 10.15 us | 14.74 us | 9.561 us | 30 us |
| input-current step of 28 uA (clock off to 100 MHz) | 9.272 us | 12 us | 8.584 us | 30 us |

Every wait of the sequence still covers its event at every corner, so the sequence keeps them.
The 30 us after a clock change is 2.5 times the slowest DC step (12 us at ss_cold), the 30 us
after test_en is twice the slowest entry (14.74 us at ss_cold), and the 200 us after the supply
ramp is far more than its 26.89 us at ss_cold.

A change of clock rate settles in three parts. The fast part follows the output bandwidth and
the dump at each clock edge. The common-mode servo holds the mean of xp and xn at 0.68 vdd
through the fold sink, so xn must move by as much as xp. It crosses over at 1.379 MHz at tt,
1.573 MHz at ss_cold and 1.126 MHz at ff_hot with 89 to 90 degrees of phase margin (`servo`,
`servoloop.crossover_hz`, extracted, section "Settling"), a time constant of 101 to 141 ns, so
it follows the step closely. What settles last is the recovery of the coupled gates. The gates
of the PMOS balun device, M2 and M1 are coupled from the input through XCCP, XCC2 and XCC1 and
take their DC from replicas through large resistances, so their corners lie far below the
servo's crossover.

The DC step's mean over each window, less the last value of its record, shows that recovery
(`settle_C`, `tester_step`, extracted, section "Settling"):

| window (us) | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 0.3 to 0.7 | +0.3276 | +0.3166 | +0.3387 |
| 2 to 4 | -0.1955 | -0.0422 | -0.2952 |
| 4 to 8 | -0.1389 | -0.1232 | -0.1402 |
| 8 to 12 | -0.0320 | -0.0709 | -0.0221 |
| 12 to 16 | -0.0031 | -0.0214 | -0.0013 |
| 30 to 60 | -0.0000 | +0.0000 | +0.0000 |

In the testbench's 300 to 700 ns window the step stands 0.33 mV above its settled value, a share
of 1.008 at every corner (`tester_step.window_share`). It then dips below it, by about 0.2 mV at
2 to 4 us at tt and 0.3 mV at ff_hot. At ss_cold the dip is shallower and later (0.12 mV at 4 to
8 us). By 12 to 16 us the step is back within 0.003 mV of its settled value at tt and within
0.02 mV at ss_cold, and over 30 to 60 us, where the tester reads, less than 0.0001 mV is left.

The testmode testbench averages from 300 to 700 ns after the clock starts, before the gates have
recovered, so its means are not what a tester reads after 30 us. The expected readings below are
settled ones. A long record runs the tester clock for 12 us from clock off (`tester_long`,
extracted, section "Settled readings") at 100 MHz at every corner (`long_C`) and at 25 and 50
MHz at tt (`long_tt_25`, `long_tt_50`). It averages the output over 300 to 700 ns (early), 8 to
10 us (mid) and 10 to 12 us (late). Between the mid and the late window the output still moves
by +0.007 to +0.046 mV, most at ss_cold and 100 MHz. The long records run at a 50 ps step limit
against the testbench's 10 ps, and their early windows lie within 0.008 mV of the testbench's
100 MHz means.

The pulsed share is the early step as a part of the late one. At 100 MHz it is 1.0117 at tt,
1.0136 at ss_cold and 1.0114 at ff_hot, and at tt it is 1.0101 at 25 MHz and 1.0107 at 50 MHz,
so the shares at tt lie within 0.0016 of each other. The testbench's window sees
slightly more than the settled step of the pulsed injector, as it does of a DC current. A
corner's settled mean at each rate is its testbench window step divided by its 100 MHz pulsed
share, added to the clock-off level. A common factor on every step leaves the line as it is, so
the settled line errors equal those of the window means, 0.044 % at tt, 0.029 % at ss_cold and
0.042 % at ff_hot. The line therefore rests on the share holding at every rate. The tt records
at 25 and 50 MHz test that, and with each rate taken from its own record the tt line error is
0.075 %.

A DC step of the same size as a corner's 100 MHz step would still move by +0.0168 mV at tt,
+0.0612 mV at ss_cold and +0.0087 mV at ff_hot between the late window and the tester's 30 to
60 us reading. The expected readings leave this out, because the pulsed step's tail need not
have the DC step's shape, and the test-mode figures hold no pulsed record longer than 12 us. At
ss_cold the DC step's remainder is more than the 0.04 mV band, but it is 0.14 % of the 45.01 mV
step.

Each reading is averaged for 30 us, for two reasons. The output carries one dump pulse per
clock period, and an average over a window that is not a whole number of periods errs by at
most the ripple's integral over one period divided by the window. From the testbench's records
(`testmode_C`, extracted, section "Testbench means") that keeps the error under 0.04 mV after
9.38 us at tt, 10.7 us at ss_cold and 8.27 us at ff_hot, at the worst rate. A 30 us window is
also a whole number of periods at 25, 50 and 100 MHz. The second reason is noise.

With the DC loop parked nothing holds down the low-frequency noise of the sink and its mirrors.
With the clock off the differential output carries 3.42 to 4.29 uV/rtHz at 1 kHz and 0.414 to
0.543 uV/rtHz at 100 kHz at the three corners (`settle_C`, `tester_noise`, extracted, section
"Noise and averaging"). ngspice has no periodic noise analysis, so this is an estimate from
`.noise` with the clock held off. The noise is flicker noise, so a longer average hardly helps.
One off-on pair read for 30 us gives 229 to 288 uV rms on the step at the three corners, and
read for 1 ms it still gives 182 to 228 uV. Repeating the off-on pair does help, because each
difference rejects the noise below its own rate, and 16 cycles give 52 to 66 uV rms. With the
clock-off reading as the reference, the largest residual of the line fit carries 0.838 times
the noise of one step. With 16 cycles three sigma of the line error is 0.376 % of the settled
step at tt, 0.290 % at ss_cold and 0.497 % at ff_hot, where the step is smallest. One pair per
rate would give 1.655 %, 1.279 % and 2.184 %, which is above the 2 % criterion at ff_hot. One
pair is therefore not enough, and the sequence keeps its 16 cycles.

## Leaving test mode

When test_en is released, the sink leaves the fixed 400 uA and the DC loop takes it back with
its integrator starting from vss. The differential output first moves further from its
normal-mode value for about a microsecond, then comes back to it from one side, without
crossing it. The recovery was simulated with 200 uA of DC photocurrent (`make tester-exit
EXIT_SCHEMATIC=`, the `tester_exit` testbench on the extracted core, commit d5ace11). The part
starts settled in normal mode, test_en is asserted through its 1 kOhm and held for a stay of
20 us, 60 us, 1 ms or 6 ms (a whole sequence), and then released. inj_en and tclk are held low
throughout. The injector cannot dump while tclk is low, so the state of inj_en does not matter
here.

| corner | stay | at release (mV) | peak (mV) | peak after (us) | within 1 mV after (us) | within 2 mV after (us) |
|---|---|---|---|---|---|---|
| tt | 20 us | 331.6 | 441.8 | 1.2 | 57.3 | 54.0 |
| tt | 60 us | 331.6 | 444.3 | 1.2 | 57.7 | 54.3 |
| tt | 6 ms | 331.6 | 444.3 | 1.2 | 57.7 | 54.3 |
| ss_cold | 20 us | 339.1 | 454.5 | 1.4 | 61.4 | 58.2 |
| ss_cold | 60 us | 339.1 | 456.6 | 1.4 | 61.8 | 58.6 |
| ss_cold | 6 ms | 339.1 | 456.6 | 1.4 | 61.8 | 58.6 |
| ff_hot | 20 us | 322.6 | 427.2 | 1.1 | 54.8 | 51.2 |
| ff_hot | 60 us | 322.6 | 430.1 | 1.1 | 55.2 | 51.6 |
| ff_hot | 6 ms | 322.6 | 430.1 | 1.1 | 55.2 | 51.6 |

The peak is the largest differential output after the release, and every time is counted from
the release. The settling times are those after which the output stays within 1 mV, or 2 mV, of
its normal-mode value (0.28 mV at tt, 0.20 mV at ss_cold and 0.52 mV at ff_hot). The 2 mV band is
a tenth of the offset row's 20 mV limit. It is reached 3.2 to 3.6 us sooner, so the 1 mV band sets
the wait.

A 1 ms stay gives the same figures as 6 ms at every corner, and a 60 us stay nearly so, so a
longer sequence needs no longer wait. Settling is slowest at ss_cold, 61.8 us after the 6 ms of a
sequence, and for the runs in the table the 100 us of step 5 covers that with about 60 % to
spare. Before the flat midband
the common-mode servo restored xn over tens of microseconds and the output dipped through its
normal value, so the wait was 136.5 to 190.9 us at tt and ss_cold and step 5 asked for 250 us.
These runs used 200 uA. A dark part can fail the 100 us wait when hot, or where its load
resistors lie high (wcs), whatever its transistors: the integrator's first stage winds up in
test mode, and the output is still more than 1 mV from its normal value after 100 us.

## Expected readings

| reading | tt | ss_cold | ff_hot | sigma (mismatch) | window |
|---|---|---|---|---|---|
| differential output, clock off (mV) | 48.38 | 61.88 | 35.75 | 31.6 | -58.99 to 156.6 |
| differential output, clock 25 MHz (mV) | 58.07 | 73.14 | 44.07 | 31.7 | -50.94 to 168.1 |
| differential output, clock 50 MHz (mV) | 67.76 | 84.4 | 52.38 | 31.8 | -42.89 to 179.7 |
| differential output, clock 100 MHz (mV) | 87.08 | 106.9 | 68.96 | 31.9 | -26.84 to 202.7 |
| step from clock off to 25 MHz (mV) | 9.69 | 11.26 | 8.316 | 0.142 | 7.891 to 11.69 |
| step from clock off to 50 MHz (mV) | 19.38 | 22.52 | 16.63 | 0.284 | 15.78 to 23.37 |
| step from clock off to 100 MHz (mV) | 38.7 | 45.01 | 33.21 | 0.566 | 31.51 to 46.71 |
| line error (% of the step) | 0.04387 | 0.02861 | 0.04208 | not sampled | at most 2 |
| vref_t current, clock off (pA) | 36.62 | 8.489 | 153.1 | 0.393 | 7.31 to 154.3, read against 10 nA |
| vref_t current, clock 25 MHz (uA) | 6.954 | 8.228 | 5.931 | 0.109 | 5.603 to 8.556 |
| vref_t current, clock 50 MHz (uA) | 13.9 | 16.45 | 11.86 | 0.218 | 11.2 to 17.1 |
| vref_t current, clock 100 MHz (uA) | 27.74 | 32.83 | 23.66 | 0.436 | 22.36 to 34.14 |
| outp, clock off (mV) | 417 | 310.2 | 532.4 | 10 | 280.1 to 562.5 |
| outn, clock off (mV) | 368.6 | 248.3 | 496.6 | 24.2 | 175.6 to 569.3 |
| supply current, clock off (mA) | 2.485 | 2.326 | 2.655 | 0.0569 | 2.155 to 2.826 |
| supply current, clock 100 MHz (mA) | 2.502 | 2.341 | 2.673 | 0.0564 | 2.172 to 2.842 |

The corner columns are settled readings of the extracted core (section "Expected readings").
The clock-off levels and currents are the testbench's (`testmode_C`), and each rate's output is
the clock-off level plus the settled step described under Timing. The vref_t and supply
currents at 100 MHz are the long record's late means (`long_C`). The vref_t currents at 25 and
50 MHz are the testbench's, scaled by the ratio of the long record's current to the testbench's
at 100 MHz.

Sigma is taken over 12 fixed-seed mismatch samples at tt on the schematic (`mismatch_0` to
`mismatch_5`, two samples each). Each sample is the clock-off operating point and a 3 us record
at 100 MHz. A sample's step is its mean over 2 to 3 us plus the +0.1460 mV that the tt corner's
long record still moves after that window, and its steps and vref_t currents at 25 and 50 MHz
are its own at 100 MHz times the tt corner's ratios. The samples therefore carry no line error
of their own, and the line error was not sampled over mismatch. Each window runs from the
lowest corner less 3 sigma to the highest corner plus 3 sigma. The corner and mismatch spreads
are added linearly, which is wider than a joint simulation of both would give.

The windows hold for a typical part read at 1.2 V and 27 C. At ss_cold and ff_hot the supply,
the temperature and the passives move together, and the resistors' temperature coefficient
offsets their sheet corner, so these two corners hide most of the spread of RD1, and so of the
step, that parts show at one temperature. A good part with slow or fast transistors read at 1.2 V
and 27 C falls outside the step windows, and read hot or cold it can fall outside the clock-off
window too. No run of slow or fast parts at one supply and temperature stands behind these
windows yet.

The clock-off output spreads more with mismatch than across the corners, 31.6 mV sigma (12
samples, -12.45 to 82.6 mV). With the DC loop parked it is the difference between M1's own
standing current, set by the common-mode servo's 0.32 vdd across RD1, and the fixed 400 uA of
the sink, times about 2 RD1, and both sides spread with mismatch. The clock-off window
therefore only rejects gross faults. The steps depend on C_inj, on vref_t - v_in and on RD1 and
the followers' gain, so they are much tighter (0.142, 0.284 and 0.566 mV sigma, and 37.92 to
39.98 mV over the samples at 100 MHz). The testbench's window holds 1.0096 to 1.0144 of a
sample's step (sigma 0.0013), which shows how the part of the step that settles late moves with
mismatch. The line criterion needs no window, because it compares a part with itself.

The vref_t pin current with the clock off is the leakage of the idle injector, 8.489 pA at
ss_cold to 153.1 pA at ff_hot (`testmode_C`, extracted). The window printed for it is the
simulated spread. A tester that cannot resolve tens of pA should read it against an upper limit
of 10 nA instead, which is 65 times the largest corner value and about a sixtieth of the 0.6176
uA of a leaking dump switch (`fault_dump_leak`, schematic, see Failing parts). The supply
current includes the 20 uA of iref.

## Line fit

Fit a least-squares line to the four means against the clock rate (clock off is 0 MHz), and
take the largest distance of a mean from the line as a share of the step from clock off to
100 MHz. The specification's limit is 2 %.

As an example, the settled means at tt (section "Settled readings", extracted) lie on the line
48.388 mV plus 0.38701 mV/MHz:

| clock | reading (mV) | line (mV) | residual (mV) |
|---|---|---|---|
| off | 48.377 | 48.388 | -0.011 |
| 25 MHz | 58.067 | 58.063 | +0.004 |
| 50 MHz | 67.755 | 67.738 | +0.017 |
| 100 MHz | 87.079 | 87.089 | -0.009 |

The step is 38.70 mV and the largest residual is 0.017 mV at 50 MHz, so the line error is
0.044 %. The test-mode figures page prints 0.04387 % from the unrounded means. At ss_cold and
ff_hot the settled line errors are 0.029 % and 0.042 %. The testmode testbench's own window
means (`testmode_C`, extracted, section "Testbench means"), which row test_linearity judges,
give 0.04387 %, 0.02857 % and 0.04209 %. They match the settled ones because each corner's
settled steps are its window steps divided by one share. The tt means taken each from its own
long record give 0.075 %.

## Failing parts

These failing parts were simulated at tt on the schematic, each with one leaf cell broken in a
scratch copy under `build/tester/faults/` or a pin held wrong (the `fault_NAME` jobs, section
"Failing parts"). The means are the testbench's window means, not settled ones, so compare them
with the healthy schematic's run (`schematic_tt`): 48.38, 58.19, 67.99 and 87.55 mV, a step of
39.17 mV, 0.04 % line error, 36.62 pA of vref_t current with the clock off and 1.056 % of the
charge left on C_inj at 100 MHz. The line errors here are taken from these means, because no
sign-off row judges these configurations.

| failing part | readings | caught by |
|---|---|---|
| dump switch leaking (1 MOhm across it) | 49.28, 58.60, 68.38 and 87.88 mV, step 38.61 mV, line error 0.46 %, vref_t current 0.6176 uA with the clock off | the vref_t current with the clock off |
| dump switch stuck on (its gate at vdd) | 353.71 mV with the clock off, then 203.73, 205.11 and 207.87 mV, step -145.85 mV, line error 41.51 %, outp 576 mV and outn 222.3 mV, vref_t current 217.4 uA with the clock off | every output and step window, the outp level, the line and the vref_t current |
| dump switch at a quarter of its width | 48.38, 58.31, 67.66 and 72.93 mV, step 24.56 mV, line error 17.67 %, vref_t current 17.22 uA at 100 MHz, 38.03 % of the charge left on C_inj at 100 MHz | the 100 MHz step window, the line and the vref_t current at 100 MHz |
| injector dead (inj_en held low) | every mean at the clock-off value of 48.38 mV, vref_t current 36.7 pA at 100 MHz | the step windows and the vref_t current at 100 MHz |
| outn follower's source open | outn at 0 V, so the differential output is outp: 417.03 mV with the clock off, then 421.98, 426.92 and 436.77 mV, step 19.74 mV, line error 0.06 % | the clock-off window, the outn level and the step window |

The dead-injector run (`fault_injector_dead`) holds inj_en low in the healthy configuration.
Its records run to their end, but ngspice voids the testbench in its own post-processing (Error:
RHS "100 * residue_v_25 / full_v_25" invalid), because the residue measure needs a dump. The
means in the table are read from its records.

A dump switch that leaks keeps the line within the criterion and moves each reading by less
than 1 mV, so only the vref_t current with the clock off shows it. Read that current on every
part. An open outn follower also keeps the line straight, since outp alone still follows the
input, but it lifts the clock-off reading to about 417 mV, far above its window, and halves the
step.

## Runs

| run | jobs | command | netlist |
|---|---|---|---|
| corner means | `testmode_C` | `signoff sim signoff/probalun.toml testmode --corner C -j 1` for C = tt, ss_cold, ff_hot | extracted |
| schematic means | `schematic_tt` | `signoff sim signoff/probalun.toml testmode --corner tt --schematic -j 1` | schematic |
| settling and noise | `settle_C` | `signoff sim build/tester/tester.toml tester_step tester_power tester_enable tester_noise --corner C --samples 0 -j 1` | extracted |
| servo crossover | `servo` | `signoff sim build/tester/tester.toml servoloop --corner tt,ss_cold,ff_hot --samples 0 -j 1` | extracted |
| long records | `long_C`, `long_tt_25`, `long_tt_50` | `signoff sim build/tester/tester.toml tester_long --corner C --at record=1.2e-05 --samples 0 -j 1` at 100 MHz, and at tt with `--at fclk=25e6` or `--at fclk=50e6` added | extracted |
| mismatch | `mismatch_N` | `signoff sim build/tester/tester.toml tester_long --corner tt --schematic --samples 2 --seed N --at record=3e-06 -j 1` for N = 0 to 5 | schematic |
| failing parts | `fault_NAME` | `signoff sim build/tester/fault_NAME.toml testmode --corner tt --schematic --samples 0 -j 1` | schematic |
| dead injector | `fault_injector_dead` | `signoff sim build/tester/tester.toml testmode --corner tt --schematic --samples 0 -j 1 --at inj=0` | schematic |
| leaving test mode | | `make tester-exit EXIT_SCHEMATIC=`, which runs `signoff sim build/tester_exit/tester_exit.toml tester_exit --corner C -j 1` for C = tt, ss_cold, ff_hot | extracted |

`make tester-figures` writes the scratch configurations under `build/tester/` from
`signoff/probalun.toml` and the locked limits, runs every job and writes the test-mode figures
page. `TESTER_JOBS` picks jobs. The job table on that page gives every job's command, netlist,
commit and minutes, and it is the record to consult after a rerun. The jobs behind the figures
above took 190 minutes of one core in all, the 100 MHz long records about 19 minutes each. The
runner starts them longest first, one a core, and `make tester-figures` at commit 00c9e83 took
25.2 minutes on eight cores from the first job to the report. `python3 measure/tester_figures.py
plan` lays out the same jobs from their expected minutes. The figures page also lists the runs of
the earlier job set, which took about three hours on eight cores, that were cut or shortened,
with the reason for each.

The figures under Leaving test mode are not on the test-mode figures page. They come from
`make tester-exit EXIT_SCHEMATIC=` at commit d5ace11 on the extracted core. `make tester-exit`
writes `build/tester_exit/tester_exit.toml`, which includes `signoff/probalun.toml` and adds the
`tester_exit` testbench, and runs the three corners at once. Its default is the schematic, and
`EXIT_SCHEMATIC=` runs it on the extracted core.
