# Test-mode tester procedure

In test mode probalun checks its own signal path without light. When test_en is asserted, the
DC loop's integrator is parked and the input sink runs from a fixed 400 uA mirror bias, so M1
carries the sink current less whatever current enters `in`. When inj_en is asserted as well,
each tester-clock cycle charges the injector's capacitor C_inj (a 17 x 17 um cap_cmim of about
0.44 pF) to vref_t and then dumps it into `in` through a current-limited switch. The injector's
mean current is C_inj (vref_t - v_in) f, about 28 uA at 100 MHz at tt. The mean differential
output therefore rises by the test-mode transimpedance times that current (once settled, 48.5 mV
for 28.1 uA at tt, about 1.7 kOhm), and it lies on a straight line against the clock rate.

You check four things: that the mean output at clock off, 25, 50 and 100 MHz lies on a line
within the specification's 2 % of the 0-to-100 MHz step, that each step from clock off lies in
its window, that the clock-off output and the single-ended levels lie in theirs, and that the
vref_t and supply currents are those of a working part.

Every figure below names the run that made it. The corner runs simulate the drawn rcg_core
extracted with its wiring capacitance and every other block as its schematic ("extracted"
below). The mismatch samples, the failing parts and the recovery from test mode ran on the
schematic. All runs and their commands are listed under Runs at the end. `make tester-figures`
repeats all but the recovery and writes their figures into `doc/tester_figures.md`, which this
procedure quotes.

