# Design notes

Each entry is a failure met while designing probalun, with its cause and the fix. Figures are
from schematic netlists: `signoff sim signoff/probalun.toml BENCH` runs of the testbench named,
or the block's own scratch testbench while it was designed, unless the entry says otherwise.
The final figures are those of `signoff run signoff/probalun.toml` in the README.

## rcg_core, revised

The revised core couples M2 and M3 from `in` through 3.5 pF and M1's gate from the booster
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

## THD (row thd, unmet)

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
(333 mV at tt with no photocurrent, 711 mV at 300 uA, one sample).
