Design review
=============

The plan of probalun was reviewed before design work began, and again by reading the plan
against the specification after the first circuits existed. Each row below is a fault shown
with a concrete case. The severity says what the fault would have broken, and
the last column names the testbench or run that now covers it. Rows C1 to C5 are cases that
runs of the first cut showed, C6 one that runs of the folded core showed, C7 one that the
crossings of the flat core showed, C8 one found in the documents' claims and C9 one that the drawn
followers and DC loop showed. Rows R11 to R15
come from the review of the revised core, rows R16 to R21 from the review of the folded
balun, and rows R22 to R26 from the review of the plan for a flat midband and the modes beyond
the specification. R23 to R26 are cases for the low-gain and power-down modes, which are not
built yet, so no testbench covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - With a current-driven input the balun does not cancel M1's distortion. At 400 uA pp on
       200 uA DC the square law predicts about 4.9 % differential HD2 at I1 = 450 uA, and the
       revised core read 4.27 % THD at tt on the extracted core.
     - Blocks THD
     - The balun device is a PMOS whose gate is coupled from ``in``, folded into M3C's source.
       Its current falls as v_in rises, as M1's does, so at one current density its curvature
       cancels M1's on xn. The density was set at the centre of the nulls that the null probe
       finds at five corners.
     - ``thd`` at every corner, printing the xp and xn spectra apart; ``make null-probe`` at
       tt, ss_cold, ff_hot, sf and fs; ``margins``
   * - R2
     - At the signal trough M1 and the followers leave saturation. The resistor extremes give
       an outp of 0.17 V at ss_cold.
     - Blocks THD, main
     - The stacks count the standing drop, the common-mode servo holds the DC level of xp and
       xn at 0.68 vdd whatever RD is, the followers run at low current density and their
       sinks are wide. The resistor extremes are crossing runs. At the three corners every
       margin is above 21 mV (``make margins``, schematic); at the crossings, at the sweep's
       400 uA extreme, M1 dips 35.3 mV and M3C 45.4 mV below at x_ff_wcs_hot and the outp
       follower's sink 8.4 mV at x_ss_wcs_hot (``make crossings``), which the pending list
       carries. Before the flat midband the sweep's 4 us ramp ran through the dip and read
       less swing on xn, so these margins were smaller than they looked.
     - ``margins`` at every corner (every stacked device keeps Vds above Vdsat over 0 to
       400 uA with the sink frozen)
   * - R3
     - M3 cannot reach gm3 = (A+1) gm1 at the planned current without swamping ``in``.
     - Risks bandwidth, transimpedance
     - I3 is about 0.7 mA with the excess over I1 taken by the xn bleed, and A is near 0.75.
       The folded PMOS balun (R1) has since replaced M3 and the bleed.
     - Row ``balun_ratio`` (abs(v(xn)/v(xp)) at 10 MHz in 0.9 to 1.1, every corner and
       crossing) and ``balun_ratio_mismatch`` (30 seeds at tt)
   * - R4
     - At a cold, low-resistance corner the transimpedance had no margin (59.99 dBOhm).
     - Blocks transimpedance there
     - The kit's corner pairing keeps rsil within -3 to +2 %. The crossings run in their own
       configuration.
     - ``ac`` at every corner, at 0 and 300 uA; ``signoff/crossings.toml``
   * - R5
     - The integrator's noise reaches ``in`` through the sink's transconductance.
     - Risks noise
     - A control transconductor of 0.6 to 0.85 mS drives the sink, whose gate has an RC filter.
       Bias lines into large mirror ratios are filtered.
     - ``noise`` prints the loop's, the sink's and the bias tree's shares
   * - R6
     - A Gm-C integrator's offset is its current error over a tiny Gm.
     - Blocks offset
     - The control transconductor lets the integrator's Gm be about 4 uS.
     - ``offset`` with 30 seeds at 0 and 300 uA, printing the integrator's Gm and static
       current error
   * - R7
     - A transient that takes its operating point at the first PAM4 symbol starts the loop
       200 uA off.
     - Risks main
     - Every transient holds the stimulus's mean for a lead-in.
     - ``pam4`` writes no record unless the sink's starting current equals its value at
       200 uA DC within 1 uA
   * - R8
     - At 100 MHz a dump cuts M1 off and leaves charge on C_inj.
     - Risks test linearity
     - The dump current is limited by the switch and a series resistor.
     - ``testmode`` prints the residue on C_inj
   * - R9
     - M1's noise is not cancelled for a photodiode source.
     - Budget error
     - M1's noise is counted in full.
     - ``noise`` prints M1's share
   * - R10
     - The booster's noise was under-budgeted.
     - Budget error
     - The booster, its load, the pull-down and its servo are budgeted together.
     - ``noise`` prints the booster group's share
   * - S1
     - Nothing set M3's current. With a resistor load the stack v_in + Vgs1 + load drop must
       equal VDD, so at ff_hot the surplus voltage turned into about 1 mA of extra current.
     - Blocks every row away from the tuned corner
     - The booster and balun gates are AC-coupled. M1's gate takes its DC from a replica at
       M1's current density, and the common-mode servo sets M3's gate DC so that RD1 and RD3
       carry 0.32 vdd. The booster-node pull-down of the first cut is gone.
     - Row ``standing_current`` (I1 in 355 to 475 uA at every corner, 0 and 300 uA) and
       ``standing_current_mismatch`` (30 seeds)
   * - S2
     - The control path could not carry the whole standing current plus 300 uA from 1.14 V.
     - Blocks offset, DC loop
     - The sink has a fixed mirror part of 250 uA and a controlled part of 0 to about 600 uA.
     - Row ``loop_range`` (integrator output in 0.1 to 1.0 V at every corner, 0 and
       300 uA); ``dcloop`` at 0 and 300 uA
   * - S3
     - Rows that the specification requires on the extracted core were judged on the
       schematic, so a layout could lose bandwidth with CI still green.
     - Risks every extracted row
     - The core is drawn, and every testbench of ``signoff/probalun.toml`` and
       ``signoff/crossings.toml`` simulates its extracted netlist.
     - ``signoff/rcg_core.toml`` (DRC, LVS, extraction); the ``layout`` key of rcg_core in
       both configurations
   * - S4
     - A 60 to 100 uA test step at 100 MHz needs dump peaks above M1's standing current, which
       clips the xn branch while the line fit still passes.
     - Risks test linearity
     - The step is about 20 to 25 uA at 100 MHz, and the dump current is limited.
     - Rows ``test_dump_m1`` and ``test_dump_xn`` (at most 200 uA and 200 mV at 100 MHz);
       ``testmode`` also writes no record when a dump leaves that range
   * - C1
     - Crossing ss, bcs, -20 C, 1.14 V on the first cut: 59.19 dBOhm with 4.79 % THD (xn HD2
       9.4 %). M1 and M3 sat in moderate inversion with DC-coupled gates.
     - Blocked transimpedance there
     - The revised core (coupled gates, strong inversion, RD3 of five segments). 60.56 dBOhm,
       1438 MHz on the extracted core.
     - Row ``transimpedance`` of ``signoff/crossings.toml``
   * - C2
     - Crossing ff, wcs, 85 C, 1.14 V on the first cut: 551 MHz, 2.48 % THD.
     - Blocked bandwidth there
     - The revised core. 930 MHz, 65.9 dBOhm on the extracted core.
     - Row ``bandwidth`` of ``signoff/crossings.toml``
   * - C3
     - Crossing ss, wcs, 85 C, 1.14 V on the first cut: 587 MHz, 2.32 % THD.
     - Blocked bandwidth there
     - The revised core. 944 MHz, 65.9 dBOhm on the extracted core.
     - Row ``bandwidth`` of ``signoff/crossings.toml``
   * - C4
     - The balance formula gm3 / (gm1 (A + 1) + gmb1) left gds1 and the bleed's conductance out.
       It read 0.76 to 0.81 where the signal ratio was 0.91 to 0.95.
     - Misled the balun sizing
     - The balun's condition is judged on the signal, abs(v(xn)/v(xp)) at 10 MHz. The bleed's
       0.34 mS across RD3 was offset by giving RD3 five segments of RD1's unit. With the
       folded balun RD3 equals RD1 again.
     - Rows ``balun_ratio`` (three corners, five crossings) and ``balun_ratio_mismatch``
   * - C5
     - Start-up from a supply ramp and the servo's stability were never shown.
     - Risked a dead or latched part
     - A start-up testbench ramps the supply from 0 V with iref and the photocurrent on, and
       the servo's loop gain is measured with the sink's gate held.
     - Rows ``startup`` and ``servo_stability`` at every corner, 0 and 300 uA
   * - R11
     - A mirror-set I3 puts its diode's mismatch, times gm3, on I1 (about 120 uA sigma).
     - Blocks offset, I1 window
     - A slow common-mode servo against the vt divider sets M3's gate DC. I1 sigma is 7.7 uA at
       tt over 30 seeds.
     - Rows ``offset``, ``standing_current`` and ``standing_current_mismatch`` over 30 seeds
   * - R12
     - A fixed I1 cannot serve both rsil crossings.
     - Blocks transimpedance (cold) or THD and eye (hot)
     - RD1 and RD3 carry 0.32 vdd, so their currents track 1/RD and xp and xn keep their DC
       level. The cold crossing reads 60.42 dBOhm, the hot one holds its trough.
     - The crossing runs (``make crossings``) and the rows of ``signoff/crossings.toml``
   * - R13
     - Subthreshold pseudo-resistors leave M3's bias to gate leakage at ss_cold.
     - Blocks start-up, I1, offset
     - Long triode devices with a strong gate drive give 52 to 141 kOhm on g3 and 0.11 to
       0.16 MOhm on g1. The coupling corners sit at 0.3 to 1 MHz, ten times above the DC
       loop's 25 kHz crossover, and the DC loop's margin is measured with them in place.
     - ``startup`` at every corner; ``dcloop``
   * - R14
     - The current levers collide with the sink's fixed references and the xn pole.
     - Blocks loop range, test mode, bandwidth
     - The fixed sink part is 250 uA and the test-mode reference 400 uA, below I1 at its lowest
       crossing (290 uA) and near I1 at the three corners. The bleed stayed at 80 um until the
       folded balun (R1) removed it.
     - ``loop_range``, ``testmode``, and ``ac`` at every corner and crossing
   * - R15
     - An RCG row on the core alone would need ideal stand-ins for the sink and the bias.
     - Breaks the no-ideal-elements rule
     - The rcgloop testbench instantiates ``probalun_open`` with the other leaves included by
       the deck and the sink's gate held.
     - The rcgloop testbench of ``signoff/rcg_core.toml``
   * - R16
     - A balun current mirrored from iref stays near 415 uA while I1 = 0.32 vdd / RD1 falls to
       285 uA at the hot wcs crossing, so gm1 falls against a fixed gm_p and the null moves.
     - Breaks the null and the balun ratio at the crossings
     - An amplifier holds 0.32 vdd across an rsil resistor in ``core_bias``, and its current,
       mirrored, sets the PMOS's and the booster's bias. Ip / I1 is then a device ratio.
     - Row ``balun_ratio`` of ``signoff/crossings.toml``; THD at the crossings in the design
       notes; row ``reference_stability`` for the amplifier's loop
   * - R17
     - The null rests on an N-to-P ratio of gm/Id, which the sf and fs corners move.
     - Risks THD at sf and fs
     - The null probe runs at tt, ss_cold, ff_hot, sf and fs, and the PMOS's replica sits at the
       centre of the five nulls.
     - ``make null-probe`` at the five corners; ``thd`` on the schematic at sf and fs (design
       notes)
   * - R18
     - The coupling capacitor divides against the PMOS's gate capacitance, and a bottom plate on
       ``in`` would add to the input's capacitance.
     - Risks bandwidth and the null
     - XCCP is 48 x 48 um with its bottom plate on the gate, and passes 0.95 to 0.97 of v_in at
       10 MHz; the PMOS is sized for what it passes.
     - ``balun_ratio`` and ``ac`` at every corner and crossing
   * - R19
     - The fold sink's channel noise reaches xn uncancelled.
     - Budget error, noise
     - The fold sink is 80 um at L = 1 um, and the noise testbench names the fold sink and the
       PMOS as groups of their own.
     - ``noise`` at every corner, printing ``share_fold_sink_ua`` and ``share_pmos_ua``
   * - R20
     - At 1.14 V and 400 uA of photocurrent the fold node and M3C lose headroom, and at start-up
       the PMOS could lift the fold node until M3C cuts off.
     - Risks THD and main at ss_cold and the crossings
     - The cascode bias sets the fold at 0.33 V (ss_cold) to 0.50 V (ff_hot), between the fold
       sink's and M3C's saturation edges. The PMOS's bias starts from the same reference as
       the rest, so the fold sink and the PMOS come up together.
     - ``margins`` (the PMOS, the fold sink and M3C over 0 to 400 uA); ``startup`` at 0 and
       300 uA from a supply ramp; ``make crossings``
   * - R21
     - The balun's coupling corner inside the DC loop's band would put a doublet in the loop.
     - Risks the DC loop's stability, main and the PAM4 level ratio
     - The corners of the coupled gates now sit at 65 to 190 kHz, within a decade of the DC
       loop's 24 to 29 kHz crossover, but the common-mode servo carries the balun from DC to
       1.1 to 1.6 MHz (R22), so the loop sees a flat transimpedance across those corners and
       keeps at least 83 degrees.
     - ``dcloop`` at 0 and 300 uA, ``flatness``, ``pam4`` and the model's ``pam4_rlm``
   * - C6
     - On the folded core the response dips by 5.6 to 5.9 dB near 230 kHz (57.3 to 57.8 dBOhm),
       because MP's gate takes its DC from a low-impedance replica and stops following the
       input below its 1.2 to 1.6 MHz coupling corner, while the common-mode servo restores xn
       only below about 40 kHz.
     - Risks data with power between 100 kHz and 1 MHz; no row judges it
     - Removed by the fix of R22. Four earlier remedies had each broken the balun ratio or moved
       the dip (design notes, "The flat midband").
     - Rows ``flatness`` and ``lf_droop`` at every corner and crossing
   * - C7
     - At x_ff_wcs_hot M1 was 35.3 mV out of saturation at the xp trough (0 uA with the sink
       frozen), because the replica for M1's gate ran on a fixed current and lifted v_in to
       409 mV where RD is high. The THD there read 1.35 %.
     - Risks THD at the hot wcs crossings; no row judges the crossings
     - The replica's current is a copy of the rsil-referred reference, so v_in no longer rises
       with RD (design notes, "Headroom on v_in"). M1 is 5.9 mV or more inside saturation at
       every crossing and THD 0.87 % or less.
     - ``make crossings`` (margins, with the DC loop's sink beside M1)
   * - C8
     - Dark, hot or with high-value load resistors, the integrator winds up in test mode.
     - Breaks the 100 us wait after test mode
     - Stated in the datasheet and procedure, with the windows' 27 C and the summary's corners.
     - None yet
   * - C9
     - With the followers and the DC loop drawn, every transient ran about three times slower, and
       the testmode testbench stopped at signoff's 30-minute limit.
     - Breaks CI's time and the tester figures' 30 minutes
     - KLU in every transient testbench, fewer extracted instances (rppd for XRZ
       and XRF) and a 50 ps step in testmode (design notes, "Slow
       transients on the drawn DC loop"). The tester figures' 12 us records still run past 30
       minutes, which ``signoff/pending`` lists.
     - ``make test`` time; ``make tester-figures`` open
   * - R22
     - Between the common-mode servo's crossover (42 kHz at tt) and XCCP's coupling corner (1.3
       to 1.6 MHz) nothing carries the balun, so xn carries no signal and abs(Z) falls to 57.4
       to 57.8 dBOhm near 230 kHz at the three corners. A 1 MHz square wave of 400 uA pp droops
       by 39 % (high runs) and 53 % (low runs) of the step across each 500 ns run at tt.
     - Breaks the transimpedance below the midband; baseline wander on data
     - The two paths overlap by about a decade. A servo of two degenerated NMOS pairs with a
       symmetrical output drives M3's gate directly and crosses over at 1.1 to 1.6 MHz with
       at least 88.9 degrees, and series resistors in ``core_bias`` put the coupled gates'
       corners at 65 to 190 kHz. The pairs read the true mean of xp and xn on large signals,
       where the earlier triode-resistor sense read high. A nulling resistor in the DC loop's
       Miller integrator removes the loop's closed-loop rise near 100 to 200 kHz. Flatness
       0.39 to 0.66 dB and droop 1.0 to 4.5 % at the three corners, 0.19 to 0.79 dB and 1.1 to
       4.3 % at the crossings.
     - Rows ``flatness`` and ``lf_droop`` at every corner and crossing; ``servo_stability``
       there too; ``make servo-step``
   * - R23
     - Low gain at tt, 400 uA DC: the sink must carry I1 + I1b + DC, about 1.23 mA (about
       1.6 mA at x_ff_bcs_cold), where today's 250 uA fixed part and 0.6 to 0.85 mS control
       transconductor need the integrator above vdd, and the sink leaves saturation at v_in of
       0.32 to 0.40 V.
     - Would break low-gain THD, offset and the loop rows at every corner
     - Planned: a fixed, rsil-referred sink reference of about I1b switched with ``gain_lo``,
       the sink sized for 1.7 mA saturated at ss_cold, and the switch-over benched both ways.
       The low-gain mode is not built yet.
     - None yet; the low-gain rows and a mode-change testbench, when built
   * - R24
     - Power-down at ff_hot: the vt and vt1 rsil dividers of ``core_bias`` sit across vdd and
       draw about 36 uA whatever the bias lines do.
     - Would break the power-down current goal 36 times
     - Planned: a header switch at the dividers' vdd end and a defined state of ``iref``. The
       power-down mode is not built yet.
     - None yet; the power-down current row, when built
   * - R25
     - Power-down at ff_hot, 85 C, ``in`` at 0.45 V: the 100 um sink with its gate at vss leaks
       about 70 nA into ``in``, 14 times the 5 nA goal.
     - Would break the power-down input-current goal
     - Planned: a foot switch under the sink, or a negative Vgs, with the gate pulled low. The
       power-down mode is not built yet.
     - None yet; the power-down input-current row, when built
   * - R26
     - Waking at tt and ss_cold: the integrator restarts from a rail and slews its Miller
       capacitor on a 0.29 uA tail, as after test mode, which took 136.5 and 190.9 us to 1 mV
       before the flat midband and 57.9 and 61.9 us after it (``make tester-exit``). A wake-up
       also restarts the bias tree and the servo, which no testbench has simulated.
     - Risks the 100 us wake-up goal at tt and ss_cold
     - Planned: the integrator keeps its charge through power-down, or a slew boost that leaves
       its small-signal Gm, margin and noise as they are. The power-down mode is not built yet.
     - None yet; the wake-up testbench, when built