Note that the times under Timing, the readings under Expected readings, Line fit and Failing
parts, and every figure of `doc/tester_figures.md`, were measured at commit 1e79f68, on the core before its balun device was
folded into a PMOS. The folded core settles differently in the 300 to 700 ns window (the testmode
testbench's 0-to-100 MHz window step is 21.9 mV at tt, against 39.1 mV before), so those windows
do not apply to this core until `make tester-figures` is rerun. Only the wait after test mode
(Leaving test mode) was measured on this core.

## Pin states

The testmode testbench and its shared fixture drive the pins as follows, and your tester should
match them.

| pin | state | source impedance |
|---|---|---|
| `vdd`, `vss` | 1.2 V (the part is specified from 1.14 to 1.26 V), 0 V | supply |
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
   test.

The clock-off mean V0 is the mean of every clock-off average, and the mean at rate f is
V0 plus the step at f. The whole sequence takes about 6 ms after the supply has settled.

## Timing

The mean output does not settle in one time constant, so each wait was taken from a settling
run at every corner (`tester_step`, `tester_power` and `tester_enable`, extracted), as the time
after which the differential output stays within 0.04 mV of its final value. That band is one
twentieth of the 2 % criterion on the smallest settled step.

| event | tt | ss_cold | ff_hot | wait used |
|---|---|---|---|---|
| supply ramp (10 us) with the test pins asserted | 126 us | 171 us | 131 us | 200 us |
| test_en asserted from normal mode | 22.0 us | 25.2 us | 17.9 us | 30 us |
| input-current step of 28 uA (clock off to 100 MHz) | 24.1 us | 28.5 us | 21.7 us | 30 us |

Note that this section and the expected readings below describe the core before the flat
midband, and have not been remeasured since. The common-mode servo now crosses over at 1.1 to
1.6 MHz and the coupled gates' corners lie at 65 to 190 kHz, so the slow restoring part below
no longer applies as written, and `make tester-figures` must be rerun before a tester uses
these windows.

On that core a change of clock rate settled in three parts. The fast part follows the output bandwidth and
the dump at each clock edge and is over within about 150 ns. The balun's half of the step then
fades, because the PMOS balun device's gate is coupled from `in` through XCCP (3.5 pF) and M2's
through XCC2 (1 pF), each taking its DC from a replica through a triode resistance, and M1's gate
through XCC1 (1.4 pF) and 0.11 to 0.16 MOhm. These corners lie at 0.4 to 1.6 MHz. The
common-mode servo then restores it through the fold sink, because it holds the mean of xp and xn
at 0.68 vdd, so xn must move by as much as xp. The
servo's crossover is 37.2 kHz at tt, 34.1 kHz at ss_cold and 36.4 kHz at ff_hot
(`signoff sim build/tester/tester.toml servoloop`, extracted), a time constant of 4.3 to
4.7 us, and the 0.04 mV band is reached after five to six of them.

The testmode testbench averages from 300 to 700 ns after the clock starts, in the middle of this
dip, so its means are not what a tester reads after 30 us. The expected readings below are
settled ones, from long records: the tester clock runs for 30 us from clock off at each rate and
corner (`tester_long`, extracted), and the reading is the mean over 26 to 30 us. Between the mean
over 16 to 20 us and that over 26 to 30 us the output still moves by 0.02 to 1.02 mV, most at
ss_cold and 100 MHz. On a DC step's record, which runs to 100 us, the part still to come after the
26 to 30 us window is 0.09 to 0.11 times that last move, which would put the long records within
0.01 to 0.11 mV of their settled values. The ss_cold record at 100 MHz, though, moves by 1.5 % of
its step between the two windows where the DC step at ss_cold moves by 0.9 %, so its tail is
slower than the DC step's and its remainder may be larger than 0.11 mV; the 30 us wait is the
DC step's, and a pulsed record longer than 30 us at ss_cold was not run. If 1 mV were still to
come at 100 MHz, and at the lower rates in proportion to their last moves (0.13 and 0.34 mV), the
line error at ss_cold would rise from 0.096 % to 0.21 %, well inside the 2 % criterion (a
calculation on the long records' means, not a run).

The testbench's window sees 0.853 of a settled DC input-current step at tt, 0.807 at ss_cold and
0.889 at ff_hot (`tester_step`, extracted), but only 0.806 to 0.807 at tt, 0.709 to 0.721 at
ss_cold and 0.866 to 0.868 at ff_hot of the settled step of the pulsed injector (the long
records). The dump pulses add a slow part to the step that a DC current of the same mean does
not, so dividing the testbench's steps by the DC share, as the first version of this procedure
did, left the settled steps 2.4 to 12.2 % short. The line error of the settled means is 0.267 %
at tt, 0.096 % at ss_cold and 0.187 % at ff_hot, against 0.258, 0.274 and 0.173 % on the
testbench's window means.

Each reading is averaged for 30 us, for two reasons. The output carries one dump pulse per
clock period, and an average over a window that is not a whole number of periods errs by at
most the ripple's integral over one period divided by the window. From the testbench's records
that keeps the error under 0.04 mV after 9.0 to 11.6 us at any rate. A 30 us window is also a
whole number of periods at 25, 50 and 100 MHz. The second reason is noise.

With the DC loop parked nothing holds down the low-frequency noise of the sink and its mirrors,
and the differential output carries about 3.5 uV/rtHz at 1 kHz and 0.6 uV/rtHz at 100 kHz with
the clock off (`tester_noise`, `.noise` at tt). ngspice has no periodic noise analysis, so this
is an estimate from `.noise` with the clock held off. The noise is flicker noise, so a longer
average hardly helps (one off-on pair read for 30 us gives 258 to 266 uV rms on the step at the
three corners, and for 1 ms still 185 to 194 uV). Repeating the off-on pair does help, because
each difference rejects the noise below its own rate: 16 cycles give 60 to 61 uV rms. The
largest residual of the line fit carries 0.838 times the noise of one step, so with 16 cycles
three sigma of the line error is 0.31 % of the settled step at tt and 0.40 % at ff_hot, where
the step is smallest. One pair per rate would give 1.3 to 1.7 %, too close to the criterion.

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
sequence, and the 100 us of step 5 covers that with about 60 % to spare. Before the flat midband
the common-mode servo restored xn over tens of microseconds and the output dipped through its
normal value, so the wait was 136.5 to 190.9 us at tt and ss_cold and step 5 asked for 250 us.
These runs used 200 uA only, and other photocurrents were not simulated.

## Expected readings

| reading | tt | ss_cold | ff_hot | sigma (mismatch) | window |
|---|---|---|---|---|---|
| differential output, clock off (mV) | 39.49 | 57.84 | 15.53 | 19.5 | -42.95 to 116.3 |
| differential output, clock 25 MHz (mV) | 51.74 | 74.51 | 25.33 | 20 | -34.73 to 134.6 |
| differential output, clock 50 MHz (mV) | 63.94 | 91.32 | 35.07 | 20.5 | -26.55 to 152.9 |
| differential output, clock 100 MHz (mV) | 87.96 | 125.0 | 54.37 | 21.6 | -10.37 to 189.7 |
| step from clock off to 25 MHz (mV) | 12.26 | 16.68 | 9.79 | 0.58 | 8.05 to 18.42 |
| step from clock off to 50 MHz (mV) | 24.45 | 33.48 | 19.54 | 1.16 | 16.07 to 36.95 |
| step from clock off to 100 MHz (mV) | 48.48 | 67.16 | 38.83 | 2.3 | 31.94 to 74.05 |
| line error (% of the step) | 0.267 | 0.096 | 0.187 | 0.018 | at most 2 |
| vref_t current, clock off (pA) | 36.6 | 8.49 | 153 | 0.344 | 7.46 to 154; read against 10 nA |
| vref_t current, clock 25 MHz (uA) | 7.06 | 8.29 | 6.15 | 0.0999 | 5.85 to 8.59 |
| vref_t current, clock 50 MHz (uA) | 14.10 | 16.56 | 12.29 | 0.2 | 11.69 to 17.16 |
| vref_t current, clock 100 MHz (uA) | 28.10 | 33.00 | 24.49 | 0.4 | 23.29 to 34.20 |
| outp, clock off (mV) | 417.7 | 310.4 | 534.2 | 4.89 | 295.8 to 548.8 |
| outn, clock off (mV) | 378.2 | 252.6 | 518.6 | 15.7 | 205.4 to 565.8 |
| supply current, clock off (mA) | 2.043 | 1.903 | 2.166 | 0.0393 | 1.786 to 2.283 |
| supply current, clock 100 MHz (mA) | 2.063 | 1.928 | 2.186 | 0.0402 | 1.807 to 2.306 |

The corner columns are settled readings of the extracted core: the clock-off value is the long
record's operating point, and each rate's value the long record's mean over 26 to 30 us. Sigma is
that of 20 fixed-seed mismatch samples at tt on the schematic (`mismatch`). Those samples ran the
testmode testbench and the DC step, not long records, so each sample's steps are its window steps
divided by its own DC share and multiplied by the tt corner's DC share over its pulsed share
(1.058 at 25 and 50 MHz, 1.057 at 100 MHz). Each window runs from the lowest corner less 3 sigma to the highest corner plus
3 sigma: the corner and mismatch spreads are added linearly, which is wider than a joint
simulation of both would give.

The clock-off output spreads more with mismatch than across the corners, 19.5 mV sigma
(20 samples, 22.7 to 85.8 mV). With the DC loop parked it is the difference between M1's own
standing current, set by the common-mode servo's 0.32 vdd across RD1, and the fixed 400 uA of
the sink, times about 2 RD1, and both sides spread with mismatch; the estimate of 14 mV sigma in
the first version of this procedure was low. The clock-off window therefore only rejects gross
faults. The steps depend on C_inj, on vref_t - v_in and on RD1 and the followers' gain, so they
are much tighter (0.58, 1.16 and 2.30 mV sigma), but the slow part of the step also moves with the
operating point: over the samples the DC share runs from 0.797 to 0.878, and the samples with the
largest clock-off output have the largest DC steps. The line criterion needs no window,
because it compares a part with itself; its spread over the samples is 0.018 % sigma.

The vref_t pin current with the clock off is the leakage of the idle injector, 8.5 pA at ss_cold
to 153 pA at ff_hot; the window printed for it is the simulated spread, and a tester that cannot
resolve tens of pA should read it against an upper limit instead: 10 nA, 65 times the largest
simulated value and 1/60 of a leaking dump switch's current (see failing parts). The supply
current includes the 20 uA of iref.

## Line fit

Fit a least-squares line to the four means against the clock rate (clock off is 0 MHz), and
take the largest distance of a mean from the line as a share of the step from clock off to
100 MHz. The specification's limit is 2 %.

As an example, the settled readings at tt (the long records, extracted) are:

| clock | reading (mV) | line (mV) | residual (mV) |
|---|---|---|---|
| off | 39.487 | 39.585 | -0.098 |
| 25 MHz | 51.743 | 51.698 | 0.045 |
| 50 MHz | 63.941 | 63.812 | 0.129 |
| 100 MHz | 87.963 | 88.039 | -0.076 |

The line is 39.585 mV plus 0.48454 mV/MHz, the step is 48.476 mV, and the largest residual is
0.129 mV at 50 MHz, so the line error is 0.266 %; `doc/tester_figures.md` prints 0.267 % from
the unrounded means. At ss_cold and ff_hot the settled line errors are 0.096 % and 0.187 %. The
testmode testbench's own window means (`signoff sim signoff/probalun.toml testmode --corner C`,
extracted), which row test_linearity judges, give 0.258 %, 0.274 % and 0.173 %.

## Failing parts

These failing parts were simulated at tt on the schematic, each a patch on a scratch copy of
one cell (`signoff sim build/tester/fault_NAME.toml testmode --corner tt --schematic --samples
0`). The means are the testbench's window means, not settled ones, so compare them with the
same run without a fault: 39.49, 49.36, 59.21 and 78.60 mV, a step of 39.11 mV, 0.26 % line
error and 37 pA of vref_t current with the clock off.

| failing part | readings | caught by |
|---|---|---|
| dump switch leaking (1 MOhm across it) | 40.46, 49.90, 59.73, 79.09 mV, step 38.63 mV, line error 0.36 %; vref_t current 0.63 uA with the clock off | the vref_t current with the clock off |
| dump switch stuck on (its gate at vdd) | 580.3 mV with the clock off, then 500.7, 501.2 and 502.2 mV; outn at 0 V; line error 41 %; vref_t current 224 uA with the clock off | every window and the line |
| dump switch at a quarter of its width | 39.48, 48.95, 57.89, 62.93 mV, step 23.4 mV, line error 17.7 %; 38 % of the charge left on C_inj at 100 MHz | the step window and the line |
| injector dead (inj_en held low) | the testbench stops with an error, because its residue measure needs a dump; the readings stay at the clock-off value | the step window |
| outn follower's source open | outn at 0 V, so the differential output is outp: 417.7 mV with the clock off, then 422.6, 427.6 and 437.4 mV, step 19.7 mV, line error 0.10 % | the clock-off window, the outn level and the step window |

A dump switch that leaks keeps the line straight and moves each reading by less than 1 mV, so
only the vref_t current with the clock off shows it. Read that current on every part. An open outn
follower also keeps the line straight, since outp alone still follows the input, but it lifts the
clock-off reading to about 418 mV, far above its window, and halves the step.

## Runs

| run | command | netlist |
|---|---|---|
| corner means | `signoff sim signoff/probalun.toml testmode --corner C` for C = tt, ss_cold, ff_hot | extracted |
| settling and noise | `signoff sim build/tester/tester.toml tester_step tester_power tester_enable tester_noise --corner C --samples 0` | extracted |
| servo crossover | `signoff sim build/tester/tester.toml servoloop --corner tt,ss_cold,ff_hot --samples 0` | extracted |
| mismatch | `signoff sim build/tester/tester.toml testmode tester_step --corner tt --schematic --samples 20 -j 6` | schematic |
| long records | `signoff sim build/tester/tester.toml tester_long --corner C --samples 0 --at fclk=F` for F = 25, 50 and 100 MHz | extracted |
| long record, schematic | `signoff sim build/tester/tester.toml tester_long --corner tt --schematic` (100 MHz) | schematic |
| failing parts | `signoff sim build/tester/fault_NAME.toml testmode --corner tt --schematic --samples 0` | schematic |
| leaving test mode | `make tester-exit EXIT_SCHEMATIC=`, which runs `signoff sim build/tester_exit/tester_exit.toml tester_exit --corner C -j 1` for C = tt, ss_cold, ff_hot | extracted |

`make tester-figures` writes the scratch configurations under `build/tester/` from
`signoff/probalun.toml` and the locked limits, runs every job (about three hours on eight cores,
the 100 MHz long records taking the longest) and writes `doc/tester_figures.md`. `TESTER_JOBS`
picks jobs. The figures above are those of `doc/tester_figures.md` as committed, which names the
commit its runs were made at and the run folder of every long record. The corner means, settling, servo, schematic,
schematic long-record and failing-part runs were made at commit daab302; the mismatch samples and
the extracted long records at commit 51c5c58 with the `tester_long` testbench of this version,
which adds the 16 to 20 us window. No cell and no other testbench changed between those commits.
The first extracted long records ran under signoff's 120-minute limit, and the 100 MHz ones hit
it at all three corners, so the 100 MHz figures come from reruns under a 240-minute limit; the run
folders in `doc/tester_figures.md` say which run each figure came from.

The figures under Leaving test mode are not in `doc/tester_figures.md`. They come from
`make tester-exit EXIT_SCHEMATIC=` at commit eae1dca, with no local changes in `cells/` or
`benches/`, on the extracted core. A first run on the schematic at commit c8471f0 gave the same
figures within 1.5 mV and 1.1 us. `make tester-exit` writes `build/tester_exit/tester_exit.toml`,
which includes `signoff/probalun.toml` and adds the `tester_exit` testbench, and runs the three
corners at once (about 3 minutes on the schematic). Its default is the schematic, and
`EXIT_SCHEMATIC=` runs it on the extracted core.
