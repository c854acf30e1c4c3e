# Design notes

Each entry is a failure met while designing probalun, with its cause and the fix. Figures are
from schematic netlists: `signoff sim signoff/probalun.toml BENCH` runs of the testbench named,
or the block's own scratch testbench while it was designed, unless the entry says otherwise.
The final figures are those of `signoff run signoff/probalun.toml` in the README.

## rcg_core, folded balun

The balun device is a PMOS (XMP, 60 um at L = 0.13 um) whose gate XCCP couples from `in`, so
its current falls when v_in rises, as M1's does. Its drain feeds the fold node, the source of
the cascode M3C, and M3C carries the signal up to xn. M3 stays under the fold as a DC sink of
about 1.06 mA (Ip plus RD3's current), its gate held by the common-mode servo and a capacitor to
vss. The booster M2 has its own coupling capacitor XCC2 and its own bias. RD3 equals RD1 (four
units each), and the xn bleed is gone. Ip and I2 come from a reference current of 0.32 vdd over
an rsil resistor (`core_bias`), mirrored, so Ip / I1 is a device ratio at every corner and
crossing.

Before the fold, M1's inverse law on v_in and the NMOS balun's forward law bent xn the same way,
and xn's HD2 of about 8.7 % set a differential THD of 4.27 % at tt on the extracted core. The
PMOS's law on v_in has the sign of M1's, so at one current density its curvature cancels M1's
instead of adding to it.

### The null

`make null-probe CORNER=C` runs `benches/null_probe.sp` on the schematic with the DC loop and the
common-mode servo frozen at their 200 uA operating point. A 10 MHz sine sweeps the photocurrent
over 0 to 400 uA, which is slow against the core's 1 GHz poles and fast against the 0.3 to
1.6 MHz coupling corners. `measure/null_probe.py` fits xp, xn and xp - xn with a cubic in the
photocurrent and prints the signed HD2 and HD3 of a full-scale sine, while the width of the
PMOS's replica diode XMPD is stepped from 0.8 to 1.45 times its drawn 4.5 um (a wider replica
lowers the PMOS's current density at the same reference current). The runs below are at commit
eae1dca (schematic), and the null is interpolated between the two steps on either side of it.

| corner | smallest differential HD2 of the steps (%), at (uA/um) | density at the null (uA/um) | replica scale at the null | differential HD2 at the drawn replica (%) | xn/xp at the drawn replica |
|---|---|---|---|---|---|
| tt | -0.018 at 11.00 | 11.11 | 0.99 | -0.018 | 1.014 |
| ss_cold | -0.001 at 11.08 | 11.08 | 0.90 | -0.173 | 0.969 |
| ff_hot | -0.002 at 11.03 | 11.04 | 1.10 | +0.170 | 1.056 |
| sf | -0.084 at 11.28 | 11.80 | 0.95 | -0.084 | 1.027 |
| fs | -0.012 at 10.74 | 10.80 | 0.99 | -0.012 | 0.991 |

The null sits at 10.8 to 11.8 uA/um (gm/Id about 10) at every corner, in strong inversion, and
the replica scale that reaches it spans 0.90 to 1.10. The drawn replica is at 1.0, the centre of
that spread. xp's own HD2 is -0.11 to -0.14 % on this probe. The differential HD3 is
0.20 to 0.24 % at the drawn replica and moves little with the density (0.17 to 0.25 % over the
steps).

### THD

400 uA pp at 100 MHz on 200 uA DC, from the thd testbench. The three CI corners come from
`signoff run signoff/probalun.toml` at commit eae1dca on the extracted core. The sf and fs rows
(and tt for comparison) ran on the schematic at the same commit, because the skewed corners are
not CI corners. The crossings come from `make crossings` at the same commit (extracted core). At the hot crossings with wcs passives RD is about
34 % high, so the same 200 uA peak swings xp and xn a third further, and the THD doubles. It stays
under the 2 % limit everywhere, and the project's 1 % aim is missed only at x_ff_wcs_hot.

| corner | netlist | THD (%) | HD2 (%) | HD3 (%) | THD of xp (%) | THD of xn (%) |
|---|---|---|---|---|---|---|
| tt | extracted | 0.376 | 0.295 | 0.233 | 0.492 | 0.418 |
| ss_cold | extracted | 0.391 | 0.335 | 0.201 | 0.434 | 0.470 |
| ff_hot | extracted | 0.434 | 0.363 | 0.237 | 0.538 | 0.568 |
| tt | schematic | 0.349 | 0.273 | 0.218 | 0.423 | 0.409 |
| sf | schematic | 0.346 | 0.271 | 0.214 | 0.395 | 0.414 |
| fs | schematic | 0.359 | 0.284 | 0.220 | 0.431 | 0.432 |
| x_ss_wcs_hot | extracted | 0.941 | 0.691 | 0.636 | 1.011 | 1.191 |
| x_ff_bcs_cold | extracted | 0.214 | 0.199 | 0.079 | 0.241 | 0.215 |
| x_ff_bcs_hot | extracted | 0.509 | 0.395 | 0.320 | 0.655 | 0.529 |
| x_ss_bcs_cold | extracted | 0.211 | 0.190 | 0.091 | 0.230 | 0.294 |
| x_ff_wcs_hot | extracted | 1.039 | 0.640 | 0.810 | 1.056 | 1.421 |

Before the fold, xn carried 8.65 % and the output 4.27 % at tt on the extracted core. Now xp and
xn carry similar, small distortion, and the differential output less than either, because part of
each harmonic is common to both. At 100 MHz xp's HD2 (0.4 to 0.5 %) is larger than on the 10 MHz
probe (-0.13 %), because the input capacitance's current takes part of the photocurrent away
from M1 at that frequency.

### Coupling

XCCP (48 x 48 um, about 3.5 pF) has its lower plate on gp, so its plate capacitance loads the gate
and not `in`. A scratch ac run of |v(gp)/v(in)| on the extracted core (a testbench outside the
repository, through `signoff sim` at commit eae1dca) reads 0.950 to 0.964 at 10 MHz (0.9498 at
ff_hot) and 0.961 to 0.970 at 100 MHz over the three corners, with the coupling corner at 1.19 to
1.57 MHz. MP was sized with that division in place, because the null probe and the balun ratio
both see it. XCC2 passes 0.93 to 0.95 of v_in to M2's gate, which only sets A. Those corners were
later moved down to 65 to 190 kHz (see "The flat midband"), below the common-mode servo's
crossover.

### Balun ratio over mismatch

The kit's mismatch model draws one length error (2 nm sigma) per device instance, whatever its
finger count, which at L = 0.13 um is a current error of a few per cent. On the schematic, where
M1, M2 and MP are one instance each, 20 seeds at tt spread |v(xn)/v(xp)| by 3.9 % sigma
(scratch ac runs with the kit's mismatch libraries), and `signoff sim signoff/probalun.toml ac
--corner tt --schematic --samples 30` read 0.891 to 1.104, just outside the row (with the
replica at 4.65 um). Switching off
the mismatch of MP and its replica took the scratch sigma to 2.9 %, of the booster devices to
3.0 %, and of M1 to 3.6 %. The extracted core has one device per finger, each with its own draw,
and the same 20 seeds with the core's devices split per finger gave 1.7 %. The row balun_ratio_mismatch runs on the extracted core and
read 0.924 to 1.076 (mean +/- 3 sigma, 30 seeds, commit eae1dca), and 0.919 to 1.089 on the flat
core (commit 676a925), whose mean sits at 1.00. The booster's replica was moved to long devices
(a PMOS mirror at L = 2 um from the reference, now 3:2), because its first, short replica alone
added 2.5 % sigma through A.

### Headroom on v_in

M1 and the DC loop's 100 um sink share the headroom on `in`. M1 needs xp above v_in by its
vdsat at the xp trough, where its current is I1 plus 200 uA, and the sink needs v_in above its
own vdsat and degeneration drop at the same moment. The margins testbench sweeps 0 to 400 uA
with the sink frozen, and at the wcs crossings RD is about 34 % high, so xp swings a third
further.

**M1 left saturation at x_ff_wcs_hot.** `make crossings` at commit dbc1498 read M1 35.3 mV out
of saturation at 0 uA, where xp is lowest, with v_in at 409 mV against 364 mV at tt. Cause: the
replica for M1's gate ran on a fixed 15 uA from `bias_tree`, whose lift on vt1 grew with the rsil
sheet, and M1 at its lower current sat below the replica's density. Both raised v_in where RD is
high. Fix: the replica's current is now a copy of the rsil-referred reference (XMRX5 into XMB1,
mirrored 17.6:12), so it follows I1 and the lift holds against the sheet. The mirror was set so
that M1 at x_ff_wcs_hot and the sink at x_ss_wcs_hot, which the margins testbench now prints as
`margin_dcsink_mv`, keep the same margin. `make crossings` at commit d5ace11 (schematic margins)
reads M1 5.9 mV or more inside saturation at every crossing and the sink 6.0 mV or more, at
x_ss_wcs_hot, where it was 26.7 mV. The THD at the crossings falls from 0.15 to 1.35 % to 0.25 to
0.87 % (extracted core), and at the three CI corners it rises from 0.327 to 0.352 % to 0.353 to
0.363 % (`signoff sim signoff/probalun.toml thd` at d5ace11, extracted core), because v_in there
rises 4 to 22 mV. A first copy of twice the current put the idle power at 3.004 mW at tt, over
the 3 mW aim, and was halved. A first diode XMB1 of 6 um put g1b at 0.44 V, so XMP1 ran in triode
under g1r at 0.98 V, delivered 11.8 instead of 13.6 uA and lowered v_in by 28 mV at tt (scratch
op run, schematic). XMB1 was widened so that its Vsg leaves XMP1 saturated. M3C at x_ff_wcs_hot (-45.0 mV at 400 uA, where xn is lowest) and
the outp follower's sink at x_ss_wcs_hot (-7.5 mV) were not addressed by this change and stay listed.

### The flat midband

The balun has two paths to xn. MP carries it through XCCP above the coupling corner, and the
common-mode servo carries it below its own crossover, because it holds (xp + xn) / 2 at vt and
so forces xn = 2 vt - xp. The folded core first had the servo at 42 kHz and the corner at 1.2 to
1.6 MHz, so between them xn carried nothing and |Z| fell to 57.3 to 57.8 dBOhm near 230 kHz
(`make plots` at commit eae1dca, extracted core). A 1 MHz square wave of 400 uA pp on 200 uA DC
(`lf_droop`) drooped by 24 % on its high runs and 35 % on its low runs at tt on that core.

For a one-pole servo of crossover fs and a coupling corner fc, xn follows -xp except for a
band-pass error of fc / (fc + fs) at the geometric mean of the two, so the overlap must be
fs / fc of 10 or more for 0.4 dB. The corners of every coupled gate must move together, because
below the booster's corners A falls to zero and MP sees 1.5 times more v_in. The fix:

- The servo crosses over at 1.1 to 1.6 MHz with 89 to 90 degrees at the three corners
  (`servoloop`). Two NMOS pairs compare xp and xn with vt, each degenerated by a pair of triode
  devices, one gated by vdd and one by the pair's input, and a symmetrical output drives the fold
  sink's gate directly, with XCS1 (5.4 pF) and the core's XCG3 on that node. The core's XRB3
  triode pair is gone.
- Series resistors in `core_bias` (XRS1, XRSPN and XRSPP, XRS2) put the corners of g1, gp and g2
  at 65 to 75, 65 to 100 and 70 to 190 kHz (a scratch ac testbench of |v(gp)/v(in)|,
  |v(g2)/v(in)| and |v(g1)/v(d2)| through `signoff sim` at commit 676a925, extracted core). The
  gate leakage at ff_hot, 85 C, shifts gp by 0.07 mV, g1 by 0.7 mV and g2 by 3.0 mV (scratch
  operating point, schematic).
- With the dip gone the DC loop's own closed-loop rise showed, +1.5 to 1.95 dB near 100 kHz. A
  nulling resistor xrz (about 35 kOhm of rsil) in series with the Miller capacitor removes the
  right-half-plane zero near 250 kHz, and the loop's margin rose from 62 to 83 to 85 degrees.

`signoff run signoff/probalun.toml` at commit 676a925 (extracted core) reads:

| corner | flatness, 0.1 to 100 MHz (dB) | largest / smallest against 10 MHz (dB) | low -3 dB corner (kHz) | square-wave droop, high / low runs (%) |
|---|---|---|---|---|
| tt | 0.53 | +0.53 / -0.16 | 25.0 to 27.0 | +1.21 / +2.75 |
| ss_cold | 0.66 | +0.66 / -0.12 | 26.0 to 26.9 | -1.04 / +0.18 |
| ff_hot | 0.39 | +0.39 / -0.19 | 23.4 to 25.5 | +2.71 / +4.48 |

At the five crossings (`signoff run signoff/crossings.toml`, same commit) the flatness is 0.19 to
0.79 dB, the droop 1.1 to 4.3 % and the servo's margin 88.2 to 91.0 degrees. The 30 mismatch
samples of the ac testbench at tt read up to 0.92 dB, so mismatch, not the corners, sets the
margin to the 1 dB row. A positive droop is a sag toward the other level, and a negative one a
creep away from it.

`make servo-step` pulls 100 uA out of xn for 2 us and back at the three corners (extracted
core, commit 676a925). The common
mode first moves by 40.4 to 42.8 mV and comes within 1 mV of where it settles after 361 to
512 ns, within 13 ns of each other on the falling and the rising step, so the servo slews
alike both ways. It settles 1.1 to 1.8 mV from its start (a DC gain of 25 to 40).

The margins testbench (`make margins`, schematic, commit 676a925) now finds every stacked device
at least 21.8 mV inside saturation over 0 to 400 uA at the three corners: M1 107.5 / 131.2 /
108.3 mV, M3 110.6 / 74.7 / 155.1 mV, M3C 118.2 / 167.5 / 49.4 mV, and the follower sinks down to
21.8 mV at ss_cold (tt / ss_cold / ff_hot). Before the fix the same testbench read M3C 205 mV at
ff_hot, because its 4 us ramp ran through the dip, where xn barely moved; with both paths
carrying the balun xn now swings as far at that ramp as at 100 MHz. The start-up row holds at
every corner (`startup`, distance from the operating point below 1e-6 mV), and the wait after
test mode fell from 136.5 / 190.9 / 58.5 us to 57.9 / 61.9 / 55.6 us (`make tester-exit
EXIT_SCHEMATIC=`, 6 ms stay), because the output no longer dips through its normal value.

The servo adds 0.23 to 0.28 uA of input noise (group `servo` of the noise testbench), and the
total is 0.470 to 0.527 uA at the three corners. Its share is set by the capacitance on the fold
sink's gate and the servo's linear range, not by its current.

The plan's scratch probe of this fix (servo mirrors 1:1, its capacitor 20 um square, M3's gate
filter a short triode pair with 5 um square, XCCP's triode pair 14 times longer) crossed over at
1.82 MHz with 45 degrees, held |Z| from 100 kHz to 10 MHz within 62.9 to 65.0 dBOhm with a peak of
1.7 to 1.9 dB, raised the noise at tt from 0.50 to 0.67 uA (group `bias` from 0.21 to 0.49 uA),
and on the square wave its falling edges stopped at about half the step. The entries below trace
each of those.

Before this fix four remedies had been tried on the schematic at tt, and none was kept:

| change | dip at tt | why it was not kept |
|---|---|---|
| the servo drives MP's gate and M3 takes a mirror of the reference, as the first revision did with M3 | -1.0 dB and +1.0 dB at 70 kHz (the servo's capacitor at 45 um) | Ip becomes the fold sink's current less RD3's, a difference that puts the balun ratio at 0.80 at x_ss_bcs_cold and 1.11 at x_ff_wcs_hot |
| tens of MOhm in series with the replicas of MP, M1 and M2, so every coupled gate follows the input down to a few kHz | +2.2 dB bump at 100 kHz | MP's gate leakage of 0.23 nA at ff_hot shifts its bias through that resistance, and the balun ratio fell to 0.69 there |
| about 100 kOhm more in series with the replicas of MP and M1, so the coupled gates' corners fall to about 0.4 MHz | -4.5 dB at 100 kHz, +1.2 dB at 400 kHz | it moves the dip down instead of removing it |
| a faster servo (its output capacitor cut from 60 to 20 um square) | -5.6 dB | the servo's crossover only rose to 113 kHz, held by the filters of the common-mode sense and of the fold sink's gate |

### Failures on the way to the flat midband

Each entry comes from `signoff sim` runs of the named testbench on the extracted core, or on the
schematic where it says so, at the commit named or between the commits 449261c and 676a925.

**The fast servo behind the core's triode pair.** A first two-pair servo (a five-transistor
output) drove vg3 through the core's XRB3 pair and XCG3. At ss_cold the pair's PMOS is nearly off
and its resistance put a pole near 1 MHz, so the servo's margin was 34.6 degrees (schematic). Fix: the pair
is gone and vg3 is the fold sink's gate (layout redrawn, DRC 0, LVS clean).

**Old corners with a fast servo.** With the servo at 2 MHz and the coupling corners still at 0.4
to 1.6 MHz, the response dipped by 1.4 dB at 1 to 2 MHz and rose by 1.7 dB at 100 kHz
(schematic). Fix: the
series resistors that move every coupled gate's corner below 0.2 MHz.

**The DC loop's peaking.** Raising the poles of the loop's input filter and sink-gate filter
four times only moved the rise to 200 to 500 kHz (1.2 to 1.5 dB, schematic). The loop gain flattened above
100 kHz with its phase falling past 180 degrees, the mark of the Miller capacitor's
right-half-plane zero. Fix: the nulling resistor, and both filters back at their sizes, because
the smaller sink-gate capacitor had raised the loop's noise share from 0.14 to 0.24 uA and the
faster input filter let the integrator's pair limit on the square wave.

**Gate leakage through the booster's series device.** XRS2 at L = 40 um put g2's corner at 43 to
110 kHz, but its gate leakage and XRB2's (4.5 nA at ff_hot) flowed out through 2.5 MOhm and
shifted g2 by 7.5 mV (scratch operating point, schematic). Fix: L = 20 um, 3.0 mV and a corner of 70 to 190 kHz.

**A servo output in triode at ff_hot.** In the five-transistor output the vt-side pair devices
drove vg3 at about 0.5 V with their sources near 0.4 V, so at ff_hot they sat in triode and the
servo's DC gain fell to about 4. A 100 uA step on xn then left 11 mV of its 41 mV, and the
margins testbench (schematic) read M3C 19 mV below saturation, because xn's level was off. Fix: both pairs
end in diodes and a symmetrical output mirrors each side 1:1.

**The balun ratio after the true mean.** The old triode-resistor sense read the mean of xp and
xn 14 to 26 mV high, and the folded core had been centred with that error in place. With the new
servo the ratio read 1.035 / 0.994 / 1.067 (tt / ss_cold / ff_hot, extracted). Fix: the
booster's mirror from 5:4 to 3:2, so A rises and the ratio reads 1.001 / 0.961 / 1.034. THD
fell to 0.33 to 0.35 %.

**xn above the pairs' input range.** With 4 um diodes at L = 2 um the pair devices' drains sat
about 0.6 V below vdd, and on the square wave xn rose toward 1.16 V, past where XSBN stays in
saturation. The servo lost its grip and the droop read 20 %. Fix: wider diodes (8 um, two
fingers), which sit nearer |Vt|.

**A common-mode error that follows the swing.** With one triode device gated by vdd between each
pair's sources, the pair's common mode, which moves by half the swing, changes that device's
resistance in opposite ways in the two pairs. At 400 uA pp the servo held the mean 28 mV high
and the PAM4 eye closed from 192 to 171 mV at tt and from 184 to 158 mV at ss_cold (the eye with
the servo frozen by 1 F on vg3 in a scratch copy of the testbench). An ideal resistor there gave
190 and 182 mV. Two remedies failed: about 77 kOhm of rsil, whose own capacitance unbalanced the
pairs at the data rate (93 and 80 mV), and rsil with 13 MHz triode filters ahead of the pairs,
whose resistance differs between a rising xp and a falling xn (159 and 142 mV). Fix: a second
triode device beside each, gated by the pair's own input, whose conductance rises as the first
one's falls. The eye reads 189 and 180 mV, and on the square wave at tt (a scratch copy of
`lf_droop` saving xp and xn) the mean is held within 10 mV of vt in both runs.

**The model's noise fit.** The servo's noise plateau below its crossover is no white + flicker
shape, and the model bench stopped at a misfit of 0.30 rms in log power (tolerance 0.25). Fix:
the fit starts at 5 MHz. The model then leaves the plateau out, and its flicker term, extended
below 5 MHz, overstates the integrated noise (0.709 against 0.490 uA at tt). No row judges the
model's noise.

### Failures on the way

**M3 sat in triode under the fold.** The first fold put the fold node at 0.27 V with M3 at
60 um and L = 1 um carrying 1.32 mA, and M3 read -49 mV of vds - vdsat at tt (scratch operating
point). Fix: M3 at 80 um, and the triode device under the cascode bias's diode at L = 2 um, which
lifts the fold to 0.33 V at ss_cold and 0.50 V at ff_hot. M3 keeps 108 mV and M3C 313 mV at
ss_cold over the margins sweep (schematic).

**The balun ratio read 0.75.** With the booster at 120 uA, A = gm2 RL was about 0.9 and
G = gm1 (A + 1) outgrew the PMOS's gm at 910 uA (scratch ac, tt). The PMOS's own output
conductance at L = 0.13 um also takes about 15 % of its signal current away from M3C. Fix: the
booster's replica current was cut, so A is about 0.5, and |v(xn)/v(xp)| at 10 MHz is 0.94 to
0.98 at the three corners (ac, schematic).

**The first PMOS density was past the null.** At 16 uA/um (910 uA in 54 um) xn's HD2 was
+1.4 % on the probe and the supply 3.2 mW. The probe put the null near 11 uA/um, so the PMOS
became 60 um and its replica wider, Ip fell to 640 uA at tt and the supply to 2.88 mW (power,
schematic).

**The first centring went stale.** The replica was first centred at 4.65 um on probe runs made
before the booster's replica moved to long devices. Rerun with the final bias chain, the centre
of the five nulls sat at 0.97 of that width, so the replica became 4.5 um. On the thd testbench
(schematic, 100 MHz) that lowered the worst of the three corners from 0.423 % (ss_cold) to
0.388 %.

**Junction areas were copied from narrower devices.** MP and the fold sink first carried the
as, ad of a 30 um and a 40 um device, which halved their drain capacitance on the schematic.
Fix: W times 0.29 um for both, as every other device has. The extracted core, which every row
simulates, was never affected.

**The offset fault stopped applying.** The top level's instance line gained the reference's
loop-break ports, so `tests/faults/loop_sense_on_outp.patch` no longer matched it and the faults
check reported an error, not a catch. Fix: the patch follows the new line, and its header quotes
the folded core's figures (349 mV at 0 uA, 711 mV at 300 uA).

**The probe's operating point did not converge at ss_cold.** Holding the DC loop's inputs and the
servo's output through 1 GOhm, as the margins testbench does, left Newton's method, gmin
stepping and source stepping all failing, and ngspice fell back to a transient operating point
with M1 off. Fix: 1 MOhm with 1 mF, the same 1000 s hold.

**The first probe runs shared one folder.** Five corners started at once under one scratch
configuration overwrote each other's records. Fix: one configuration per corner.

## rcg_core, revised

These entries describe the core before the fold, kept for its history. The revised core couples M2 and M3 from `in` through 3.5 pF and M1's gate from the booster
output through 1.4 pF. Long triode devices give each gate its DC: M1's from a Vgs replica at
M1's current density, M2's and M3's from the common-mode servo. The servo holds the mean of xp
and xn at 0.68 vdd and the DC loop holds xp = xn, so RD1 and RD3 carry 0.32 vdd and their
currents track 1/RD. The bias, the replica and the servo are in `core_bias`.

**M3 sat in triode under its cascode.** The cascode gate came from two stacked diodes at the
densities of M3 and M3C. With M3 in strong inversion this left d3 below M3's vdsat, so xn's gain
fell and |v(xn)/v(xp)| read 0.23 with 59.1 dBOhm at tt (ac). Fix: one diode over a triode NMOS
(0.5/1 um) whose drop copies M3's Vds. d3 now sits at 0.25 V against a vdsat of 0.19 V.

**The bleed's output conductance unbalanced the balun.** With RD1 = RD3 the ratio read 0.88 at
tt. The bleed (80/0.13 um PMOS at 385 uA) adds 0.34 mS across RD3's 1.1 mS. Fix: RD3 is five
segments of RD1's unit instead of four, so RD3 in parallel with the bleed matches RD1. The ratio
is now 0.95 to 1.03 at the three corners and 0.93 to 1.06 at the crossings (ac), and 0.94 to
1.04 over 30 mismatch samples at tt.

**The sink's fixed part was above M1's current at the hot crossings.** With I1 at 0.32 vdd over
RD1, I1 falls to 290 uA at ss, wcs, 85 C. The 350 uA fixed sink left no control range at 0 uA
photocurrent, and the DC loop did not settle there. Fix: a 250 uA fixed part and a 400 uA
test-mode reference (near the 410 to 417 uA of I1 at the three corners). The integrator then
spans 0.12 V (ff, wcs, 85 C, 0 uA) to 0.89 V (ss, bcs, -20 C, 300 uA) over the crossings.

**I1 spread with a mirrored bias.** The first cut's mirror bias for M3 turned diode mismatch into
I1 sigma of 14 to 40 uA. With the servo and the replica I1 sigma is 7.7 uA at tt, 9.3 uA at
ss_cold and 9.1 uA at ff_hot (offset, 30 samples).

## rcg_core, first cut

The first cut had DC-coupled gates on M2 and M3. These entries are kept for its history; the
revised core below replaced it.

**M3's current was not set by anything.** With a resistor load on the booster, v_in + Vgs1 + the
load drop must equal vdd, so the 0.35 V that the two gate voltages lose from ss_cold to ff_hot
turns into extra current, about 2.8 mA of I1 per volt of surplus with the DC loop closed. Fix:
an NMOS pull-down at the booster node g1 takes the surplus current, about 20 uA at ss_cold and
0.8 mA at ff_hot, so the booster and M3 keep theirs.

**The first pull-down control was an open-loop replica, and mismatch defeated it.** A tenth-scale
replica of the booster node (RL, M1 and M2 diodes, pull-down) drove the main pull-down's gate.
Across corners I1 held 458 to 469 uA, but over 30 mismatch seeds at tt I1 spread from 290 to
640 uA (sigma 94 uA). The replica's 2.4 um devices carry about 7 mV of threshold sigma, and the
core turns 1 mV at v_in into about 15 uA of I3. One seed left the sink's controlled part below
zero and gave 60 mV of output offset. Fix: a common-mode servo compares the mean of xp and xn
with a reference made by ten times RD carrying a tenth of the target I1, and drives the
pull-down. I1 is then set by a resistor ratio and a mirror. Sigma of I1 fell to 14 uA and the
offset to 4.5 mV (|mean| + 3 sigma).

**The replica's amplifier could not reach the pull-down's off voltage.** An NMOS-input OTA with
inputs near 1 V cannot pull its output below about 0.5 V, which leaves the pull-down on at
ss_cold. Fix (kept in the servo): a symmetrical OTA with mirrored output, whose output swings
from about 0.1 V to vdd - 0.15 V.

**M2 and M3 did not share their current ratio.** With M3 cascoded and M2 not, M2 sat at 0.9 V of
Vds and M3 at 0.14 V, and DIBL at L = 0.13 um gave I3/I2 = 3.7 against a width ratio of 9.3.
Fix: M2 got its own cascode, and the cascode gate comes from two stacked diodes at the current
densities of M2 and M2C, so both drains sit near Vgs2 at every corner.

**The replica's target stack ran out of headroom at ss_cold.** Its PMOS current source had 0.1 V
of Vsd under a 1.04 V node. This was removed together with the replica.

**Bias noise dominated the input noise.** The replica's high-impedance node drove the pull-down
gate, and its mirrors gave 0.3 uA each at the input (0.83 uA in total). The bleed mirror of 24
also multiplies the bp_core diode's noise. Fix: the servo's output carries 4.8 pF, and the bleed
gate sits behind a triode PMOS and 0.6 pF. The core's share is now 0.45 uA for the booster group
and 0.11 uA for the bleed, of 0.59 uA in total at tt.

**The follower sinks and the cascode had too little headroom.** In the margins testbench at
ss_cold, the outn sink kept 2 mV of Vds - Vdsat and M3C kept 22 mV at the 400 uA extreme. Fix:
wider sinks at 200 uA, wider followers, and a wider top diode in the cascode bias. The smallest
margin at ss_cold is now 41 mV (outn sink).

**The RCG loop gain never reaches unity at tt.** The local loop gain is A times the follower
action of M1, about 0.9, so no crossover exists and a phase margin cannot be read off. The loop
testbench prints 180 degrees and the peak loop gain (the small-gain theorem), and takes the worst
crossing where the gain does pass unity, as at ss_cold.

## THD before the fold

The balun does not cancel M1's distortion for a current-driven input, so the differential HD2
follows M1's inverse law on v_in and M3's own curvature. xn carries about 7 % HD2 and xp about
1 %. Three attempts were recorded, all at tt with the open-loop replica bias of the time:

| attempt | change | THD at tt | outcome |
|---|---|---|---|
| before | I1 about 460 uA, A = 0.73 | 4.12 % | |
| 1 | I1 raised to the top of its window (about 510 uA) by a smaller bleed | 3.91 % | kept |
| 2 | booster gain raised from 0.73 to 0.87 (RL 30 % larger) | 3.84 % | kept |
| 3 | bleed gate AC-coupled to `in`, making it a complementary PMOS balun device | 4.13 %, bandwidth 737 to 592 MHz | reverted |

The first run of attempt 3 gave 2.83 %, but only because its leaky pseudo-resistor had turned
the bleed off (I1 = I3 = 570 uA). With a proper triode resistor the bleed's curvature is too
small to cancel M3's at its moderate inversion. The first cut with the common-mode servo gave
3.50 % at tt, 4.19 % at ss_cold and 3.08 % at ff_hot (schematic).

The revised core drives M3 in strong inversion straight from v_in through XCC3, so xn's HD2 now
follows M3's square law on v_in as well as M1's inverse law. On the drawn core, extracted, with
400 uA pp at 100 MHz on 200 uA DC (`signoff sim signoff/probalun.toml thd --corner C` at the
three corners, and the same testbench in a scratch configuration that includes
`signoff/crossings.toml` at the crossings):

| corner | THD (%) | HD2 (%) | HD3 (%) | THD of xp (%) | THD of xn (%) |
|---|---|---|---|---|---|
| tt | 4.27 | 4.24 | 0.53 | 0.54 | 8.65 |
| ss_cold | 3.98 | 3.96 | 0.47 | 0.50 | 8.28 |
| ff_hot | 4.59 | 4.56 | 0.53 | 0.57 | 9.07 |
| x_ss_wcs_hot | 6.65 | 6.57 | 1.03 | 1.05 | 13.36 |
| x_ff_bcs_cold | 2.35 | 2.35 | 0.15 | 0.30 | 5.00 |
| x_ff_bcs_hot | 5.48 | 5.44 | 0.67 | 0.69 | 10.60 |
| x_ss_bcs_cold | 3.04 | 3.03 | 0.21 | 0.28 | 6.17 |
| x_ff_wcs_hot | 6.95 | 6.84 | 1.23 | 1.10 | 13.40 |

xn's HD2 dominates everywhere. At the hot wcs crossings RD is 34 % high, I1 falls to 290 uA, and
at the crest of xn the bleed and M1 reach the edge of saturation (`make crossings`, margins), so the
distortion doubles there. The row stays open on the pending list. A square-law estimate shows
that 2 % by current alone needs I1 of 1.2 to 1.6 mA, which the ss_cold stack cannot hold.

## out_buffer and dc_loop, drawn

`layout/out_buffer.py` and `layout/dc_loop.py` draw the followers and the DC loop, and each passes
DRC, LVS and its own row in `signoff/out_buffer.toml` and `signoff/dc_loop.toml`. The figures below
are from those runs on the extracted block, inside the whole circuit with the other blocks as
today.

**outp and outn coupled.** The first followers' row ran outp's and outn's Metal2 bars side by side,
with 8.5 fF between them, which counts twice in the differential output. The followers' own -3 dB
point was 3291 MHz at tt against 3643 MHz on the schematic. Fix: the bars keep 1.2 um apart,
3.8 fF, and 3418 MHz. The followers read 3387 to 3429 MHz and a gain of 0.855 to 0.863 at the
three corners.

**Wider follower fingers.** To cut 24 transistor instances from the extraction, a trial drew the
followers and their sinks with 20 um fingers, six a device. Their own -3 dB point rose to 3884 to
4070 MHz, but in the headroom sweep at x_ss_wcs_hot (schematic) the outp follower's sink fell to
13.2 mV out of saturation, against 7.5 mV with 10 um fingers, a listed miss made worse. The trial
was left out, and the followers keep 10 um fingers.

**The sink's finger width sets its mirror ratio.** A trial redrew the 50 two-micron fingers of the
input sink as 10 fingers of 10 um, to cut 40 transistor instances from the extraction. The sink
then carried 19 to 39 % more current than 50 times the 2 um reference XREF at the same gate
voltage (an operating-point deck of the mirror alone), about 330 uA instead of 250 uA of fixed
current at tt and about 500 uA in test mode. Fix: the sink keeps 2 um fingers, so each of its
fingers matches XREF.

**The loop's long resistors as rsil chains.** XRZ (2500 um) and XRF (2143 um) of rsil took 65 of the
bank's 92 strips of 71.43 um, each its own model instance with its own internal node. Fix: each is
one rppd strip (67.24 um and 57.59 um at w = 0.5 um, 34.29 and 29.39 kOhm at tt and 27 C, equal to
the drawn chains within 0.01 %). Neither needs matching, and rppd's value holds over temperature,
which leaves the Miller zero and the gate filter's pole where they were at 27 C. XRC and XRREF stay
rsil, because XRREF must track XRSINK and XRC sets the loop's gain with the core's rsil. The DC
loop's phase margin with the loop drawn is 82.5 to 86.0 degrees at the three corners, at 0 and 300
uA (`signoff run signoff/dc_loop.toml`, commit 5fbbe60).

**Figures that moved.** Between `signoff run signoff/probalun.toml` at commit 81a59e6 (only
`rcg_core` drawn) and at commit 5fbbe60 (all three drawn), these figures moved by more than their
run-to-run spread:

| figure | 81a59e6 | 5fbbe60 | why |
|---|---|---|---|
| bandwidth, tt / ss_cold / ff_hot (MHz) | 1107 / 1192 / 1044 | 1031 / 1109 / 973 | the followers' own pole and the input pole, below |
| followers' own -3 dB point in the whole circuit (MHz) | 3643 / 3570 / 3690 | 3323 / 3294 / 3331 | 32 to 33 fF of extracted wiring on each output, about 15 fF of it between the PCells' Metal1 source and drain strips, on top of the 15 fF estimate that stays for the run to the pads |
| bandwidth at the crossings, lowest (MHz) | 815.7 | 762.8 | the same two poles, at x_ff_wcs_hot |
| offset over 30 seeds (mV) | -3.19 to 3.89 | -4.25 to 4.49 | the seeds now draw mismatch for the drawn blocks' fingers and halves, so the samples are new ones; a 3-sigma figure from 30 samples spreads by about 13 % |
| square-wave droop at ff_hot (%) | 4.73 | 4.59 | the model's row moved with it, from -2.04 to -1.97 points, and is now met |

The input node carries 27.6 fF of extracted wiring from the drawn sink (most of it the 69 um
stacked `in` bar over the sink's drains), where the 100 um estimate of 15 fF stood, and 7.5 fF
remain in `cells/probalun.sp` for the run to the injector. xp and xn carry 7.0 and 6.5 fF of the
followers' extracted gate wiring beside 4.5 fF left for the run to the servo's sense. Every row
still holds at every corner and crossing.

**Coupling to the Miller array.** The bank's lower links sit 2 um above the Miller array, and
extraction put 130 to 150 tiny coupling capacitances on x1 and on vz. Moving the array 5 um
further down left the factor time as it was (11.2 s against 11.1 s), so the array stays where it
was and KLU handles the fill-in.

## dc_loop

**Low first-stage gain at ff_hot.** A W4/L5 mirror put the first-stage output at 0.085 V, with
its output device in triode and 1.3 mV of systematic offset. Fix: a W2/L10 mirror and a resized
second stage, 0.56 mV.

**Gm below 3 uS at ff_hot.** A W1/L8 tail gave 2.95 uS. Fix: W1/L7, 3.35 uS.

**Too much loop noise at `in`.** Flicker noise of the L = 0.5 um control mirror, multiplied by 50
in the sink, gave 0.34 uA for the block. Fix: an L = 2 um mirror and a 30 kOhm rsil in front of
the 8 pF sink-gate capacitor, 0.27 uA.

**rsil isolation loaded the outputs.** A 10 kOhm rsil at each integrator input added 37 to
59 fF to the 100 fF output nodes. Fix: long NMOS held on by vdd (130 to 200 kOhm, 4 to 8 fF).

**Control device near triode at ss_cold.** After the mirror moved to L = 2 um, its Vds - Vdsat at
810 uA of sink current fell to 8 mV. Fix: a wider mirror (W32/W16), 35 mV.

**Whole standing current through the control path.** The control transconductor cannot swing
enough to carry 0.75 mA from 1.14 V. Fix: the sink has a fixed mirror part of 350 uA and a
controlled part of 0 to about 590 uA.

## injector

**Dump gate driven to vdd.** The switch current spread from 9 uA at ss_cold to 300 uA at ff_hot,
because its gate-source voltage is vdd - v_in. Fix: a bootstrapped gate that copies a bias
diode's gate-source voltage during the dump, so the switch saturates at 120 to 150 uA.

**Series-resistor current limit.** An exponential dump needs about 250 uA of peak to leave 1 %
in 4.5 ns. Fix: the saturated switch above.

**Switch at L = 0.13 um.** Its current fell 40 % with drain voltage and fingers changed it by
30 %. Fix: switch and diode both at L = 0.3 um with equal fingers, tracking within 4 %.

**Leakage at ff_hot.** The bootstrap-to-`in` switch leaked 2.8 nA, and longer NMOS leak more in
this kit. Fix: a minimum-length two-device stack, 1.6 nA at ff_hot and 85 C.

**Clock coupling onto the bootstrap node.** A wider gate-driver PMOS raised the residue to 2.5 %
at +3 sigma of the diode. Fix: 1 um drivers and a 0.34 pF bootstrap capacitor.

## Testbenches

**Device probes in a loop testbench.** The margins testbench instantiates `probalun_open`
directly, so its device paths have no `xopen` level. The probes first named `xdut.xopen.*` and
gave empty vectors.

**Values of an operating point are not visible after an AC analysis.** ngspice keeps them in the
op plot, so the ac testbench refers to them as `op1.*`.

**Noise groups.** Per-device noise appears only with the summary argument on the `.noise` line,
and each device also lists its parts (thermal, flicker), which must not be added twice.

**Device names on the drawn core.** The start-up and test-mode testbenches read M1's current as
`@n.xdut.xopen.xcore.xm1...[ids]`. The extracted core keeps no schematic device names (each finger
is its own device), so the vector was missing once `rcg_core` had its layout. Fix: start-up reads
I1 as the sink's current less the photocurrent, test mode reads it from RD1's drop, scaled by the
drop and the sink current at the start, and margins, which needs vds and vdsat of named devices,
runs with `--schematic` (`make margins`, `make crossings`).

**A circuit fault in the drawn cell is not seen.** The first planted fault moved XCC1 in
`cells/rcg_core.sp`. With the core drawn, every testbench simulates its extracted layout, so a
change to the schematic alone leaves the figures as they were. The second crossed the servo's
inputs in `core_bias`, but at 0 uA the DC loop then did not settle, the ac testbench wrote no
response, and a run with no value is an error rather than a miss. Fix: the fault ties both DC
loop inputs to outp in the top level, and the offset row misses with a value at every run
(on the flat midband at commit f577cb6 the 30 samples at tt read -663 to +296 mV with no
photocurrent and -320 to +585 mV at 300 uA). With all three blocks drawn, each operating point
costs more, and the offset row reruns 186 of them for this fault (30 samples and the nominal
part, at three corners and two photocurrents), so it is now judged by row standing_current,
which has no samples: I1 reads 2.4 to 293 uA
at the three corners against its 355 to 475 uA window.

**Device names on the drawn DC loop.** The offset, start-up, PAM4 and test-mode testbenches read
the sink's current as `@n.xdut.xopen.xloop.xsink...[ids]`, and the offset testbench printed the
integrator pair's gm from `xpb`. The extracted `dc_loop` keeps neither name. Fix: the sink's
current is read as the drop across its degeneration (the net ssrc, which extraction keeps) over a
replica rsil of the same size in the testbench (`benches/sink_current.sp`), which sees the run's
corner and temperature. On the schematic at tt both ways read I1 as 423.41 uA. The pair's gm, which
no row judged, is no longer printed.

**A circuit fault in a drawn block is not seen.** The follower fault drew the sinks' reference
diode four fingers wide in `cells/out_buffer.sp` alone. Once `out_buffer` was drawn, the extracted
layout stood in for the schematic and the fault would have changed nothing. Fix: the patch widens
the diode in the schematic and in `layout/out_buffer.py` alike, so LVS still passes and row
follower_bandwidth misses.

**Slow transients on the drawn DC loop.** With all three blocks extracted, the first whole run of
`signoff/probalun.toml` took over 35 minutes, and the testmode testbench stopped at signoff's
30-minute limit with two of its four records written. Two causes were found with ngspice's
`rusage` on 10 to 60 ns of the thd and testmode decks. First, Sparse 1.3 filled in the matrix
around the rsil bank's 800 or so small coupling capacitances: its factor time was 11.1 s against
1.8 s with those capacitances removed. Fix: every transient testbench selects KLU (`benches/transient_solver.sp`),
0.8 s, with the same waveforms to 1e-9 V. KLU breaks `.noise`, and at x_ff_bcs_cold with 300 uA
its gmin and source stepping failed the servo loop testbench's operating point, which Sparse's
dynamic gmin stepping finds. The ac, loop and noise testbenches, and the model's ac decks, therefore
keep Sparse, where each frequency point costs one factorisation. Second, the load time per iteration was
1.9 times that of the schematic blocks, because extraction gives every finger and every resistor
strip its own model instance (the sink's 50 fingers, the followers' 48 and the bank's 92 strips).
Fix: the DC loop's two longest resistors are single rppd strips (section "out_buffer and dc_loop,
drawn"), and the testmode testbench steps at 50 ps, as the tester figures' long records already did. Against
10 ps that moved the dumps' peaks by 0.15 % (60 ns at 100 MHz, tt), and the long records had read
the testbench's window means within 0.008 mV. The tester figures' own 12 us records still ran past
30 minutes each with all three blocks drawn (seven jobs at once on eight cores, beside other sign-off
runs for its first 12 minutes) and were
stopped, so `make tester-figures` no longer fits in 30 minutes and its page stays at commit
00c9e83 (listed in `signoff/pending`).

## Model

`model/probalun.va` is the behavioural model of the whole front end, with the ports `in outp
outn vdd vss` of the top cell. It draws no supply current, and `vdd` is there only to match the
top cell. `make model` compiles it with OpenVAF into `build/model/probalun.osdi`, which a deck
loads with `pre_osdi` in its control block. The photodiode's 200 fF stays in the testbench.

The photocurrent enters `in`, where the model holds the input's conductance and capacitance and
the DC loop's sink. The input voltage about its operating point `vin0` is bent by the curvature
`a2`, `a3` and drives the conductance. That conductance is M1's `gin`, plus the booster's share
`gboost`, which rolls off above `fboost`, less a share `gcouple`, which is missing below the
coupling corner `fcouple`. The capacitance besides the photodiode is split in two. The current of
`cin` bypasses the core, and the core sees the current of `ccore` together with the conductance's.
The core turns that current into xp - xn through `rcore` with a residual curvature of its own
(`k2`, `k3`). Two rises and a fall shape the core's low end, and a pole pair and a third pole its
high end. The followers scale xp - xn by `afollow` through a pole and a zero and place it on
`outp` and `outn` about the common mode `vcm`. The DC loop integrates the differential output and
filters it through two poles before its sink draws the current from `in`.

The input noise is a white and a flicker current, the common-mode servo's plateau through a
Lorentzian, and a voltage density in series with the core's input, which the bypassing
capacitance and the photodiode turn into a current that rises with frequency.

| parameter | meaning | fitted to |
|---|---|---|
| `rt` | midband differential transimpedance | \|v(outp) - v(outn)\| per ampere at 10 MHz |
| `vin0`, `vcm` | operating point | v(in) and the outputs' common mode at the operating point |
| `gin`, `gboost`, `fboost`, `gcouple`, `fcouple`, and `cin` + `ccore` | input conductance and capacitance | v(in) per ampere with the DC loop opened, zin (1 + L), from 1 kHz to 10 GHz |
| `rcore`, `drise` above `frise`, `drise2` above `frise2`, `dfall` above `ffall`, `fcore`, `qcore`, `fcore3` | core transimpedance, its low-end rises and fall, its pole pair and third pole | v(xp) - v(xn) per ampere of the current the core sees, from 1 kHz to 4 GHz |
| `afollow`, `ffollow`, `ffollowz` | followers' gain, pole and zero | (v(outp) - v(outn)) / (v(xp) - v(xn)) from 10 MHz to 10 GHz |
| `floop`, `ffilter`, `ffilter2` | unity-gain frequency of the DC loop at `rt`, and its two poles | the sink's current per volt of output, L rt / (z (1 + L)), from 1 kHz to 1 MHz |
| `a2`, `a3`, `k2`, `k3`, and the split into `cin` and `ccore` | curvature at the input (per V, per V^2) and in the core (per A, per A^2) | second and third harmonics of v(in) and of the output on a 400 uA pp, 100 MHz sine |
| `sw`, `kf`, `af`, `sservo`, `fservo`, `sv` | white and flicker current (A^2/Hz), servo plateau and its corner, voltage density (V^2/Hz) | the input-referred density of `.noise` from 100 kHz to 1 GHz, in log power |

L is the DC loop gain, broken at the loop's sense inputs, and z and zin are the closed-loop
transimpedance and input impedance. The sink acts on the input node, so the loop divides z and
zin alike, and 1 + L opens it.

Every parameter comes from the whole circuit at the corner being judged, at 200 uA DC, through the
`model` command bench (`measure/model.py`, `measure/modelfit.py`). Each linear block is fitted by
complex least squares on the relative error of its own response, and a block more than 5 % rms
from its form stops the bench (0.15 rms in log power for the noise). The core's response depends
on the split of the capacitance, which the distortion fit sets, so the two fits run together for
three rounds. The core takes a pole pair rather than two real poles, because its data want a Q
above 0.5 (0.555 to 0.595 at the three corners). The bench then runs the model at the same corner on the same ac and noise sweeps, the
sine, two tones, the square wave of `benches/lf_droop.sp` and the PAM4 stimulus of the pam4
testbench, and prints the comparison. A run takes 63 to 65 s per corner, almost all of it in the
transistors' transients (sine 18 to 20 s, two tones 24 to 28 s, square wave 14 to 15 s). If the
model needs a new block response, add it to `measure/model.py`, because signoff shares no results
between benches.

### Where the distortion comes from

The bench reads the second and third harmonics of the sine at every node, each as a phasor
against the node's own fundamental raised to the harmonic's order, so a static curvature shows at
0 or 180 degrees. At tt the transistors give (run of the next subsection):

| node | HD2 (%) | its phase (deg) | HD3 (%) | its phase (deg) |
|---|---|---|---|---|
| v(in) | 3.28 | -4 | 0.907 | -14 |
| xp | 0.50 | -108 | 0.157 | -114 |
| xn | 0.141 | -20 | 0.444 | -29 |
| xp - xn | 0.258 | -123 | 0.244 | -49 |
| outp - outn | 0.258 | -124 | 0.239 | -54 |

v(in) itself is strongly curved and nearly in phase at every corner (HD2 3.15 to 3.28 %, HD3
0.84 to 0.92 %). The input capacitance turns that curvature into a current in quadrature, which
reaches xp, and only part of the capacitance counts, because xp carries half of xp - xn. The PMOS
path leaves its own cubic at xn. The followers add almost nothing, and the output's HD2 and HD3
lie within 0.01 points of those of xp - xn at each corner. The model therefore places the
curvature at the input voltage (`a2`, `a3`), splits the input capacitance into the part that
bypasses the core (`cin`) and the part the core sees (`ccore`), and gives the core's current a
residual curvature (`k2`, `k3`). `a2` and `a3` come from the harmonics of v(in). The split and
`k2` are the two real unknowns of the output's second harmonic, and `k3` is what the third
harmonic holds beyond the capacitive path and `k2`.

THD matches within the project's row, but its split into HD2 and HD3 does not. The model's HD2
is 9 to 16 % high and its HD3 29 to 34 % low (at tt 0.298 and 0.170 % against 0.258 and 0.239 %
on the transistors), because the transistors' HD3 has a part in quadrature at 300 MHz that no
static curvature gives.

### Fitted parameters and the comparison

The figures below come from `signoff sim signoff/probalun.toml model --corner C` on the tree of
commit effd021, which simulated the drawn `rcg_core` extracted and the other blocks as schematics.
The parameters are fitted to the transistors' responses. Transistor figures in the comparison
are marked as such, and all others are the model's.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| `rt` (Ohm) | 1474.4 | 1407.2 | 1530.0 |
| `vin0`, `vcm` (V) | 0.373, 0.392 | 0.320, 0.279 | 0.412, 0.514 |
| `gin` (mS) | 4.419 | 4.487 | 4.366 |
| `gboost` (mS), `fboost` (MHz) | 1.208, 1319 | 1.502, 1244 | 1.032, 1478 |
| `gcouple` (mS), `fcouple` (kHz) | 1.738, 218.0 | 1.822, 146.2 | 1.760, 255.9 |
| `cin`, `ccore` (fF) | 87.6, 172.7 | 80.5, 180.5 | 67.9, 191.0 |
| `a2` (1/V), `a3` (1/V^2) | -1.887, -22.19 | -1.966, -22.90 | -1.740, -21.30 |
| `rcore` (Ohm) | 1674.8 | 1627.6 | 1702.7 |
| `drise` (%), `frise` (kHz) | 2.27, 222.5 | 1.98, 140.6 | 3.45, 333.3 |
| `drise2` (%), `frise2` (MHz) | 1.18, 2.341 | -0.98, 0.600 | 2.38, 1.614 |
| `dfall` (%), `ffall` (MHz) | 2.28, 15.75 | 1.84, 12.20 | 2.64, 18.59 |
| `fcore` (MHz), `qcore` | 2040, 0.568 | 2066, 0.595 | 1961, 0.555 |
| `fcore3` (GHz) | 16.96 | 17.59 | 13.76 |
| `k2` (1/A), `k3` (1/A^2) | -12.37, 1.588e5 | -21.18, 1.305e5 | -14.18, 1.601e5 |
| `afollow` | 0.858 | 0.863 | 0.855 |
| `ffollow` (MHz), `ffollowz` (GHz) | 3462, 15.29 | 3401, 15.28 | 3495, 14.96 |
| `floop` (kHz) | 29.06 | 29.86 | 27.53 |
| `ffilter`, `ffilter2` (kHz) | 295.4, 1912 | 358.1, 3120 | 273.8, 822.3 |
| white noise (pA/rtHz), `af` | 12.82, 1.226 | 12.25, 1.217 | 13.54, 1.248 |
| servo plateau (pA/rtHz), `fservo` (MHz) | 179.9, 1.179 | 147.1, 1.346 | 230.8, 0.960 |
| voltage noise (nV/rtHz) | 3.32 | 3.03 | 3.83 |

| figure | tt | ss_cold | ff_hot | row and its limit |
|---|---|---|---|---|
| bandwidth, transistors / model (MHz) | 1109.3 / 1110.2 | 1196.7 / 1199.5 | 1047.2 / 1049.3 | |
| `bw_err_pct` (%) | 0.08 | 0.23 | 0.20 | model_bandwidth, at most 10, and model_bandwidth_fit, at most 2 |
| followers' own -3 dB point, transistors (MHz) | 3642.9 | 3570.3 | 3690.3 | follower_bandwidth, at least 2500 |
| midband, transistors / model (dBOhm) | 63.37 / 63.38 | 62.97 / 62.97 | 63.69 / 63.70 | |
| `lowend_err_db`, 1 kHz to 10 MHz (dB) | 0.098 | 0.051 | 0.117 | model_low_end_fit, at most 1 |
| THD at 400 uA pp, 100 MHz, transistors / model (%) | 0.352 / 0.344 | 0.362 / 0.356 | 0.361 / 0.340 | |
| HD2, transistors / model (%) | 0.258 / 0.298 | 0.298 / 0.326 | 0.257 / 0.295 | |
| HD3, transistors / model (%) | 0.239 / 0.170 | 0.203 / 0.143 | 0.254 / 0.167 | |
| `thd_ratio` | 0.979 | 0.985 | 0.941 | model_thd_fit, 0.769 to 1.3 |
| IM3 at 70 / 130 MHz, transistors (dBc) | -58.2 / -57.4 | -59.9 / -59.3 | -57.9 / -56.6 | |
| IM3 at 70 / 130 MHz, model (dBc) | -59.1 / -58.3 | -60.8 / -59.9 | -59.1 / -58.2 | |
| `im3_err_db` (dB) | 0.91 | 0.90 | 1.58 | model_im3_fit, at most 3 |
| input noise, 0.1 to 1000 MHz, transistors / model (uA rms) | 0.4898 / 0.4890 | 0.4654 / 0.4645 | 0.5207 / 0.5201 | |
| `irn_err_pct` (%) | -0.16 | -0.19 | -0.11 | model_noise_fit, -10 to +10 |
| square-wave droop, transistors / model (%) | 2.85 / 1.00 | 1.00 / 0.92 | 4.73 / 2.69 | |
| `droop_diff_pct` (points) | -1.85 | -0.08 | -2.04 | model_droop_fit, -2 to +2 |
| PAM4 smallest eye, 300 PRBS7 symbols, model (mV) | 191.8 | 184.0 | 197.3 | |
| `rlm`, model | 0.9944 | 0.9949 | 0.9946 | pam4_rlm (stretch), at least 0.95 |

Every row is met at the three corners except model_droop_fit at ff_hot, where the model's droop
lies 2.04 points below the transistors'. That row is listed in `signoff/pending` as unmet. The
block fits stay within 1.7 % rms of the input response, 0.3 % of the core's, 0.03 % of the
followers' and 1.5 % of the DC loop's, and the noise within 0.03 rms in log power. At ss_cold the
second rise comes out at -0.98 %, held at its 600 kHz bound. The fit keeps the two rises on
either side of 600 kHz, so that they cannot cancel.

The linear part of the droop is right. On a 40 uA pp square wave at ff_hot the model gives 2.52
and 2.65 % (high and low run) against 2.50 and 2.79 % on the transistors. The extra droop at
400 uA pp is a large-signal effect in the low run, which grows roughly with the square of the
amplitude (transistors' low run 2.79, 3.38 and 4.65 % at 40, 200 and 400 uA pp). In the saved
nodes xn drifts while v(in) and the PMOS's gate relax. These amplitude figures come from scratch
runs of the bench's square wave at ff_hot on the extracted core, whose commit was not recorded.
The attempts to model the rest are listed under the failures below.

### Long records on the model

`make model-prbs CORNER=C` fits the model at the corner through the model bench and then runs a
whole period of PRBS15 on it (32767 symbols, 0 to 400 uA, 1 Gbaud, 100 ps edges), driven from an
XSPICE file source. It takes 1 min 46 s to 1 min 48 s, of which the PRBS15 transient is 24 to
26 s. The runs below were made by `make model-prbs CORNER=C` on the tree of commit effd021, on
the model as fitted in the comparison above. The eyes use the 32763 symbols whose samples lie in
the record.

| PRBS15, model | tt | ss_cold | ff_hot |
|---|---|---|---|
| smallest eye (mV) | 183.6 | 176.3 | 188.7 |
| eyes low, mid, high (mV) | 185.6, 183.6, 184.7 | 178.1, 176.3, 176.4 | 191.1, 188.7, 189.5 |
| RLM | 0.9944 | 0.9950 | 0.9948 |

The model now carries the low end (the input's coupling corner and the core's rises and fall),
so the long pattern shows baseline wander. Its smallest eye is 8.2, 7.7 and 8.5 mV below the
model's own eye on the 300 PRBS7 symbols of the pam4 testbench in the same runs. On the old
model, which had no low end beyond the DC loop's high-pass, the long pattern closed the smallest
eye by 4.1 to 4.3 mV against the same short pattern (commit eae1dca).

`make model-linearity CORNER=C` sweeps a 100 MHz sine and the PAM4 stimulus of the pam4 testbench
from 50 to 400 uA pp on 200 uA DC. It was not rerun on the present model. Its last sweep ran at
commit eae1dca on the old model, whose THD lay well below the transistors', so no sweep is given
here.

### Planted faults

| fault | change | row that misses |
|---|---|---|
| `follower_sink_reference` | `tests/faults/follower_sink_reference.patch` draws the follower sinks' reference diode in `out_buffer` with four fingers instead of one, so the followers run at about 50 uA | follower_bandwidth |
| `model_core_pole_scale` | `tests/faults/model_core_pole_scale.patch` drops the 2 pi from the time constant of the model's core pole pair, so the pair sits near 300 MHz, and `make model` rebuilds the model | model_bandwidth |

With the follower fault the followers' own -3 dB point falls from 3570 to 3690 MHz to 1406, 1416
and 1429 MHz at tt, ss_cold and ff_hot, below the 2500 MHz of follower_bandwidth. The
transistors' bandwidth falls to 870, 927 and 836 MHz, and the model, which fits the followers'
pole, follows it within 2.3, 1.4 and 2.4 %. These errors keep model_bandwidth (at most 10 %) met,
but at tt and ff_hot they lie above the 2 % of the project's row model_bandwidth_fit, which
misses there as well. With the core pole fault the
model's bandwidth at tt is 241 MHz against 1109 MHz on the transistors, an error of 78.3 %. These
figures are those recorded in the two patches' headers, from the model bench on the patched tree
at 200 uA DC with the core extracted. No log of those runs is kept with the final runs, and the
core pole fault was recorded at tt only.

The old model had no followers' pole, so the follower fault was caught by model_bandwidth
instead (26.4, 27.5 and 25.0 % at commit f577cb6, faults check of `signoff run
signoff/probalun.toml`).

### Failures on the way

**A single pole fitted to the complex core response sat too low.** Fitted to (v(xp) - v(xn)) /
v(in) in magnitude and phase up to 2, 3 or 5 GHz, the pole came out at 1.05, 1.01 or 0.95 GHz
against a -3 dB point of 1.22 GHz, because the higher poles add phase. The model's bandwidth then
fell 8, 15 or 24 % below the transistors' (a scratch ac run of the whole circuit at tt, 200 uA,
extracted core). The fix then was to take `fcore` as the core response's own -3 dB point. The
present model fits a pole pair and a third pole to the core's complex response up to 4 GHz
instead (next entry).

**The single-pole model overstated the bandwidth by 4 %.** With `fcore` at the core's own -3 dB
point, the model's bandwidth lay 4.08, 4.00 and 4.29 % above the transistors' at tt, ss_cold and
ff_hot (1156.3 against 1110.9 MHz at tt, model bench of `signoff run signoff/probalun.toml` at
commit f577cb6, extracted core). The model had no pole for the followers, which the present fit
puts at 3.4 to 3.5 GHz, and no second pole for the core. Fix: the followers are a block of their
own with a pole and a zero, the core has a pole pair and a third pole, and the error is now 0.08
to 0.23 %.

**A frozen-sink DC sweep cannot give the curvature.** M2 and M3 take the input through XCC3, and
M1's gate follows the booster through XCC1, with corners at 0.3 to 1 MHz. A slow sweep of the
photocurrent therefore never drives them as a signal does. Fix: the curvature comes from the
harmonics of a 100 MHz sine, read at each node as phasors against the drive.

**A negative cubic gave the loop a second operating point.** On the old model a stronger trial
of the follower fault (the reference diode ten times too wide, followers at 20 uA) gave `a3` =
-118 /V^2, and the cubic turned back at about 0.05 V of input. The operating point settled on
another root of the cubic, and the model's midband gain came out 5.5 dB high. Fix: beyond the
points where its slope halves, the curvature continues as a straight line, at the input and in
the core alike. The present `a3` is negative at the three corners (-21.3 to -22.9 /V^2). With the
fitted `a2` its straight continuation starts at about -119 mV and +61 to +65 mV about `vin0`
(worked out from the fitted parameters), while v(in) stays within -36 and +41 mV of its
operating point on the bench's sine (transistors, same runs).

**A long PWL source was slow.** 32767 symbols as a 49154-point PWL took 640 s in ngspice, which
searches the segment from the first point at every step. Fix: an XSPICE file source drives the
current, 31 s for the same record and the same eyes within 0.05 mV.

**A stimulus file took its deck's name.** The first linearity run wrote each PAM4 stimulus under
the deck's own name, the deck then included itself, and ngspice stopped with a segmentation
fault. The script reported the failed run and printed no figure. Fix: the stimulus files are
named `stimulus_A.sp`.

**The droop's large-signal part is not modelled.** Scratch runs of the model bench on the
extracted core (commit not recorded) tried four remedies for the droop at ff_hot:

- An exponential relaxation of the core's rise shelf, in the manner of a pseudo-resistor,
  lowered the droop instead (ff_hot from 2.71 to 2.06 % with a knee voltage of 0.3 V, 2.19 % at
  -0.3 V). It was dropped.
- A limit at the DC loop's input pair, at 30 to 70 mV, added only 0.08 to 0.16 points. It was
  not adopted.
- The static curvature cannot carry it. `k2` and `k3` from the sine predict level shifts of
  about -2.5 and +1.2 mV at the square's two levels, against -18 and -3.7 mV on the transistors
  just after the edges, and they change the droop by under 0.01 point.
- A second low-frequency rise in the core fit raised the linear droop (tt from -2.04 to -1.85
  points, ss_cold from -0.27 to -0.08) but left ff_hot at -2.04. It was kept. Moving the DC
  loop's fit band changed nothing.

model_droop_fit stays listed in `signoff/pending` as unmet at ff_hot.

**ngspice's OSDI noise analysis drops ddt terms to the implicit ground.** The servo's Lorentzian
came out flat in `.noise` while its state node was written as a branch to the implicit ground
(`I(servo) <+ ...`), because the noise analysis leaves out the ddt terms of such a branch. Fix:
every internal node is referenced to `vss` by name (`I(servo, vss) <+ ...`).

**The model's transient stopped with "timestep too small".** It stopped at fast edges while a
ddt of v(in) fed the core's current, and in its first steps while the state nodes had unit
capacitance. Fix: `ccore`'s current reaches `vss` through a 20 Ohm resistor (`rseen`, a corner
of 40 GHz at 200 fF), where the core reads it, and every state node carries 1 pF (`cstate`).

**The test-mode window sees an unsettled step.** The testmode testbench averages from 300 to
700 ns after the clock starts, while the balun's half of a step fades through the 0.3 to 1 MHz
coupling corners and the common-mode servo restores it over about 25 us (`tester_step`,
extracted). The window holds 0.853 of the settled step at tt, 0.807 at ss_cold and 0.889 at
ff_hot. The line error is unchanged, because every step is scaled alike, so the row stands; the
tester procedure first gave settled readings as each step divided by its corner's share.

**A dead injector voids the test-mode run.** With inj_en held low the testbench's residue measure
finds no dump and ngspice stops with an error, so such a part reads as a failed run, not as a
line that misses.

**The DC step's share under-corrects the injector's step.** The settled readings were first the
testbench's window steps divided by the share that a DC current step shows in the same window.
Long records of the injector itself (`tester_long`, 30 us at 25, 50 and 100 MHz, extracted) settle
higher: the window holds 0.806 to 0.807, 0.709 to 0.721 and 0.866 to 0.868 of the pulsed step at tt, ss_cold and ff_hot, against a DC
share of 0.853, 0.807 and 0.889, so the corrected steps were 2.4 to 12.2 % short. The vref_t current,
and so the mean input current, is the same early and late (28.1 uA at tt), so the dump pulses
themselves add a slow part that a DC current does not. Fix: the expected readings are the long
records' means over 26 to 30 us; mismatch samples, which have window means only, take their own
DC share times the tt corner's ratio of the two shares.

**The clock-off output spreads more than estimated.** The first procedure estimated 14 mV sigma
for the clock-off output from I1's spread in normal mode. Twenty fixed-seed samples in test mode
(schematic, tt) give 19.5 mV, and the DC share itself moves from 0.797 to 0.878 with the
operating point. Fix: the windows take the sampled sigma.

**The 100 MHz long records hit the 120-minute limit.** The first extracted long records ran three
rates to a job under signoff's `minutes = 120`; the 25 and 50 MHz records finished, the 100 MHz
ones at all three corners did not, because a 30 us record at a 50 ps step limit with 3000 clock
edges takes about 86 minutes of one core on the extracted core. Fix: the scratch
configuration gives `tester_long` 240 minutes, and each rate is its own job.

**The tester figures took three hours.** Nine 30 us long records (86 minutes each at 100 MHz on
the extracted core), a 30 us record on the schematic and 20 mismatch samples of two testbenches
(81.7 minutes on six cores) kept `make tester-figures` near three hours on eight cores, so it was
not rerun after the fold and the fast servo. With the fast servo the slow part of a step in test
mode is the coupled gates' recovery, which is back within 0.02 mV by 12 to 16 us, while the DC
loop is parked. Fix: 12 us long records, one a corner at 100 MHz and 25 and 50 MHz at tt only,
where the pulsed shares of the three rates agree within 0.0016; 12 mismatch samples of a 3 us
record at 100 MHz in six single-core jobs (signoff's `--seed`); shorter settling records. The
job set takes 190 minutes of one core, and `make tester-figures` at commit 00c9e83 took 25.2
minutes on eight (the test-mode figures page, job table). The mismatch samples no longer carry a line error of their own.
